"""The row decoder: two 2-to-4 predecoders and four row-driver groups of four rows."""

from dataclasses import dataclass

import laygo2.object
import laygo2.object.database

from ..export import add_rect, flat_layout, placed
from ..primitives import DUMMY_POLY, NTAP, PTAP, stack
from ..primitives.library import load_templates
from ..primitives.mos import finger_lines
from ..primitives.route import HALF, REACH, Plan, Wire
from ..primitives.stack import draw_plan, jumper, link_gates, place_device
from ..tech import LIBRARY, cut_box, load_grids, native_designs
from ..tech.grids import (
    CMOS_HEIGHT, CMOS_TRACKS, GATE_PITCH, HALF_PITCH, RAIL_WIDTH, TRACK_RAIL, VIA1_REACH,
)
from . import sizes, wldriver

NAME = "sram_decoder"
GROUPS = 4
ADDRESS = ("A0", "A1", "A2", "A3")
PORTS = ADDRESS + ("WLEN",) + tuple(f"WL{row}" for row in range(GROUPS * wldriver.ROWS)) + ("VDD", "VDD_WL", "VSS")
BODY = {"nmos": "VSS", "pmos": "VDD"}

# predecoder: A[1:0] gives PA0 to PA3, A[3:2] gives PB0 to PB3
PREDECODERS = {"PA": ("A0", "A1"), "PB": ("A2", "A3")}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos or pmos
    size: str  # key of sizes.DECODER
    gate: str
    strips: tuple  # nets of the diffusion strips, left to right
    column: int  # first gate-pitch column


# Layout columns of one predecoder: the input inverters at columns 1 and 5, then a slot of seven
# columns per output holding the NAND2, its inverter and a free column.
INPUT_COLUMNS = 8
SLOT = 7
INPUT_INVERTERS = (1, 5)


def slot(output):
    return INPUT_COLUMNS + SLOT * output


def devices(prefix):
    """The devices of one predecoder: two input inverters, then a NAND2 and an inverter per output."""
    low, high = PREDECODERS[prefix]
    found = []
    for pin, column in zip((low, high), INPUT_INVERTERS):
        found += [Device(f"{pin}_n", "nmos", "inverter_n", pin, ("VSS", f"{pin}B"), column),
                  Device(f"{pin}_p", "pmos", "inverter_p", pin, ("VDD", f"{pin}B"), column)]
    for output in range(4):
        first = low if output & 1 else f"{low}B"
        second = high if output & 2 else f"{high}B"
        out, nand, series = f"{prefix}{output}", f"{prefix}{output}B", f"{prefix}{output}S"
        column = slot(output)
        found += [
            Device(f"{out}_na", "nmos", "nand_n", first, ("VSS", series), column),
            Device(f"{out}_nb", "nmos", "nand_n", second, (series, nand), column + 2),
            Device(f"{out}_pa", "pmos", "nand_p", first, ("VDD", nand), column),
            Device(f"{out}_pb", "pmos", "nand_p", second, (nand, "VDD"), column + 2),
            Device(f"{out}_n", "nmos", "inverter_n", nand, ("VSS", out), column + 4),
            Device(f"{out}_p", "pmos", "inverter_p", nand, ("VDD", out), column + 4),
        ]
    return tuple(found)


def group_nets(group):
    """The row driver's ports as group k of the decoder sees them."""
    rows = [f"WL{group * wldriver.ROWS + row}" for row in range(wldriver.ROWS)]
    nets = {**{f"PA{row}": f"PA{row}" for row in range(wldriver.ROWS)}, "PB": f"PB{group}", "WLEN": "WLEN",
            **{f"WL{row}": rows[row] for row in range(wldriver.ROWS)}, "VDD": "VDD", "VDD_WL": "VDD_WL", "VSS": "VSS"}
    return [nets[port] for port in wldriver.PORTS]


