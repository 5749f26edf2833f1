"""The 6T bitcell: layout, schematic and LEF from the size table.

The cell is drawn on the 5 nm manufacturing grid, not on laygo2 grids, because a gridded
6T cell can't meet the area row. Coordinates are nm with the origin at the lower left of
the outline. Rows mirror about X and columns about Y, so VSS and VDD contacts sit on the
bottom and top edges and the word-line contact on the left and right edges, each drawn
whole by both neighbours.
"""

from dataclasses import dataclass

from ..export import Drawing
from ..tech import RULES
from ..tech.rules import AREAS
from . import sizes

NAME = "sram_bitcell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
SITE = "heavel_sram"
SITE_WIDTH = 10

CONTACT = RULES["Cnt.a"]
HALF = CONTACT // 2
ENCLOSED = RULES["Cnt.c"]
EAR = CONTACT + 2 * ENCLOSED  # active width that a contact needs
PAD = CONTACT + 2 * RULES["Cnt.d"]  # poly pad around a contact
VIA = RULES["V1.a"]


def nm(microns):
    return round(microns * 1000)


@dataclass
class Stack:
    """A vertical active strip: contact and gate y positions from its bottom contact up."""

    contacts: list  # (bottom, top) of each contact
    gates: list  # (bottom, top) of each gate
    boxes: list  # (left, bottom, right, top) of the active


