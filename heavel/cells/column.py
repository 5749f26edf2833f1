"""The column slice: precharge and equalize, write driver, read buffer and output latch of one bitcell column.

Every MOS row is a primitive with one gate net; its diffusion strips are listed left to right
and each pair of neighbouring strips is one finger. The layout and the schematic are both
written from that table, so a finger can't be in one and not in the other.
"""

import itertools
from dataclasses import dataclass

import laygo2.object
import laygo2.object.database

from ..export import add_rect, flat_layout
from ..primitives import DUMMY_POLY, NMOS, NTAP, PMOS, PTAP
from ..primitives.library import load_templates
from ..primitives.mos import finger_lines
from ..tech import LIBRARY, load_grids
from ..tech.grids import (
    CMOS_HEIGHT, CMOS_TRACKS, GATE_PITCH, HALF_PITCH, MOS_HEIGHT, RAIL_WIDTH, TAP_HEIGHT, TRACK_RAIL,
)
from . import sizes

NAME = "sram_column"
PORTS = ("BL", "BLB", "D", "WE", "WLEN", "PRE_B", "Q", "VDD", "VSS")
DIRECTIONS = {"D": "INPUT", "WE": "INPUT", "WLEN": "INPUT", "PRE_B": "INPUT", "Q": "OUTPUT"}


@dataclass(frozen=True)
class Row:
    name: str
    kind: str  # nmos or pmos
    size: str  # key of sizes.COLUMN
    gate: str
    strips: tuple  # nets of the diffusion strips, left to right
    row: str  # MOS row of the floorplan
    column: int  # first gate-pitch column


# write driver: BL or BLB to T through the data device, T to VSS through WE and WLEN in series
# read buffer: inverter on BLB with a strong PMOS, its output R into a latch open while WLEN is high
ROWS = (
    Row("write_bl", "nmos", "write", "DB", ("BL", "T", "BL"), "n3", 0),
    Row("write_blb", "nmos", "write", "D", ("BLB", "T", "BLB"), "n3", 4),
    Row("precharge", "pmos", "precharge", "PRE_B", ("BL", "VDD", "BLB", "BL"), "p2", 0),
    Row("enable_p", "pmos", "enable_p", "WLEN", ("VDD", "WLENB"), "p2", 5),
    Row("write_we", "nmos", "write", "WE", ("T", "U", "T"), "n2", 0),
    Row("write_wlen", "nmos", "write", "WLEN", ("VSS", "U", "VSS", "WLENB"), "n2", 3),
    Row("data_p", "pmos", "data_p", "D", ("DB", "VDD"), "p1", 0),
    Row("read_p", "pmos", "read_p", "BLB", ("R", "VDD", "R"), "p1", 2),
    Row("pass_p", "pmos", "pass_p", "WLENB", ("R", "X"), "p1", 5),
    Row("data_n", "nmos", "data_n", "D", ("DB", "VSS"), "n1", 0),
    Row("read_n", "nmos", "read_n", "BLB", ("VSS", "R"), "n1", 2),
    Row("pass_n", "nmos", "pass_n", "WLEN", ("R", "X"), "n1", 5),
    Row("latch_p", "pmos", "latch_p", "X", ("QN", "VDD"), "p0", 0),
    Row("out_p", "pmos", "out_p", "QN", ("Q", "VDD", "P1"), "p0", 2),
    Row("hold_p", "pmos", "hold_p", "WLEN", ("P1", "X"), "p0", 5),
    Row("latch_n", "nmos", "latch_n", "X", ("QN", "VSS"), "n0", 0),
    Row("out_n", "nmos", "out_n", "QN", ("Q", "VSS", "N1"), "n0", 2),
    Row("hold_n", "nmos", "hold_n", "WLENB", ("N1", "X"), "n0", 5),
)

BODY = {"nmos": "VSS", "pmos": "VDD"}