def netlist(size=None):
    size = size or sizes.DECODER
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for prefix in PREDECODERS:
        for device in devices(prefix):
            lines += finger_lines(device.name, device.kind, device.gate, device.strips, BODY[device.kind],
                                  size[device.size], sizes.LENGTH)
    for group in range(GROUPS):
        lines.append(f"Xgroup{group} {' '.join(group_nets(group))} {wldriver.NAME}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


# predecoder layout
# The inputs and their complements run on Metal2 lanes along the stack's free tracks. Every gate
# and every output node has a Metal3 trunk of its own column: an input's trunk one or two columns
# left of its gate, the NAND2 output's between the NAND2 and its inverter's gate, and the output's
# in the free column, from where it leaves through the top edge.
LANE = {"low": stack.BOTTOM_RAIL, "low_b": stack.DRAIN, "high": stack.PMOS_SOURCE,
        "high_b": stack.TOP_RAIL}
INPUT_TRUNKS = {"low": (0, 3), "high": (4, 7)}  # trunk of the input, trunk of its complement
# one column of margin on the left keeps the first trunk's Metal2 inside the outline
MARGIN = 1
WIDTH_COLUMNS = MARGIN + INPUT_COLUMNS + 4 * SLOT


class StackFrame:
    """One CMOS stack of the library's rows, a number of gate-pitch columns wide, on its own tracks."""

    def __init__(self, columns):
        self.width = columns * GATE_PITCH
        self.height = CMOS_HEIGHT

    def x(self, column):
        return (MARGIN + column) * GATE_PITCH

    def y(self, track):
        return CMOS_TRACKS[track]


def route_predecoder(prefix):
    """The predecoder's Metal2 lanes and stubs and its Metal3 trunks."""
    frame = StackFrame(WIDTH_COLUMNS)
    plan = Plan(frame)
    x, y = frame.x, frame.y
    low, high = PREDECODERS[prefix]
    nets = {"low": low, "low_b": f"{low}B", "high": high, "high_b": f"{high}B"}
    lanes = {net: [] for net in nets.values()}

    def strips(net):
        """(x, track) of every Via1 on the net's diffusion strips."""
        return [(x(device.column + index) + HALF_PITCH, stack.STRIP_TRACK[device.kind])
                for device in devices(prefix) for index, strip in enumerate(device.strips) if strip == net]

    def gate(net, column, track, trunk):
        """A gate of net at column, reached on track from the net's trunk a column or two to its left."""
        plan.metal2(net, track, [x(column), x(trunk)])
        plan.via1.append((x(column), track, net))

    def join(net, trunk, more=()):
        """The net's strips joined on their tracks to a trunk, which takes Via2s there and on more."""
        found = strips(net)
        for track in sorted({track for _, track in found}):
            plan.metal2(net, track, [position for position, n in found if n == track] + [x(trunk)])
        plan.via1 += [(position, track, net) for position, track in found]
        tracks = sorted({track for _, track in found} | set(more))
        plan.via2 += [(x(trunk), y(track), net) for track in tracks]
        return tracks

    # inputs and their complements
    for side, inverter in zip(("low", "high"), INPUT_INVERTERS):
        net, complement = nets[side], nets[f"{side}_b"]
        trunk, complement_trunk = INPUT_TRUNKS[side]
        gate(net, inverter + 1, stack.NMOS_BAR, trunk)
        plan.via2 += [(x(trunk), y(LANE[side]), net), (x(trunk), y(stack.NMOS_BAR), net)]
        top = max(y(LANE[side]), y(stack.NMOS_BAR)) + REACH
        plan.add(Wire("Metal3", net, (x(trunk) - HALF, 0, x(trunk) + HALF, top), pin=True))
        lanes[net].append(x(trunk))
        tracks = join(complement, complement_trunk, [LANE[f"{side}_b"]])
        plan.metal3(complement, x(complement_trunk), [y(track) for track in tracks])
        lanes[complement].append(x(complement_trunk))

    # a NAND2 and an inverter per output
    for output in range(4):
        column = slot(output)
        first = nets["low"] if output & 1 else nets["low_b"]
        second = nets["high"] if output & 2 else nets["high_b"]
        for net, trunk, track, gate_column in ((first, column, stack.NMOS_BAR, column + 1),
                                               (second, column + 2, stack.PMOS_BAR, column + 3)):
            gate(net, gate_column, track, trunk)
            lane = LANE[next(side for side, name in nets.items() if name == net)]
            plan.trunk(net, x(trunk), sorted({track, lane}))
            lanes[net].append(x(trunk))
        nand, out = f"{prefix}{output}B", f"{prefix}{output}"
        tracks = join(nand, column + 4, [stack.NMOS_BAR])
        plan.metal3(nand, x(column + 4), [y(track) for track in tracks])
        gate(nand, column + 5, stack.NMOS_BAR, column + 4)
        tracks = join(out, column + 6)
        trunk = x(column + 6)
        plan.add(Wire("Metal3", out, (trunk - HALF, y(min(tracks)) - REACH, trunk + HALF, frame.height), pin=True))

    for net, positions in lanes.items():
        side = next(side for side, name in nets.items() if name == net)
        plan.metal2(net, LANE[side], positions)
    plan.check()
    return plan


class Predecoder:
    """A 2-to-4 predecoder in one CMOS stack: inputs on Metal3 at the bottom edge, outputs at the top edge."""

    def __init__(self, prefix, size=None):
        self.prefix = prefix
        self.name = f"sram_predecoder_{prefix.lower()}"
        self.size = size or sizes.DECODER
        self.frame = StackFrame(WIDTH_COLUMNS)
        self.width, self.height = self.frame.width, self.frame.height
        self.plan = route_predecoder(prefix)
        low, high = PREDECODERS[prefix]
        self.ports = {net: [] for net in (low, high, *(f"{prefix}{output}" for output in range(4)), "VDD", "VSS")}

    def pin(self, net):
        """The Metal3 pin box of an input or output, from the routing plan."""
        boxes = [wire.box for wire in self.plan.wires if wire.pin and wire.net == net]
        if len(boxes) != 1:
            raise ValueError(f"{self.name} has {len(boxes)} pins of {net}")
        return boxes[0]

    def design(self):
        frame = self.frame
        templates = load_templates()
        grids = load_grids(templates)
        placement = grids["placement_basic"]
        design = laygo2.object.database.Design(name=self.name, libname=LIBRARY)
        self.ports = {net: [] for net in self.ports}

        def rect(layer, left, bottom, right, top, net=None):
            add_rect(design, self.ports, layer, (left, bottom, right, top), net)

        # tap rows and rails
        design.place(PTAP.generate(name="tap_vss", params={"columns": WIDTH_COLUMNS}), placement, [0, 0])
        design.place(NTAP.generate(name="tap_vdd", params={"columns": WIDTH_COLUMNS}), placement, [0, stack.TOP_ROW])
        half = RAIL_WIDTH // 2
        rect("Metal1", 0, TRACK_RAIL - half, self.width, TRACK_RAIL + half, "VSS")
        rect("Metal1", 0, stack.TOP_RAIL_Y - half, self.width, stack.TOP_RAIL_Y + half, "VDD")

        # devices, dummy poly over the gaps of the PMOS row, gate links and jumpers
        taken = set()
        for device in devices(self.prefix):
            column = MARGIN + device.column
            width = round(self.size[device.size] * 1000)
            place_device(design, grids, device.name, device.kind, column, device.strips, width, (BODY[device.kind],))
            if device.kind == "pmos":
                taken.update(range(column, column + len(device.strips)))
                link_gates(design, grids, column + 1)
            elif device.strips[-1].endswith("S"):
                rect("Metal1", *jumper(frame.x(device.column + 1) + HALF_PITCH, width))
        for column in sorted(set(range(WIDTH_COLUMNS)) - taken):
            design.place(DUMMY_POLY.generate(name=f"dummy_{column}", params={"columns": 1, "nwell": True},
                                             transform="MX"), placement, [column, stack.TOP_ROW])

        # signal wires and vias
        draw_plan(design, grids, self.plan, rect)

        design.append(laygo2.object.Rect(xy=[[0, 0], [self.width, self.height]], layer=["prBoundary", "boundary"]))
        return design


# decoder floorplan
# A channel on the left edge holds the VSS and VDD collectors (Metal2) and the Metal3 trunks of
# WLEN and PB0 to PB3. Right of it the row-driver groups stack from the given bottom up, and the
# predecoders sit under them, PB at the bottom edge and PA one column further right, so that A0 and
# A1 climb to it on free columns of PB. Each predecoder's outputs turn on Metal2 tracks of the
# band above it: PA's to the drivers' PA lines, PB's to the channel.
COLLECTORS = {"VSS": 300, "VDD": 1000}
COLLECTOR_WIDTH = 400
CHANNEL_TRUNKS = ("WLEN", "PB0", "PB1", "PB2", "PB3")
CHANNEL_FIRST = 1650
CHANNEL = CHANNEL_FIRST + len(CHANNEL_TRUNKS) * GATE_PITCH
BAND_OFFSET = 200  # first band track above a predecoder's top edge
BAND_PITCH = GATE_PITCH - 100  # M2.a + M2.b, rounded up to the 10 nm grid
PA_SHIFT = GATE_PITCH


class Outline:
    """A decoder-level frame for the planner: y(track) takes heights in nm."""

    def __init__(self, width, height):
        self.width, self.height = width, height

    def y(self, height):
        return height


class Decoder:
    """The decoder as drawn, its driver stack starting at bottom (the height of word line 0's row)."""

    def __init__(self, bitcell, bottom, size=None, driver_size=None):
        self.size = size or sizes.DECODER
        self.driver = wldriver.WordLineDriver(bitcell, driver_size)
        self.predecoders = {prefix: Predecoder(prefix, self.size) for prefix in PREDECODERS}
        self.bottom = bottom
        self.width = CHANNEL + self.driver.width
        self.height = bottom + GROUPS * self.driver.height
        self.origins = {"PB": (CHANNEL, 0)}
        top = bottom - CMOS_HEIGHT - BAND_OFFSET - len(CHANNEL_TRUNKS) * BAND_PITCH - 2 * GATE_PITCH
        self.origins["PA"] = (CHANNEL + PA_SHIFT, top // 10 * 10)
        if self.origins["PA"][1] < CMOS_HEIGHT + BAND_OFFSET + 4 * BAND_PITCH + 2 * GATE_PITCH:
            raise ValueError(f"a driver stack at {bottom} nm leaves no room for the two predecoders under it")
        self.plan = self.route()
        self.ports = {port: [] for port in PORTS}

    def band(self, prefix, track):
        return self.origins[prefix][1] + CMOS_HEIGHT + BAND_OFFSET + track * BAND_PITCH

    def channel(self, net):
        return CHANNEL_FIRST + CHANNEL_TRUNKS.index(net) * GATE_PITCH

    def driver_x(self, column):
        return CHANNEL + column * GATE_PITCH

    def route(self):
        plan = Plan(Outline(self.width, self.height))
        frame = self.driver.frame

        def jog(net, x_from, x_to, height):
            plan.metal2(net, height, [x_from, x_to])
            plan.via2 += [(x_from, height, net), (x_to, height, net)]

        # A0 and A1 climb to PA over free columns of PB
        pa_x, pa_y = self.origins["PA"]
        for net in PREDECODERS["PA"]:
            left, _, right, _ = self.predecoders["PA"].pin(net)
            plan.add(Wire("Metal3", net, (pa_x + left, 0, pa_x + right, pa_y), pin=True))

        # PA outputs to the drivers' PA lines, WLEN to the drivers' WLEN line
        for output in range(4):
            net = f"PA{output}"
            left, _, right, _ = self.predecoders["PA"].pin(net)
            start = pa_x + (left + right) // 2
            target = self.driver_x(frame.nand_origin[output] + wldriver.NAND_TRUNKS["PA"])
            height = self.band("PA", output)
            plan.metal3(net, start, [pa_y + CMOS_HEIGHT - REACH, height])
            jog(net, start, target, height)
            plan.add(Wire("Metal3", net, (target - HALF, height - REACH, target + HALF, self.bottom)))
        height = self.band("PA", 4)
        trunk, target = self.channel("WLEN"), self.driver_x(wldriver.WLEN_COLUMN)
        plan.add(Wire("Metal3", "WLEN", (trunk - HALF, 0, trunk + HALF, height + REACH), pin=True))
        jog("WLEN", trunk, target, height)
        plan.add(Wire("Metal3", "WLEN", (target - HALF, height - REACH, target + HALF, self.bottom)))

        # PB outputs to the channel, and up it to each group's PB line
        pb_x, pb_y = self.origins["PB"]
        for group in range(GROUPS):
            net = f"PB{group}"
            left, _, right, _ = self.predecoders["PB"].pin(net)
            start, trunk = pb_x + (left + right) // 2, self.channel(net)
            height = self.band("PB", group)
            plan.metal3(net, start, [pb_y + CMOS_HEIGHT - REACH, height])
            jog(net, trunk, start, height)
            line = self.bottom + group * self.driver.height + frame.band
            plan.metal3(net, trunk, [height, line])
            plan.metal2(net, line, [trunk, CHANNEL + REACH])
            plan.via2.append((trunk, line, net))

        plan.check()
        return plan

    def rails(self):
        """(net, y, x) of every Metal1 rail that the channel takes: the predecoders' and the drivers', x its left end."""
        found = []
        origins = list(self.origins.values())
        origins += [(CHANNEL, self.bottom + group * self.driver.height) for group in range(GROUPS)]
        for x, base in origins:
            found += [("VSS", base + TRACK_RAIL, x), ("VDD", base + stack.TOP_RAIL_Y, x)]
        return found

    def netlist(self):
        return netlist(self.size)

    def design(self):
        design = laygo2.object.database.Design(name=NAME, libname=LIBRARY)
        self.ports = {port: [] for port in PORTS}
        self.references = {}

        def rect(layer, left, bottom, right, top, net=None):
            add_rect(design, self.ports, layer, (left, bottom, right, top), net)

        # blocks
        driver = self.driver.design()
        self.references[driver.name] = driver
        for group in range(GROUPS):
            design.append(placed(driver, self.driver.width, self.driver.height, f"group{group}", CHANNEL,
                                   self.bottom + group * self.driver.height))
        for prefix, predecoder in self.predecoders.items():
            drawn = predecoder.design()
            self.references[drawn.name] = drawn
            design.append(placed(drawn, predecoder.width, predecoder.height, prefix.lower(), *self.origins[prefix]))

        # supplies: collectors in the channel, the rails carried to them
        half = RAIL_WIDTH // 2
        for net, centre in COLLECTORS.items():
            rect("Metal2", centre - COLLECTOR_WIDTH // 2, 0, centre + COLLECTOR_WIDTH // 2, self.height, net)
        for net, height, end in self.rails():
            centre = COLLECTORS[net]
            rect("Metal1", centre - VIA1_REACH, height - half, end, height + half)
            rect("Via1", *cut_box("Via1", centre, height))

        # signal wires
        for wire in self.plan.wires:
            rect(wire.layer, *wire.box, wire.net if wire.pin else None)
        for x, y, _ in self.plan.via2:
            rect("Via2", *cut_box("Via2", x, y))

        # pins on the blocks: PB's inputs, the word-line exits and VDD_WL
        pb_x, pb_y = self.origins["PB"]
        for net in PREDECODERS["PB"]:
            left, bottom, right, top = self.predecoders["PB"].pin(net)
            rect("Metal3", pb_x + left, pb_y + bottom, pb_x + right, pb_y + top, net)
        for group in range(GROUPS):
            base = self.bottom + group * self.driver.height
            for row in range(wldriver.ROWS):
                (layer, (left, bottom, right, top)), = self.driver.ports[f"WL{row}"]
                rect(layer, CHANNEL + left, base + bottom, CHANNEL + right, base + top,
                     f"WL{group * wldriver.ROWS + row}")
        left, _, right, _ = dict(self.driver.ports["VDD_WL"])["Metal3"]
        base = self.bottom + (GROUPS - 1) * self.driver.height
        rect("Metal3", CHANNEL + left, base, CHANNEL + right, self.height, "VDD_WL")

        design.append(laygo2.object.Rect(xy=[[0, 0], [self.width, self.height]], layer=["prBoundary", "boundary"]))
        return design

    def layout(self):
        design = self.design()
        return flat_layout(design, NAME, {**native_designs(), **self.references})
