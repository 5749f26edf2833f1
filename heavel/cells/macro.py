"""The 16x16 SRAM macro: array core, column slices, row decoder, guard rings and pins."""

from dataclasses import dataclass

import laygo2.object
import laygo2.object.database

from ..export import add_rect, flat_layout, placed
from ..primitives import NTAP_RING, PTAP_RING, ntap_around
from ..primitives.ring import RING_GAP
from ..primitives.route import HALF, REACH
from ..tech import LIBRARY, cut_box, native_designs
from ..tech.grids import GATE_PITCH, RAIL_WIDTH, VIA1_REACH
from ..views import lef
from . import array, bitcell, column, decoder, strap, templates

NAME = "sram16x16"
ROWS, COLUMNS = array.ROWS, array.COLUMNS
PORTS = (tuple(f"A{bit}" for bit in range(4)) + tuple(f"D{bit}" for bit in range(COLUMNS)) + ("WE", "PRE_B", "WLEN")
         + tuple(f"Q{bit}" for bit in range(COLUMNS)) + ("VDD", "VDD_WL", "VSS"))
DIRECTIONS = {**{port: "INPUT" for port in PORTS if port[0] in "AD" or port in ("WE", "PRE_B", "WLEN")},
              **{f"Q{bit}": "OUTPUT" for bit in range(COLUMNS)}}
# LEF shapes of the supply pins: VDD and VSS are the guard rings, VDD_WL a plain pin on the top edge
SHAPES = {"VDD": "RING", "VSS": "RING", "VDD_WL": None}


@dataclass(frozen=True)
class Block:
    name: str  # instance name
    cell: str
    ports: tuple  # the cell's ports in its subcircuit's order
    nets: dict  # port: net of the macro


def blocks():
    """Every block of the macro with the macro's net on each of its ports."""
    found = [Block("core", array.NAME, tuple(array.ports()), {port: port for port in array.ports()})]
    for bit in range(COLUMNS):
        nets = {"BL": f"BL{bit}", "BLB": f"BLB{bit}", "D": f"D{bit}", "Q": f"Q{bit}"}
        found.append(Block(f"column{bit}", column.NAME, column.PORTS, {port: nets.get(port, port) for port in column.PORTS}))
    found.append(Block("decoder", decoder.NAME, decoder.PORTS, {port: port for port in decoder.PORTS}))
    return found