def netlist(size=None):
    size = size or sizes.COLUMN
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for row in ROWS:
        lines += finger_lines(row.name, row.kind, row.gate, row.strips, BODY[row.kind], size[row.size], sizes.LENGTH)
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


# floorplan: three CMOS stacks (ptap, NMOS, PMOS mirrored, ntap) and a ptap with one NMOS row on top,
# then an empty band of one tap-row height that keeps the stacks' implants and wells clear of the
# bitcell row above, whose VSS diffusion reaches across the edge
COLUMNS = 7
STACKS = 3
BAND = TAP_HEIGHT
# placement rows of one CMOS stack: ptap, NMOS, PMOS mirrored, ntap
STACK_ROWS = CMOS_HEIGHT // TAP_HEIGHT
STACK_TRACKS = 8
TOP_ROW = f"n{STACKS}"

# full-width Metal2 lines that abut from slice to slice, by net: routing track
LINES = {"PRE_B": 20, "WE": 16, "WLEN": 8}
# Metal3 runs vertically on its own minimum pitch, not on the gate pitch: nine tracks fit the
# bitcell's width where the gate-pitch grid gives six that keep M3.b to a neighbour's edge track
TRUNK_PITCH = 410
TRUNKS = range(9)


class RouteError(ValueError):
    pass


def tap_rows():
    """(template, placement row, net) of the slice's tap rows, each with its Metal1 rail edge to edge."""
    rows = []
    for stack in range(STACKS):
        rows += [(PTAP, STACK_ROWS * stack, "VSS"), (NTAP, STACK_ROWS * stack + STACK_ROWS - 1, "VDD")]
    return rows + [(PTAP, STACK_ROWS * STACKS, "VSS")]


def rail_y(row):
    return row * TAP_HEIGHT + TRACK_RAIL


def row_tracks(row):
    """Routing tracks (cmos grid n) of a MOS row: source, drain, gate and its tap rail."""
    kind, stack = row[0], int(row[1:])
    base = STACK_TRACKS * stack
    if kind == "n":
        return {"s": base + 1, "d": base + 2, "g": base + 3, "rail": base}
    return {"g": base + 4, "d": base + 5, "s": base + 6, "rail": base + 7}


@dataclass(frozen=True)
class Terminal:
    net: str
    options: tuple  # (m, n) on the Metal1-Metal2 grid where a Via1 may land
    what: str


def gate_groups(rows=ROWS):
    """Gate bars joined by net: a bar alone, or an NMOS and a PMOS bar of one stack facing at the same column."""
    bars = []
    for row in rows:
        columns = [row.column + finger for finger in range(1, len(row.strips))]
        bars.append((row, columns))
    links, groups = [], []
    used = set()
    for index, (row, columns) in enumerate(bars):
        if index in used:
            continue
        group = [(row, columns)]
        used.add(index)
        for other_index, (other, other_columns) in enumerate(bars):
            if other_index in used or other.gate != row.gate or other.row[1:] != row.row[1:] or other.kind == row.kind:
                continue
            shared = sorted(set(columns) & set(other_columns))
            if shared:
                group.append((other, other_columns))
                used.add(other_index)
                links.append((row.row[1:], shared[0], row.gate))
        groups.append(group)
    return groups, links


def terminals(rows=ROWS):
    found = []
    for row in rows:
        tracks = row_tracks(row.row)
        for index, net in enumerate(row.strips):
            if net in BODY.values():
                continue
            m = 2 * (row.column + index) + 1
            found.append(Terminal(net, ((m, tracks["s"]), (m, tracks["d"])), f"{row.name} strip {index}"))
    groups, _ = gate_groups(rows)
    for group in groups:
        net = group[0][0].gate
        options = tuple((2 * column, row_tracks(row.row)["g"]) for row, columns in group for column in columns)
        found.append(Terminal(net, options, " and ".join(row.name for row, _ in group) + " gate"))
    return found


