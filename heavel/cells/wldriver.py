"""The row driver of four word lines: a NAND3 on VDD per row and a final inverter on VDD_WL."""

from dataclasses import dataclass

import laygo2.object
import laygo2.object.database

from ..export import add_rect, flat_layout
from ..primitives import NTAP, PTAP
from ..primitives.mos import finger_lines
from ..primitives.library import load_templates
from ..primitives.route import HALF, REACH, SPACE, Plan, Wire
from ..primitives.stack import (
    LANE_TRACKS, NMOS_BAR, PMOS_BAR, STRIP_TRACK, TOP_RAIL_Y, TOP_ROW, draw_plan, jumper, link_gates, place_device,
)
from ..tech import LIBRARY, RULES, cut_box, load_grids
from ..tech.grids import (
    CMOS_HEIGHT, CMOS_TRACKS, GATE_PITCH, HALF_PITCH, M2_WIDTH, NWELL_OVERHANG,
    RAIL_WIDTH, TRACK_RAIL, VIA1_LANDING, VIA1_REACH,
)
from . import sizes

NAME = "sram_wldriver"
ROWS = 4
PORTS = ("PA0", "PA1", "PA2", "PA3", "PB", "WLEN", "WL0", "WL1", "WL2", "WL3", "VDD", "VDD_WL", "VSS")
DIRECTIONS = {**{f"PA{row}": "INPUT" for row in range(ROWS)}, "PB": "INPUT", "WLEN": "INPUT",
              **{f"WL{row}": "OUTPUT" for row in range(ROWS)}}
RAILS = ("VSS", "VDD", "VDD_WL")


@dataclass(frozen=True)
class Device:
    name: str
    stage: str  # nand or final
    kind: str  # nmos or pmos
    size: str  # key of sizes.WLDRIVER
    gate: str
    strips: tuple  # nets of the diffusion strips, left to right
    body: str
    column: int  # first gate-pitch column inside the stage


def devices(row):
    """The devices of one row's driver; the nets with the row number are the row's own."""
    wlb, a, b = f"WLB{row}", f"A{row}", f"B{row}"
    pa, wl = f"PA{row}", f"WL{row}"
    return (
        # NAND3, WLEN next to VSS; each PMOS faces the NMOS of its input
        Device(f"nand_n0_{row}", "nand", "nmos", "nand_n", "WLEN", ("VSS", a), "VSS", 0),
        Device(f"nand_n1_{row}", "nand", "nmos", "nand_n", "PB", (a, b), "VSS", 2),
        Device(f"nand_n2_{row}", "nand", "nmos", "nand_n", pa, (b, wlb), "VSS", 4),
        Device(f"nand_p0_{row}", "nand", "pmos", "nand_p", "WLEN", ("VDD", wlb), "VDD", 0),
        Device(f"nand_p1_{row}", "nand", "pmos", "nand_p", "PB", (wlb, "VDD"), "VDD", 2),
        Device(f"nand_p2_{row}", "nand", "pmos", "nand_p", pa, ("VDD", wlb), "VDD", 4),
        # final inverter, its PMOS source and body on VDD_WL
        Device(f"final_n_{row}", "final", "nmos", "final_n", wlb, ("VSS", wl, "VSS"), "VSS", 0),
        Device(f"final_p_{row}", "final", "pmos", "final_p", wlb, ("VDD_WL", wl, "VDD_WL", wl), "VDD_WL", 0),
    )


def netlist(size=None):
    """One subcircuit instance line per finger, as the column slice writes its devices."""
    size = size or sizes.WLDRIVER
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for row in range(ROWS):
        for device in devices(row):
            lines += finger_lines(device.name, device.kind, device.gate, device.strips, device.body,
                                  size[device.size], sizes.LENGTH)
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


# One CMOS stack (ptap, NMOS, PMOS mirrored, ntap) sits on the bottom edge. Left to right come a
# margin, the NAND3s, a gap with no n-well, the final inverters in their own well and the exits.
# Each row's WLB and then its WL run on one Metal2 lane of their own across the cell.
STAGE_COLUMNS = {"nand": 6, "final": 4}
NAND_ORDER = (3, 2, 1, 0)
FINAL_ORDER = (0, 1, 2, 3)
# tracks: CMOS_TRACKS, then one in the band above the stack
BAND = len(CMOS_TRACKS)
# NAND3 inputs: WLEN on one line along the NMOS bars, PB and PA on pads on the PMOS bars
INPUT_TRACK = {"WLEN": NMOS_BAR, "PB": PMOS_BAR, "PA": PMOS_BAR}
# Metal3 columns in gate pitches from a stage's left edge
NAND_TRUNKS = {"WLB": 2, "PB": 3, "PA": 5}
FINAL_TRUNKS = {"WLB": 1, "WL": 3}
WLEN_COLUMN = 1
# VDD_WL leaves its rail for the band through a Metal1 spur and climbs to a Metal3 line on a free
# column of the first final stage, so that stacked drivers join VDD_WL by abutment
SUPPLY_COLUMN = 2