def stack(centre, first_contact, widths, length, downward=False):
    """Contacts and gates alternating from first_contact (a contact's centre y), one gate per width.

    Each contact's active is as wide as a contact needs or as its widest gate. Where a gate is
    narrower than that, the wider active beside the contact keeps Gat.d from the gate's poly,
    so the contact then sits Gat.d + Cnt.c from the gate instead of Cnt.f.
    """
    sign = -1 if downward else 1
    ears = [max(EAR, *widths[max(index - 1, 0):index + 1]) for index in range(len(widths) + 1)]

    def gap(width, ear):
        return RULES["Cnt.f"] if width >= ear else RULES["Gat.d"] + ENCLOSED

    edge = first_contact + sign * HALF
    contacts, gates = [(first_contact - HALF, first_contact + HALF)], []
    for index, width in enumerate(widths):
        near = edge + sign * gap(width, ears[index])
        far = near + sign * length
        gates.append((min(near, far), max(near, far)))
        edge = far + sign * gap(width, ears[index + 1])
        contacts.append((min(edge, edge + sign * CONTACT), max(edge, edge + sign * CONTACT)))
        edge += sign * CONTACT

    # an active box per contact, a channel box per gate between them
    boxes = [(centre - ear // 2, low - ENCLOSED, centre + ear // 2, high + ENCLOSED) for ear, (low, high) in zip(ears, contacts)]
    for index, width in enumerate(widths):
        one, other = boxes[index], boxes[index + 1]
        bottom, top = (other[3], one[1]) if downward else (one[3], other[1])
        boxes.append((centre - width // 2, bottom, centre + width // 2, top))
    return Stack(contacts, gates, boxes)


class Bitcell:
    def __init__(self, size=None):
        size = size or sizes.BITCELL
        self.pd, self.pg, self.pu = (nm(size[key]) for key in ("pd", "pg", "pu"))
        self.length = nm(sizes.LENGTH)
        for key, width in (("pd", self.pd), ("pg", self.pg), ("pu", self.pu)):
            if width < RULES["Act.a"] or width % 10:
                raise ValueError(f"{key} width {width} nm is under Act.a or off the 10 nm device grid")
        self.place()

    # geometry
    def place(self):
        length, rail = self.length, RULES["M1.a"]
        self.nmos_ear = nmos_ear = max(EAR, self.pd, self.pg)

        # NMOS column: VSS on the bottom edge, PD, Q, PG, BL
        self.xn = nmos_ear // 2 + RULES["Gat.c"] + RULES["Gat.b"] // 2
        self.xn = max(self.xn, PAD // 2 + RULES["Gat.d"] + nmos_ear // 2)
        self.nmos = stack(self.xn, 0, [self.pd, self.pg], length)
        self.nmos_left = self.xn - nmos_ear // 2
        bl_low, bl_high = self.nmos.contacts[2]
        bl_centre = (bl_low + bl_high) // 2
        self.bl_via = (bl_centre - VIA // 2, bl_centre + VIA // 2)
        bl_pad_width = max(VIA + 2 * RULES["V1.c1"], -(-AREAS["M1.d"] // (VIA + 2 * RULES["V1.c"]) // 10) * 10)
        self.bl_pad = (self.xn - bl_pad_width // 2, self.bl_via[0] - RULES["V1.c"],
                       self.xn + bl_pad_width // 2, self.bl_via[1] + RULES["V1.c"])

        # word-line contact on the side edge, low enough to clear the BL pad and high enough
        # to clear the PD poly; the BL via moves up when both can't hold
        wl_pad_half = VIA // 2 + RULES["V1.c"]
        clearance = _clearance(self.bl_pad[0] - wl_pad_half, RULES["M1.b"])
        lowest_centre = self.nmos.gates[0][1] + RULES["Gat.b"] + PAD // 2
        lift = max(0, lowest_centre + VIA // 2 + RULES["V1.c1"] + clearance - self.bl_pad[1])
        if lift:
            self.nmos = _lifted(self.nmos, lift)
            self.bl_via = (self.bl_via[0] + lift, self.bl_via[1] + lift)
            self.bl_pad = (self.bl_pad[0], self.bl_pad[1] + lift, self.bl_pad[2], self.bl_pad[3] + lift)
        wl_pad_top = self.bl_pad[1] - clearance
        self.wl_via = (wl_pad_top - RULES["V1.c1"] - VIA, wl_pad_top - RULES["V1.c1"])
        self.wl_centre = sum(self.wl_via) // 2
        wl_pad_bottom = min(self.wl_via[0] - RULES["V1.c1"], wl_pad_top - -(-AREAS["M1.d"] // (2 * wl_pad_half)))
        self.wl_pad = (-wl_pad_half, _down(wl_pad_bottom), wl_pad_half, wl_pad_top)
        m2_half = self.xn - VIA // 2 - RULES["M2.c"] - RULES["M2.b"]
        m2_reach = _up(-(-AREAS["M2.d"] // (2 * m2_half)) // 2)
        self.wl_m2 = (-m2_half, self.wl_centre - m2_reach, m2_half, self.wl_centre + m2_reach)

        # height from the BL pad to the VDD rail
        self.height = _up(self.bl_pad[3] + RULES["M1.b"] + rail // 2)

        # PMOS column from the top edge: VDD, PU, Q
        self.pmos_offset = nmos_ear // 2 + RULES["NW.d"] + RULES["NW.c"] + EAR // 2
        self.xp = self.xn + self.pmos_offset
        self.pmos = stack(self.xp, self.height, [self.pu], length, downward=True)

        # gate poly bend between the NMOS and PMOS columns
        wl_end = self.xn + self.pg // 2 + RULES["Gat.c"]
        self.bend = max(wl_end + RULES["Gat.b"], self.xn + nmos_ear // 2 + RULES["Gat.d"])
        if self.bend + length + RULES["Gat.d"] > self.xp - EAR // 2:
            raise ValueError("no room for the gate bend between the NMOS and PMOS columns")

        # middle: n-well tie on the top edge between the two pull-ups
        gate_reach = self.pu // 2 + RULES["pSD.i"]
        self.psd_half = max(gate_reach, EAR // 2 + RULES["pSD.c"])
        self.tie_offset = self.psd_half + RULES["pSD.d1"] + EAR // 2
        self.xm = self.xp + self.tie_offset
        self.width = -(-2 * self.xm // (2 * SITE_WIDTH)) * 2 * SITE_WIDTH
        self.xm = self.width // 2
        self.xpr = self.width - self.xp

        # cross-coupling contacts in the middle
        pu_gate = self.pmos.gates[0]
        drain_ear_bottom = min(box[1] for box in self.pmos.boxes)
        self.left_contact_x = self.xpr - self.pu // 2 - RULES["Gat.c"] - RULES["Gat.b"] - PAD // 2
        self.left_contact_y = min(pu_gate[1], self.height - EAR // 2 - RULES["Cnt.e"]) - HALF
        self.right_contact_x = self.xp + EAR // 2 + RULES["Gat.d"] + PAD // 2
        branch_top = drain_ear_bottom - RULES["Gat.d"]
        self.branch = (branch_top - length, branch_top)
        self.right_contact_y = branch_top - length // 2
        reach = HALF + RULES["M1.c1"] + RULES["M1.b"] + HALF
        if self.left_contact_x - self.xp < reach or self.xpr - self.right_contact_x < reach:
            raise ValueError("the middle is too narrow for the cross-coupling contacts")

    # drawing
    def layout(self):
        self.ports = {port: [] for port in PORTS}
        cell = Drawing(NAME)
        width, height = self.width, self.height
        cell.box("prBoundary", 0, 0, width, height, "boundary")
        for mirrored in (False, True):
            self._half(cell, mirrored)
        self._middle(cell)

        rails_and_word_line(cell, self.ports, width, height, self.wl_centre)
        return cell

    def _pin(self, cell, layer, net, edges, mirrored):
        edges = self._box(cell, layer, *edges, mirrored)
        cell.box(layer, *edges, "pin")
        self.ports[net].append((layer, edges))

    def _x(self, x, mirrored):
        return self.width - x if mirrored else x

    def _box(self, cell, layer, left, bottom, right, top, mirrored, purpose="drawing"):
        if mirrored:
            left, right = self.width - right, self.width - left
        return cell.box(layer, left, bottom, right, top, purpose)

    def _contact(self, cell, x, low, mirrored):
        self._box(cell, "Cont", x - HALF, low, x + HALF, low + CONTACT, mirrored)

    def _half(self, cell, mirrored):
        length, box = self.length, lambda *args: self._box(cell, *args, mirrored)
        xn, xp = self.xn, self.xp

        # NMOS: active and contacts
        for edges in self.nmos.boxes:
            box("Activ", *edges)
        for low, _ in self.nmos.contacts:
            self._contact(cell, xn, low, mirrored)

        # PMOS: active, contacts, implant
        for edges in self.pmos.boxes:
            box("Activ", *edges)
        for low, _ in self.pmos.contacts:
            self._contact(cell, xp, low, mirrored)
        pmos_bottom = min(edges[1] for edges in self.pmos.boxes)
        pmos_top = max(edges[3] for edges in self.pmos.boxes)
        box("pSD", xp - self.psd_half, pmos_bottom - RULES["pSD.c"], xp + self.psd_half, pmos_top + RULES["pSD.c"])

        # word line: PG gate out to the edge contact, then up to Metal3
        pg_gate = self.nmos.gates[1]
        box("GatPoly", 0, pg_gate[0], xn + self.pg // 2 + RULES["Gat.c"], pg_gate[1])
        box("GatPoly", -PAD // 2, self.wl_centre - PAD // 2, PAD // 2, max(self.wl_centre + PAD // 2, pg_gate[1]))
        self._contact(cell, 0, self.wl_centre - HALF, mirrored)
        self._pin(cell, "Metal1", "WL", self.wl_pad, mirrored)
        box("Via1", -VIA // 2, self.wl_via[0], VIA // 2, self.wl_via[1])
        self._pin(cell, "Metal2", "WL", self.wl_m2, mirrored)
        box("Via2", -VIA // 2, self.wl_via[0], VIA // 2, self.wl_via[1])

        # inverter gate: PD, bend, PU
        pd_gate, pu_gate = self.nmos.gates[0], self.pmos.gates[0]
        box("GatPoly", self.nmos_left - RULES["Gat.c"], pd_gate[0], self.bend + length, pd_gate[1])
        box("GatPoly", self.bend, pd_gate[0], self.bend + length, pu_gate[1])
        if mirrored:
            box("GatPoly", self.bend, pu_gate[0], xp + self.pu // 2 + RULES["Gat.c"], pu_gate[1])
        else:
            box("GatPoly", self.bend, pu_gate[0], self.left_contact_x, pu_gate[1])

        # bit line: contact, pad, Via1, Metal2
        net = "BLB" if mirrored else "BL"
        self._pin(cell, "Metal1", net, self.bl_pad, mirrored)
        box("Via1", xn - VIA // 2, self.bl_via[0], xn + VIA // 2, self.bl_via[1])
        line = (xn - VIA // 2 - RULES["M2.c"], 0, xn + VIA // 2 + RULES["M2.c"], self.height)
        self._pin(cell, "Metal2", net, line, mirrored)
        cell.label("Metal2", net, self._x(xn, mirrored), self.height // 10 * 5)

        # storage node: NMOS Q contact to the PU drain
        q_low, q_high = self.nmos.contacts[1]
        drain_low, drain_high = self.pmos.contacts[1]
        end = RULES["M1.c1"]
        box("Metal1", xn - HALF - end, q_low, xp + HALF, q_high)
        if mirrored:
            top = self.left_contact_y + HALF
            box("Metal1", xp - HALF, q_low, xp + HALF, top)
            box("Metal1", xp - HALF, top - CONTACT, self.width - self.left_contact_x + HALF + end, top)
        else:
            box("Metal1", xp - HALF, q_low, xp + HALF, drain_high + end)
            low = self.right_contact_y - HALF
            box("Metal1", xp - HALF, low, self.right_contact_x + HALF + end, low + CONTACT)

    def _middle(self, cell):
        length, width, height = self.length, self.width, self.height

        # n-well strip
        well_left = self.xn + self.nmos_ear // 2 + RULES["NW.d"]
        cell.box("NWell", well_left, 0, width - well_left, height + EAR // 2 + RULES["NW.c"])

        # The n-well tie abuts the left pull-up's source, because alone it is under Act.d and a
        # taller one would reach the cross-coupling pad once the row above is mirrored onto it.
        cell.box("Activ", self.xp + EAR // 2, height - EAR // 2, self.xm + EAR // 2, height + EAR // 2)
        cell.box("Cont", self.xm - HALF, height - HALF, self.xm + HALF, height + HALF)

        # left inverter's gate reaches QB through the upper middle contact
        x, y = self.left_contact_x, self.left_contact_y
        pu_gate = self.pmos.gates[0]
        cell.box("GatPoly", x - PAD // 2, y - PAD // 2, x + PAD // 2, max(y + PAD // 2, pu_gate[1]))
        cell.box("Cont", x - HALF, y - HALF, x + HALF, y + HALF)

        # right inverter's gate reaches Q through a branch under its pull-up
        x, y = self.right_contact_x, self.right_contact_y
        right_bend = width - self.bend - length
        cell.box("GatPoly", x, self.branch[0], right_bend + length, self.branch[1])
        cell.box("GatPoly", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        cell.box("Cont", x - HALF, y - HALF, x + HALF, y + HALF)

    # schematic
    def netlist(self):
        w = {key: f"{getattr(self, key) / 1000:g}u" for key in ("pd", "pg", "pu")}
        length = f"{self.length / 1000:g}u"
        return "\n".join([
            f".subckt {NAME} {' '.join(PORTS)}",
            f"XPG0 BL WL Q VSS sg13_lv_nmos w={w['pg']} l={length}",
            f"XPD0 Q QB VSS VSS sg13_lv_nmos w={w['pd']} l={length}",
            f"XPU0 Q QB VDD VDD sg13_lv_pmos w={w['pu']} l={length}",
            f"XPG1 BLB WL QB VSS sg13_lv_nmos w={w['pg']} l={length}",
            f"XPD1 QB Q VSS VSS sg13_lv_nmos w={w['pd']} l={length}",
            f"XPU1 QB Q VDD VDD sg13_lv_pmos w={w['pu']} l={length}",
            f".ends {NAME}",
            "",
        ])

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


def _lifted(column, lift):
    """The NMOS column with its bit-line contact moved up by lift and the PG channel stretched to it."""
    contacts = column.contacts[:2] + [(column.contacts[2][0] + lift, column.contacts[2][1] + lift)]
    left, bottom, right, top = column.boxes[2]
    boxes = column.boxes[:2] + [(left, bottom + lift, right, top + lift)] + column.boxes[3:]
    left, bottom, right, top = boxes[4]
    boxes[4] = (left, bottom, right, top + lift)
    return Stack(contacts, column.gates, boxes)


def _clearance(dx, space):
    """The least dy that keeps two corners dx apart at least space apart."""
    if dx >= space:
        return 0
    dy = (space * space - dx * dx) ** 0.5
    return -(-round(dy) // 5) * 5


def _up(value, step=5):
    return -(-value // step) * step


def _down(value, step=5):
    return value // step * step


def rails_and_word_line(cell, ports, width, height, wl_centre, word_line="WL"):
    """VSS and VDD rails on the bottom and top edges and the Metal3 word line, as pins across the width.

    The strap draws the same, so the two abut on every one of them. word_line names the net
    of the Metal3 line, for a strap whose word line is tied.
    """
    rail = RULES["M1.a"] // 2
    wl_half = (VIA + 2 * RULES["M3.c"]) // 2 + 10
    for layer, net, edges in (("Metal1", "VSS", (0, -rail, width, rail)), ("Metal1", "VDD", (0, height - rail, width, height + rail)),
                              ("Metal3", word_line, (0, wl_centre - wl_half, width, wl_centre + wl_half))):
        cell.pin(layer, net, *edges)
        ports[net].append((layer, edges))