# Metal2 and Metal3 ends reach past a via centre by V1.a / 2 + M2.c1 (and the same for Via2 and Metal3)
REACH = 145
SPACE = 210
MIN_LENGTH = 720  # M2.d and M3.d: 144000 nm2 at 200 nm width
# the nets that cross the whole slice go first
ORDER = ("BL", "BLB", "DB", "D", "Q", "WLENB", "WLEN", "WE", "PRE_B", "X", "R", "QN", "T", "U", "P1", "N1")


@dataclass
class Route:
    net: str
    vias: list  # (m, n) Via1 on the Metal1-Metal2 grid
    segments: dict  # track n: (m_low, m_high) of the Metal2 segment
    trunk: int = None  # Metal3 column k
    span: tuple = None  # (n_low, n_high) of the trunk; n_low None: down to the bottom edge
    entry: int = None  # x of the Metal2 entry on the top edge


class Plan:
    """Metal2 and Metal3 occupancy of the slice while nets are routed one by one."""

    def __init__(self, frame):
        self.frame = frame
        self.metal2 = {}  # track: [(low, high, net)] in x with the reach
        self.metal3 = {}  # column: [(low, high, net)] in y
        for net, track in LINES.items():
            self.metal2.setdefault(track, []).append((0, frame.width, net))
        self.routes = {}

    @staticmethod
    def _free(taken, low, high, net):
        return all(other == net or high + SPACE <= other_low or other_high + SPACE <= low
                   for other_low, other_high, other in taken)

    def fits(self, route):
        frame = self.frame
        for track, (low, high) in route.segments.items():
            left, right = low - REACH, high + REACH
            if left < SPACE // 2 or right > frame.width - SPACE // 2:
                return False
            if not self._free(self.metal2.get(track, []), left, right, route.net):
                return False
        for m, n in route.vias:
            if n not in route.segments and LINES.get(route.net) != n:
                return False
        if route.trunk is not None:
            low, high = route.span
            bottom = 0 if low is None else frame.y(low) - REACH
            if not self._free(self.metal3.get(route.trunk, []), bottom, frame.y(high) + REACH, route.net):
                return False
        return True

    def take(self, route):
        frame = self.frame
        for track, (low, high) in route.segments.items():
            left, right = low - REACH, high + REACH
            self.metal2.setdefault(track, []).append((left, right, route.net))
        if route.trunk is not None:
            low, high = route.span
            bottom = 0 if low is None else frame.y(low) - REACH
            self.metal3.setdefault(route.trunk, []).append((bottom, frame.y(high) + REACH, route.net))
        self.routes[route.net] = route


def _widen(low, high, frame):
    """(low, high), the via centres at the ends of a Metal2 segment, widened to M2.d within the outline."""
    first, last = SPACE // 2 + REACH, frame.width - SPACE // 2 - REACH
    least = MIN_LENGTH - 2 * REACH
    while high - low < least:
        if low > first:
            low = max(first, low - 5)
        if high - low < least and high < last:
            high = min(last, high + 5)
        if low <= first and high >= last:
            break
    return low, high


def candidates(net, choices, frame):
    """Every Route of net for one choice of Via1 per terminal, over all trunk columns."""
    vias = list(choices)
    line = LINES.get(net)
    tracks = {n for _, n in vias} | ({line} if line is not None else set())
    entry = frame.entries.get(net)
    bottom = net in frame.bottom
    if entry is not None:
        tracks.add(frame.entry_track)
    if len(tracks) == 1 and not bottom and entry is None:
        track = tracks.pop()
        points = [frame.x12(m) for m, n in vias]
        segments = {} if track == line else {track: _widen(min(points), max(points), frame)}
        yield Route(net, vias, segments)
        return
    for trunk in TRUNKS:
        segments = {}
        for track in tracks:
            if track == line:
                continue
            points = [frame.x12(m) for m, n in vias if n == track] + [frame.x23(trunk)]
            if entry is not None and track == frame.entry_track:
                points.append(entry)
            segments[track] = _widen(min(points), max(points), frame)
        low, high = min(tracks), max(tracks)
        if frame.y(high) - frame.y(low) < MIN_LENGTH - 2 * REACH and not bottom:
            high += 1
        yield Route(net, vias, segments, trunk, (None if bottom else low, high), entry)


