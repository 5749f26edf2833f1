"""The bitcell's strap: a substrate tie to VSS, the word line carried across, a small gate capacitor between the rails,
and a VSS and a VDD line in Metal2 that join the rails of every row.

It has the bitcell's height and rails, so it abuts a bitcell on either side. The bitcells'
word-line contacts reach into it by half a poly pad from each side, so nothing of the strap's
own lies near its side edges at the word line's height. The tied strap of the dummy rows
is the same cell with its word line dropped onto the VSS line.
"""

from ..export import Drawing
from ..tech import RULES
from .bitcell import CONTACT, EAR, HALF, PAD, SITE_WIDTH, VIA, rails_and_word_line

NAME = "sram_strap"
TIED_NAME = "sram_strap_tied"
PORTS = ("WL", "VDD", "VSS")
CAPACITOR_LENGTH = 130
CAPACITOR_WIDTH = 400  # at most
TIE_ACTIVE = 410  # wide enough for Act.d
TIE_IMPLANT = 250  # half side of the tie's pSD square, for pSD.k


class Strap:
    def __init__(self, bitcell, tied=False):
        self.bitcell = bitcell
        self.tied = tied
        self.name = TIED_NAME if tied else NAME
        self.height = bitcell.height
        self.length = CAPACITOR_LENGTH
        self.place()
        self.place_lines()

    def place(self):
        cell, length = self.bitcell, self.length

        # gate contact below the VDD rail, its pad clear of the mirrored row's
        top = self.height - RULES["Gat.b"] // 2 - RULES["Cnt.d"]
        self.gate_contact = (top - CONTACT, top)

        # capacitor: a horizontal NMOS above the tie, as wide as fits below the gate pad
        bottom = TIE_IMPLANT + RULES["pSD.j"]
        room = self.gate_contact[0] - RULES["Cnt.d"] - RULES["Gat.d"] - bottom
        if room < EAR:
            raise ValueError("no room for the capacitor between the tie and the gate contact")
        self.channel = (bottom, bottom + min(CAPACITOR_WIDTH, room // 10 * 10))
        self.contact_offset = length // 2 + RULES["Cnt.f"] + HALF
        half_active = self.contact_offset + HALF + RULES["Cnt.c"]

        # keep clear of the bitcells' word-line pads on both sides
        wl_m1 = cell.wl_pad[2]
        centre = max(wl_m1 + RULES["M1.b"] + self.contact_offset + HALF,
                     PAD // 2 + RULES["Gat.d"] + half_active,
                     RULES["pSD.j"] - cell.nmos_left + TIE_IMPLANT)
        self.half_active = half_active
        self.width = -(-2 * centre // (2 * SITE_WIDTH)) * 2 * SITE_WIDTH
        self.centre = self.width // 2

    def place_lines(self):
        # the bitcells' Metal2 word-line pads reach in from both sides
        reach = self.bitcell.wl_m2[2]
        left = reach + RULES["M2.b"]
        right = self.width - reach - RULES["M2.b"]
        self.vss_line = (left, left + RULES["M2.a"])
        self.vdd_line = (right - RULES["M2.a"], right)
        if self.vdd_line[0] - self.vss_line[1] < RULES["M2.b"]:
            raise ValueError(f"the strap is {self.width} nm wide, too narrow for its VSS and VDD lines")

        # Each via keeps half of V1.b from its rail's edge, so the mirrored row's via stays V1.b away.
        low = RULES["V1.b"] // 2
        self.vss_via = (low, low + VIA)
        self.vdd_via = (self.height - low - VIA, self.height - low)
        stub = self.centre - self.contact_offset + HALF
        if sum(self.vss_line) // 2 - VIA // 2 - RULES["V1.c"] > stub:
            raise ValueError("the VSS line's via does not land on the capacitor's source")

    def layout(self):
        self.ports = {port: [] for port in PORTS}
        cell = Drawing(self.name)
        width, height, centre, length = self.width, self.height, self.centre, self.length
        cell.box("prBoundary", 0, 0, width, height, "boundary")

        # substrate tie on the VSS rail
        cell.box("Activ", centre - TIE_ACTIVE // 2, -EAR // 2, centre + TIE_ACTIVE // 2, EAR // 2)
        cell.box("Cont", centre - HALF, -HALF, centre + HALF, HALF)
        cell.box("pSD", centre - TIE_IMPLANT, -TIE_IMPLANT, centre + TIE_IMPLANT, TIE_IMPLANT)

        # capacitor channel and its source and drain contacts
        low, high = self.channel
        middle = low + RULES["Cnt.c"] + HALF
        cell.box("Activ", centre - self.half_active, low, centre + self.half_active, high)
        for side in (-1, 1):
            x = centre + side * self.contact_offset
            cell.box("Cont", x - HALF, middle - HALF, x + HALF, middle + HALF)
            cell.box("Metal1", x - HALF, 0, x + HALF, middle + HALF + RULES["M1.c1"])

        # gate up to the VDD rail
        gate_low, gate_high = self.gate_contact
        cell.box("GatPoly", centre - length // 2, low - RULES["Gat.c"], centre + length // 2, gate_low)
        cell.box("GatPoly", centre - PAD // 2, gate_low - RULES["Cnt.d"], centre + PAD // 2, gate_high + RULES["Cnt.d"])
        cell.box("Cont", centre - HALF, gate_low, centre + HALF, gate_high)
        cell.box("Metal1", centre - HALF, gate_low - RULES["M1.c1"], centre + HALF, height)

        # VSS line onto the capacitor's source, VDD line onto the gate's metal
        for net, (left, right), (low, high) in (("VSS", self.vss_line, self.vss_via), ("VDD", self.vdd_line, self.vdd_via)):
            x = (left + right) // 2
            cell.box("Via1", x - VIA // 2, low, x + VIA // 2, high)
            cell.box("Metal2", left, 0, right, height)
            cell.box("Metal2", left, 0, right, height, "pin")
            cell.label("Metal2", net, x, height // 10 * 5)
            self.ports[net].append(("Metal2", (left, 0, right, height)))
        x = sum(self.vss_line) // 2
        low, high = self.vss_via
        cell.box("Metal1", centre - self.contact_offset - HALF, low - RULES["V1.c1"], x + VIA // 2 + RULES["V1.c"],
                 high + RULES["V1.c1"])
        x = sum(self.vdd_line) // 2
        low, high = self.vdd_via
        cell.box("Metal1", centre - HALF, min(low - RULES["V1.c1"], gate_low - RULES["M1.c1"]), x + VIA // 2 + RULES["V1.c"],
                 height)

        word_line = "WL"
        if self.tied:
            # dummy rows: the word line goes down onto the VSS line
            x = sum(self.vss_line) // 2
            wl = self.bitcell.wl_centre
            cell.box("Via2", x - VIA // 2, wl - VIA // 2, x + VIA // 2, wl + VIA // 2)
            word_line = "VSS"
            del self.ports["WL"]
        rails_and_word_line(cell, self.ports, width, height, self.bitcell.wl_centre, word_line)
        return cell

    def netlist(self):
        """The strap's subcircuit; the tied strap is the same circuit with WL on VSS."""
        width = (self.channel[1] - self.channel[0]) / 1000
        return "\n".join([
            f".subckt {NAME} {' '.join(PORTS)}",
            f"XCAP VSS VDD VSS VSS sg13_lv_nmos w={width:g}u l={self.length / 1000:g}u",
            f".ends {NAME}",
            "",
        ])