def netlist():
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for block in blocks():
        lines.append(f"X{block.name} {' '.join(block.nets[port] for port in block.ports)} {block.cell}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


# floorplan
# The decoder sits left of the array core with its driver stack on the core's rows, the column
# slices under the core (mirrored on odd columns, as the core's columns are), and a ptap ring and
# an ntap ring around all of it.
CLEARANCE = 1000  # from the blocks to the ptap ring
PIN_LENGTH = 780  # the ntap ring's width; bottom and top pins run over it
EXITS = {"WLEN": 1, "WE": 2, "PRE_B": 3}  # gate pitches left of slice 0 where the control lines turn down
JOIN_DEPTH = 400  # WLEN's Metal2 join from the decoder to the slices, under the blocks


class Floorplan:
    """Where every block goes, in nm from the outer corner of the ntap ring."""

    def __init__(self, size=None):
        self.bitcell = bitcell.Bitcell(size)
        self.core = array.Array(size)
        self.column = column.Column(self.bitcell)
        self.strap = templates.drawn(size)[strap.NAME][0]
        self.core_design = self.core.design()
        word_line = self.core_design.pins["WL0"].xy
        row_zero = (int(word_line[0][1]) + int(word_line[1][1])) // 2 - self.bitcell.wl_centre
        self.decoder = decoder.Decoder(self.bitcell, self.column.height + row_zero)

        # rings around the blocks
        self.blocks = (self.decoder.width + self.core.width, self.column.height + self.core.height)
        self.ptap = PTAP_RING.checked({"width": self.blocks[0] + 2 * CLEARANCE, "height": self.blocks[1] + 2 * CLEARANCE})
        self.ntap = ntap_around(self.ptap, RING_GAP)
        self.ptap_origin = NTAP_RING.ring_width + RING_GAP
        inner = self.ptap_origin + PTAP_RING.ring_width + CLEARANCE
        self.width = self.ntap["width"] + 2 * NTAP_RING.ring_width
        self.height = self.ntap["height"] + 2 * NTAP_RING.ring_width

        self.decoder_origin = (inner, inner)
        self.core_origin = (inner + self.decoder.width, inner + self.column.height)
        self.slices = [(self.core_origin[0] + self.slice_x(bit), inner) for bit in range(COLUMNS)]

    def place(self, name):
        """Lower-left corner and transform of a block of the macro, by its instance name."""
        if name == "core":
            return self.core_origin, "R0"
        if name == "decoder":
            return self.decoder_origin, "R0"
        if name.startswith("column") and name[6:].isdigit() and int(name[6:]) < COLUMNS:
            bit = int(name[6:])
            return self.slices[bit], "MY" if bit % 2 else "R0"
        raise KeyError(f"the floorplan has no place for a block named {name!r}")

    def size(self, cell):
        sizes = {array.NAME: self.core, column.NAME: self.column, decoder.NAME: self.decoder}
        return sizes[cell].width, sizes[cell].height

    def slice_x(self, bit):
        """Left edge of a column slice in the core's x: under its bitcell column, past the straps."""
        return self.strap.width + self.bitcell.width * (bit + 1) + (bit // array.PERIOD) * self.strap.width

    def strap_lines(self):
        """(strap, left, right, net) of the core's VDD and VSS Metal2 lines in the macro's x, the strap
        being the core's left, middle or right strap column."""
        lines = [(box[0], box[2], net) for net in ("VSS", "VDD") for layer, box in self.strap.ports[net] if layer == "Metal2"]
        starts = {"left": 0, "middle": self.slice_x(array.PERIOD) - self.strap.width,
                  "right": self.core.width - self.strap.width}
        return [(strap, self.core_origin[0] + start + left, self.core_origin[0] + start + right, net)
                for strap, start in starts.items() for left, right, net in lines]

    def ring_bars(self, kind):
        """Metal1 bars of a ring as {side: box} in the macro."""
        ring = PTAP_RING if kind == "ptap" else NTAP_RING
        origin = self.ptap_origin if kind == "ptap" else 0
        params = self.ptap if kind == "ptap" else self.ntap
        outline = (params["width"] + 2 * ring.ring_width, params["height"] + 2 * ring.ring_width)
        reach, inner = ring.reach, ring.ring_width - ring.reach
        width, height = outline
        return {side: (origin + left, origin + bottom, origin + right, origin + top) for side, (left, bottom, right, top) in {
            "bottom": (reach, reach, width - reach, inner),
            "top": (reach, height - inner, width - reach, height - reach),
            "left": (reach, inner, inner, height - inner),
            "right": (width - inner, inner, width - reach, height - inner),
        }.items()}

    def rails(self):
        """(net, y) of the column slices' Metal1 rails in the macro."""
        base = self.slices[0][1]
        return [(net, base + column.rail_y(row)) for _, row, net in column.tap_rows()]

    def control_line(self, net):
        return self.slices[0][1] + self.column.frame.y(column.LINES[net])


class Macro:
    """The macro as drawn: blocks, supply straps, rings and pins."""

    def __init__(self, size=None):
        self.floorplan = Floorplan(size)
        self.width, self.height = self.floorplan.width, self.floorplan.height
        self.ports = {port: [] for port in PORTS}

    def netlist(self):
        return netlist()

    def design(self):
        plan = self.floorplan
        design = laygo2.object.database.Design(name=NAME, libname=LIBRARY)
        self.ports = {port: [] for port in PORTS}
        references = {**native_designs(), **templates.references(plan.core.cells)}

        def rect(layer, left, bottom, right, top, net=None):
            add_rect(design, self.ports, layer, (left, bottom, right, top), net)

        def via1(x, y):
            rect("Via1", *cut_box("Via1", x, y))

        def via2(x, y):
            rect("Via2", *cut_box("Via2", x, y))

        def bottom_pin(net, left, right, top):
            """A Metal3 line from top down to the bottom edge, its last PIN_LENGTH the pin."""
            rect("Metal3", left, PIN_LENGTH, right, top)
            rect("Metal3", left, 0, right, PIN_LENGTH, net)

        # blocks, one instance for each entry of the block list that the schematic is written from
        drawn = {array.NAME: plan.core_design, column.NAME: plan.column.design(), decoder.NAME: plan.decoder.design()}
        references.update(plan.decoder.references)
        for block in blocks():
            (x, y), transform = plan.place(block.name)
            width, height = plan.size(block.cell)
            references[block.cell] = drawn[block.cell]
            design.append(placed(drawn[block.cell], width, height, block.name, x, y, transform))

        # rings
        for template, params, origin in ((PTAP_RING, plan.ptap, plan.ptap_origin), (NTAP_RING, plan.ntap, 0)):
            ring = template.generate(name=template.name, params=params)
            ring.xy = [origin, origin]
            design.append(ring)
        for kind, net in (("ptap", "VSS"), ("ntap", "VDD")):
            for box in plan.ring_bars(kind).values():
                rect("Metal1", *box, net)
        bars = {kind: plan.ring_bars(kind) for kind in ("ptap", "ntap")}

        def to_ring(net, left, right, start, side):
            """A Metal2 line from start to the middle of its ring's bar on side, with a Via1 there."""
            kind = "ptap" if net == "VSS" else "ntap"
            _, bottom, _, top = bars[kind][side]
            centre = (bottom + top) // 2
            low, high = sorted((start, centre))
            rect("Metal2", left, low - (REACH if side == "bottom" else 0), right, high + (REACH if side == "top" else 0))
            via1((left + right) // 2, centre)

        # supplies: the core's strap lines
        column_top = plan.core_origin[1]
        core_top = plan.core_origin[1] + plan.core.height
        rails = plan.rails()
        lines = plan.strap_lines()
        for strap, left, right, net in lines:
            to_ring(net, left, right, core_top, "top")
            taken = [y for rail, y in rails if rail == net]
            if strap == "left":
                # down through the slice row, stopping above WLEN's join
                rect("Metal2", left, min(taken) - REACH, right, column_top)
            elif strap == "middle":
                # down to the top rails only, above the control lines
                taken = [max(taken)]
                rect("Metal2", left, taken[0] - REACH, right, column_top)
            else:
                to_ring(net, left, right, column_top, "bottom")
            for y in taken:
                via1((left + right) // 2, y)

        # the slices' rails and control lines across the fillers and the middle gap
        slice_left = plan.slices[0][0]
        slice_right = plan.slices[-1][0] + plan.column.width
        gap = (plan.slices[array.PERIOD - 1][0] + plan.column.width, plan.slices[array.PERIOD][0])
        half = RAIL_WIDTH // 2
        for net, y in rails:
            ends = [(left + right) // 2 for _, left, right, line in lines if line == net]
            rect("Metal1", ends[0] - VIA1_REACH, y - half, slice_left, y + half)
            rect("Metal1", slice_right, y - half, ends[-1] + VIA1_REACH, y + half)
            rect("Metal1", gap[0], y - half, gap[1], y + half)
        for net, steps in EXITS.items():
            y = plan.control_line(net)
            rect("Metal2", gap[0], y - HALF, gap[1], y + HALF)
            x = slice_left - steps * GATE_PITCH
            rect("Metal2", x - REACH, y - HALF, slice_left, y + HALF)
            via2(x, y)
            bottom_pin(net, x - HALF, x + HALF, y + REACH)

        # decoder: collectors to the rings, WLEN joined to the slices' under the blocks
        dx, dy = plan.decoder_origin
        for net, centre in decoder.COLLECTORS.items():
            left, right = dx + centre - decoder.COLLECTOR_WIDTH // 2, dx + centre + decoder.COLLECTOR_WIDTH // 2
            to_ring(net, left, right, dy, "bottom")
            to_ring(net, left, right, dy + plan.decoder.height, "top")
        join = dy - JOIN_DEPTH
        wlen = slice_left - EXITS["WLEN"] * GATE_PITCH
        trunk = dx + plan.decoder.channel("WLEN")
        rect("Metal2", trunk - REACH, join - HALF, wlen + REACH, join + HALF)
        via2(trunk, join)
        via2(wlen, join)
        for net in ("WLEN",) + decoder.ADDRESS:
            for layer, (left, bottom, right, top) in plan.decoder.ports[net]:
                if layer == "Metal3" and bottom == 0:
                    # the decoder's WLEN only reaches down to the join with the slices' WLEN pin
                    if net == "WLEN":
                        rect("Metal3", dx + left, join - REACH, dx + right, dy)
                    else:
                        bottom_pin(net, dx + left, dx + right, dy)
        (_, (left, _, right, top)), = [shape for shape in plan.decoder.ports["VDD_WL"] if shape[0] == "Metal3"]
        rect("Metal3", dx + left, dy + top, dx + right, self.height - PIN_LENGTH)
        rect("Metal3", dx + left, self.height - PIN_LENGTH, dx + right, self.height, "VDD_WL")

        # data pins from the slices' bottom edges
        for bit, (x, y) in enumerate(plan.slices):
            for net in ("D", "Q"):
                for layer, (left, bottom, right, top) in plan.column.ports[net]:
                    if layer != "Metal3" or bottom != 0:
                        continue
                    if bit % 2:
                        left, right = plan.column.width - right, plan.column.width - left
                    bottom_pin(f"{net}{bit}", x + left, x + right, y)

        design.append(laygo2.object.Rect(xy=[[0, 0], [self.width, self.height]], layer=["prBoundary", "boundary"]))
        self.references = references
        return design

    def obstructions(self):
        """Metal1 inside the ptap ring, Metal2 everywhere, Metal3 between the pin rows."""
        ptap = self.floorplan.ring_bars("ptap")
        inner = (ptap["left"][2], ptap["bottom"][3], ptap["right"][0], ptap["top"][1])
        return [("Metal1", inner), ("Metal2", (0, 0, self.width, self.height)),
                ("Metal3", (0, PIN_LENGTH, self.width, self.height - PIN_LENGTH))]

    def layout(self):
        design = self.design()
        return flat_layout(design, NAME, self.references)

    def lef(self):
        """The macro's LEF MACRO, with the ports of the last design()."""
        return lef.macro(NAME, self.width, self.height, self.ports, self.obstructions(), directions=DIRECTIONS,
                         supply_shapes=SHAPES)