def route_all(frame, rows=ROWS):
    """A route for every net, taken in ORDER, each the cheapest that fits the nets before it."""
    plan = Plan(frame)
    found = terminals(rows)
    nets = [net for net in ORDER if any(terminal.net == net for terminal in found)]
    missing = sorted({terminal.net for terminal in found} - set(nets))
    if missing:
        raise RouteError(f"no routing order for {', '.join(missing)}")
    for net in nets:
        options = [terminal.options for terminal in found if terminal.net == net]
        routes = [route for choices in itertools.product(*options) for route in candidates(net, choices, frame)
                  if plan.fits(route)]
        if not routes:
            raise RouteError(f"net {net} can't be routed on the slice's tracks")
        plan.take(min(routes, key=frame.cost))
    return plan


class Frame:
    """Grid coordinates of the slice in nm: the gate-pitch columns centred in the bitcell's width."""

    def __init__(self, cell):
        self.cell = cell
        self.width = cell.width
        self.offset = (self.width - COLUMNS * GATE_PITCH) // 2
        if self.offset < 0 or self.offset % 5:
            raise ValueError(f"{COLUMNS} gate-pitch columns don't fit the bitcell's width of {self.width} nm")
        self.pitch, self.half = GATE_PITCH, HALF_PITCH
        self.stack_height, self.stack_tracks = CMOS_HEIGHT, CMOS_TRACKS
        self.top_row = STACKS * CMOS_HEIGHT + TAP_HEIGHT + MOS_HEIGHT
        self.height = self.top_row + BAND
        self.entry_track = STACK_TRACKS * STACKS + STACK_TRACKS - 3
        if not self.top_row < self.y(self.entry_track) < self.height - REACH:
            raise ValueError("the bit-line entry track is not inside the band")
        self.entries = {"BL": cell.xn, "BLB": cell.width - cell.xn}
        self.bottom = {"D", "Q"}

    def x12(self, m):
        return self.offset + m * self.half

    def x23(self, k):
        return (self.width - (len(TRUNKS) - 1) * TRUNK_PITCH) // 2 + k * TRUNK_PITCH

    def y(self, n):
        return (n // STACK_TRACKS) * self.stack_height + self.stack_tracks[n % STACK_TRACKS]

    def cost(self, route):
        length = sum(high - low for low, high in route.segments.values())
        if route.trunk is not None:
            low, high = route.span
            length += self.y(high) - (0 if low is None else self.y(low))
        return length


class Column:
    """The slice as drawn: a laygo2 design of the primitives on the library's grids, in the bitcell's width."""

    def __init__(self, bitcell, size=None):
        self.size = size or sizes.COLUMN
        self.frame = Frame(bitcell)
        self.width, self.height = self.frame.width, self.frame.height
        self.plan = route_all(self.frame)
        self.ports = {port: [] for port in PORTS}

    def netlist(self):
        return netlist(self.size)

    def design(self):
        frame = self.frame
        templates = load_templates()
        grids = load_grids(templates, frame.offset)
        dense = load_grids(templates, frame.x23(0))["routing_23_cmos_dense"]
        placement, metal12 = grids["placement_basic"], grids["routing_12_cmos"]
        design = laygo2.object.database.Design(name=NAME, libname=LIBRARY)
        self.ports = {port: [] for port in PORTS}

        def rect(layer, left, bottom, right, top, net=None):
            add_rect(design, self.ports, layer, (left, bottom, right, top), net)

        # tap rows and their rails, carried out to the outline
        rails = tap_rows()
        for template, n, net in rails:
            design.place(template.generate(name=f"tap_{n}", params={"columns": COLUMNS}), placement, [0, n])
            centre = rail_y(n)
            rect("Metal1", 0, centre - RAIL_WIDTH // 2, self.width, centre + RAIL_WIDTH // 2, net)

        # p+ implant carried out to the outline, so that it merges with the neighbouring slice's
        # instead of leaving a gap under pSD.b
        for template, n, net in rails:
            if template is PTAP:
                rect("pSD", 0, n * TAP_HEIGHT, self.width, (n + 1) * TAP_HEIGHT)
        for stack in range(STACKS):
            rect("pSD", 0, (STACK_ROWS * stack + 3) * TAP_HEIGHT, self.width, (STACK_ROWS * stack + 5) * TAP_HEIGHT)

        # MOS rows, and dummy poly carrying the n-well over the gaps of PMOS rows
        taken = {}
        for row in ROWS:
            template = NMOS if row.kind == "nmos" else PMOS
            stack = int(row.row[1:])
            n = STACK_ROWS * stack + (1 if row.kind == "nmos" else 5)
            params = {"nf": len(row.strips) - 1, "w": round(self.size[row.size] * 1000)}
            design.place(template.generate(name=row.name, params=params, transform="R0" if row.kind == "nmos" else "MX"),
                         placement, [row.column, n])
            taken.setdefault(row.row, set()).update(range(row.column, row.column + len(row.strips)))
        for name, columns in taken.items():
            if name[0] != "p":
                continue
            for column in sorted(set(range(COLUMNS)) - columns):
                design.place(DUMMY_POLY.generate(name=f"dummy_{name}_{column}", params={"columns": 1, "nwell": True},
                                                 transform="MX"), placement, [column, STACK_ROWS * int(name[1:]) + 5])

        # sources on the rails, facing gates joined
        for row in ROWS:
            tracks = row_tracks(row.row)
            for index, net in enumerate(row.strips):
                if net in BODY.values():
                    m = 2 * (row.column + index) + 1
                    design.route(grid=metal12, mn=[[m, tracks["rail"]], [m, tracks["s"]]])
        for stack, column, _ in gate_groups()[1]:
            base = STACK_TRACKS * int(stack)
            design.route(grid=metal12, mn=[[2 * column, base + 3], [2 * column, base + 4]])

        # signal nets
        half = 100
        for net, route in self.plan.routes.items():
            for m, n in route.vias:
                design.via(grid=metal12, mn=[m, n])
            for track, (low, high) in route.segments.items():
                y = frame.y(track)
                rect("Metal2", low - REACH, y - half, high + REACH, y + half)
            if route.trunk is None:
                continue
            tracks = sorted(set(route.segments) | ({LINES[net]} if net in LINES else set()))
            for track in tracks:
                design.via(grid=dense, mn=[route.trunk, track])
            low, high = route.span
            design.route(grid=dense, mn=[[route.trunk, tracks[0] if low is None else low], [route.trunk, high]])
            x = frame.x23(route.trunk)
            if low is None:
                rect("Metal3", x - half, 0, x + half, frame.y(tracks[0]), net)
            if route.entry is not None:
                rect("Metal2", route.entry - half, frame.y(frame.entry_track), route.entry + half, self.height, net)

        # control lines, edge to edge
        for net, track in LINES.items():
            y = frame.y(track)
            rect("Metal2", 0, y - half, self.width, y + half, net)

        design.append(laygo2.object.Rect(xy=[[0, 0], [self.width, self.height]], layer=["prBoundary", "boundary"]))
        return design

    def obstructions(self):
        """The whole outline on each metal, since the slice leaves no routing channel through it."""
        return [(layer, (0, 0, self.width, self.height)) for layer in ("Metal1", "Metal2", "Metal3")]

    def layout(self):
        """A klayout.db Layout with the slice flat in one top cell, labelled on its ports only."""
        return flat_layout(self.design(), NAME)