class Frame:
    """Columns, tracks and stage origins of the driver in nm, from the bitcell's row pitch."""

    def __init__(self, cell):
        self.cell = cell
        self.height = ROWS * cell.height
        # The band's line ends 90 nm below the top edge. That is safe against the driver stacked
        # above, whose lowest Metal2 track is 450 nm up, but not against any neighbour.
        self.band = (CMOS_HEIGHT + self.height) // 2
        if self.band - CMOS_TRACKS[-1] < M2_WIDTH + SPACE or self.band + HALF > self.height:
            raise ValueError(f"{ROWS} bitcell rows of {cell.height} nm leave no Metal2 track above a CMOS stack")
        # The wells keep back from the side edges by what NW.b1 leaves past the bitcell's own well
        # inset, and by at least half of NW.b1, so that no well across an edge can come too close.
        drawn = cell.layout()
        wells = [box for layer, _, box in drawn.boxes if layer == "NWell"]
        word_lines = [box for layer, box in cell.ports["WL"] if layer == "Metal3"]
        if not wells or len(word_lines) != 1:
            raise ValueError("the bitcell needs an n-well and one Metal3 word line to set the driver's frame")
        self.word_line_half = (word_lines[0][3] - word_lines[0][1]) // 2
        clearance = RULES["NW.b1"] - min(box[0] for box in wells)
        self.margin = -(-(max(clearance, RULES["NW.b1"] // 2) + NWELL_OVERHANG) // GATE_PITCH)
        self.gap = -(-(RULES["NW.b1"] + 2 * NWELL_OVERHANG) // GATE_PITCH)
        nand, final = STAGE_COLUMNS["nand"], STAGE_COLUMNS["final"]
        self.nand_origin = {row: self.margin + nand * place for place, row in enumerate(NAND_ORDER)}
        self.nand_end = self.margin + nand * len(NAND_ORDER)
        self.final_start = self.nand_end + self.gap
        self.final_origin = {row: self.final_start + final * place for place, row in enumerate(FINAL_ORDER)}
        self.final_end = self.final_start + final * len(FINAL_ORDER)
        self.exit_column = self.final_end
        right = self.final_end * GATE_PITCH + NWELL_OVERHANG + clearance
        self.width = -(-right // 10) * 10
        self.lanes = self._lanes()

    def word_line(self, row):
        """y of a row's word line: rows from the bottom edge, odd rows mirrored about X."""
        pitch, centre = self.cell.height, self.cell.wl_centre
        return row * pitch + (pitch - centre if row % 2 else centre)

    def _lanes(self):
        free, lanes = list(LANE_TRACKS), {}
        for row in range(ROWS):
            track = min(free, key=lambda n: abs(self.y(n) - self.word_line(row)))
            free.remove(track)
            lanes[row] = track
        return lanes

    def x(self, column):
        return column * GATE_PITCH

    def y(self, track):
        return self.band if track == BAND else CMOS_TRACKS[track]

    def supply_x(self):
        return self.x(self.final_origin[FINAL_ORDER[0]] + SUPPLY_COLUMN)

    def strip_x(self, origin, device, index):
        return self.x(origin + device.column + index) + HALF_PITCH

    def gate_x(self, origin, device, finger=0):
        return self.x(origin + device.column + finger + 1)



def terminals(frame, row, stage, origin):
    """Via1s of a stage's signal strips: (x, track, net)."""
    found = []
    for device in devices(row):
        if device.stage != stage:
            continue
        for index, net in enumerate(device.strips):
            if net not in RAILS and net not in jumpers(row):
                found.append((frame.strip_x(origin, device, index), STRIP_TRACK[device.kind], net))
    return found


def jumpers(row):
    """Nets that join two strips of one row in neighbouring columns and go nowhere else."""
    strips, gates = {}, set()
    for device in devices(row):
        gates.add(device.gate)
        for index, net in enumerate(device.strips):
            strips.setdefault(net, []).append((device.kind, device.column + index))
    found = set()
    for net, places in strips.items():
        if net in RAILS or net in gates or len(places) != 2:
            continue
        (kind, column), (other_kind, other_column) = sorted(places)
        if kind == other_kind and other_column == column + 1:
            found.add(net)
    return found


def gate_links(row, stage):
    """(device, column) of each NMOS gate bar that faces a PMOS gate of the same net, at the first shared column."""
    found = []
    stage_devices = [device for device in devices(row) if device.stage == stage]
    for device in stage_devices:
        if device.kind != "nmos":
            continue
        columns = {device.column + finger + 1 for finger in range(len(device.strips) - 1)}
        for other in stage_devices:
            if other.kind == "pmos" and other.gate == device.gate:
                shared = sorted(columns & {other.column + finger + 1 for finger in range(len(other.strips) - 1)})
                if shared:
                    found.append((device, shared[0]))
    return found


def _strips_to_trunk(plan, found, net, trunk, lane):
    """A net's strips joined on their tracks by Metal2 to a Metal3 trunk that reaches the lane."""
    strips = [(x, track) for x, track, name in found if name == net]
    for track in sorted({track for _, track in strips}):
        plan.metal2(net, track, [x for x, n in strips if n == track] + [trunk])
    plan.via1 += [(x, track, net) for x, track in strips]
    plan.trunk(net, trunk, sorted({track for _, track in strips} | {lane}))


def route_all(frame):
    plan = Plan(frame)
    height = frame.height

    # inputs
    wlen_x = frame.x(WLEN_COLUMN)
    plan.add(Wire("Metal3", "WLEN", (wlen_x - HALF, 0, wlen_x + HALF, height), pin=True))
    wlen_gates, pb_trunks = [wlen_x], []
    for row in range(ROWS):
        origin = frame.nand_origin[row]
        gates = {device.gate: frame.gate_x(origin, device) for device in devices(row)
                 if device.stage == "nand" and device.kind == "nmos"}
        pa, pb = f"PA{row}", frame.x(origin + NAND_TRUNKS["PB"])
        pa_x = frame.x(origin + NAND_TRUNKS["PA"])
        plan.add(Wire("Metal3", pa, (pa_x - HALF, 0, pa_x + HALF, height), pin=True))
        plan.metal2(pa, INPUT_TRACK["PA"], [gates[pa], pa_x])
        plan.via1.append((gates[pa], INPUT_TRACK["PA"], pa))
        plan.via2.append((pa_x, frame.y(INPUT_TRACK["PA"]), pa))
        plan.metal2("PB", INPUT_TRACK["PB"], [gates["PB"], pb])
        plan.via1.append((gates["PB"], INPUT_TRACK["PB"], "PB"))
        plan.trunk("PB", pb, (INPUT_TRACK["PB"], BAND))
        pb_trunks.append(pb)
        wlen_gates.append(gates["WLEN"])
        plan.via1.append((gates["WLEN"], INPUT_TRACK["WLEN"], "WLEN"))
    supply_x = frame.supply_x()
    plan.add(Wire("Metal3", "VDD_WL", (supply_x - HALF, 0, supply_x + HALF, height), pin=True))
    plan.metal2("VDD_WL", BAND, [supply_x])
    plan.via2.append((supply_x, frame.y(BAND), "VDD_WL"))
    plan.metal2("WLEN", INPUT_TRACK["WLEN"], wlen_gates)
    plan.via2.append((wlen_x, frame.y(INPUT_TRACK["WLEN"]), "WLEN"))
    plan.metal2("PB", BAND, pb_trunks, left=0, pin=True)

    # WLB and WL of each row
    for row in range(ROWS):
        lane, wlb, wl = frame.lanes[row], f"WLB{row}", f"WL{row}"
        nand, final = frame.nand_origin[row], frame.final_origin[row]

        nand_trunk = frame.x(nand + NAND_TRUNKS["WLB"])
        _strips_to_trunk(plan, terminals(frame, row, "nand", nand), wlb, nand_trunk, lane)

        final_gate = min(frame.gate_x(final, device) for device in devices(row)
                         if device.stage == "final" and device.gate == wlb)
        gate_track = min((NMOS_BAR, PMOS_BAR), key=lambda n: abs(frame.y(n) - frame.y(lane)))
        final_trunk = frame.x(final + FINAL_TRUNKS["WLB"])
        plan.metal2(wlb, gate_track, [final_gate, final_trunk])
        plan.via1.append((final_gate, gate_track, wlb))
        plan.trunk(wlb, final_trunk, (lane, gate_track))
        plan.metal2(wlb, lane, [nand_trunk, final_trunk])

        out_trunk = frame.x(final + FINAL_TRUNKS["WL"])
        _strips_to_trunk(plan, terminals(frame, row, "final", final), wl, out_trunk, lane)
        exit_x = frame.x(frame.exit_column)
        plan.metal2(wl, lane, [out_trunk, exit_x])

        # exit to the right edge
        y, lane_y, half = frame.word_line(row), frame.y(lane), frame.word_line_half
        plan.add(Wire("Metal3", wl, (exit_x - HALF, min(y - half, lane_y - REACH), exit_x + HALF,
                                     max(y + half, lane_y + REACH))))
        plan.add(Wire("Metal3", wl, (exit_x - HALF, y - half, frame.width, y + half), pin=True))
        plan.via2.append((exit_x, lane_y, wl))

    plan.check()
    return plan


class WordLineDriver:
    """The driver as drawn: a laygo2 design of the primitives, four bitcell rows tall."""

    def __init__(self, bitcell, size=None):
        self.size = size or sizes.WLDRIVER
        self.frame = Frame(bitcell)
        self.width, self.height = self.frame.width, self.frame.height
        self.plan = route_all(self.frame)
        self.ports = {port: [] for port in PORTS}

    def netlist(self):
        return netlist(self.size)

    def design(self):
        frame = self.frame
        templates = load_templates()
        grids = load_grids(templates)
        placement = grids["placement_basic"]
        design = laygo2.object.database.Design(name=NAME, libname=LIBRARY)
        self.ports = {port: [] for port in PORTS}

        def rect(layer, left, bottom, right, top, net=None):
            add_rect(design, self.ports, layer, (left, bottom, right, top), net)

        # tap rows and rails
        design.place(PTAP.generate(name="tap_vss", params={"columns": frame.final_end}), placement, [0, 0])
        rect("Metal1", 0, TRACK_RAIL - RAIL_WIDTH // 2, frame.x(frame.final_end), TRACK_RAIL + RAIL_WIDTH // 2, "VSS")
        for name, net, start, end, left in (("tap_vdd", "VDD", frame.margin, frame.nand_end, 0),
                                            ("tap_vdd_wl", "VDD_WL", frame.final_start, frame.final_end, None)):
            design.place(NTAP.generate(name=name, params={"columns": end - start}), placement, [start, TOP_ROW])
            rect("Metal1", frame.x(start) if left is None else left, TOP_RAIL_Y - RAIL_WIDTH // 2, frame.x(end),
                 TOP_RAIL_Y + RAIL_WIDTH // 2, net)

        # VDD_WL spur from the rail to the band, under the Metal3 line's Via2
        spur_x, landing = frame.supply_x(), VIA1_LANDING // 2
        rect("Metal1", spur_x - landing, TOP_RAIL_Y, spur_x + landing, frame.band + VIA1_REACH)
        rect("Via1", *cut_box("Via1", spur_x, frame.band))

        # devices, rail taps, gate links and jumpers
        for row in range(ROWS):
            for stage, origin in (("nand", frame.nand_origin[row]), ("final", frame.final_origin[row])):
                for device in devices(row):
                    if device.stage == stage:
                        place_device(design, grids, device.name, device.kind, origin + device.column, device.strips,
                                     round(self.size[device.size] * 1000), RAILS)
                for device, column in gate_links(row, stage):
                    link_gates(design, grids, origin + column)
            for device in devices(row):
                if device.stage == "nand" and device.kind == "nmos" and device.strips[-1] in jumpers(row):
                    x = frame.strip_x(frame.nand_origin[row], device, len(device.strips) - 1)
                    rect("Metal1", *jumper(x, round(self.size[device.size] * 1000)))

        # signal wires and vias
        draw_plan(design, grids, self.plan, rect)

        design.append(laygo2.object.Rect(xy=[[0, 0], [self.width, self.height]], layer=["prBoundary", "boundary"]))
        return design

    def obstructions(self):
        """The whole outline on each metal, since the driver leaves no routing channel through it."""
        return [(layer, (0, 0, self.width, self.height)) for layer in ("Metal1", "Metal2", "Metal3")]

    def layout(self):
        """A klayout.db Layout with the driver flat in one top cell, labelled on its ports only."""
        return flat_layout(self.design(), NAME)
