"""The array core sram_array16x16: the tiling of bitcells, straps, edge dummies and well straps, as layout and schematic."""

from ..export import flat_layout
from ..primitives import WELL_STRAP, Tiling, tile
from . import bitcell, strap, templates

NAME = "sram_array16x16"
ROWS = 16
COLUMNS = 16
PERIOD = 8
# dummy rows keep the live bit lines and dummy columns the live word lines; only their own lines are tied
TIES = {"BL": "VDD", "BLB": "VDD", "WL": "VSS"}

# schematic of each drawn cell: subcircuit and port order, or None for a part without devices
SUBCIRCUITS = {bitcell.NAME: (bitcell.NAME, bitcell.PORTS), strap.NAME: (strap.NAME, strap.PORTS),
               strap.TIED_NAME: (strap.NAME, strap.PORTS), WELL_STRAP.name: None}


def reach(generator, drawing):
    """How far the cell's pSD reaches past its VDD edge, the deepest of its layers that a well strap's ntap must clear."""
    return max([edges[3] - generator.height for layer, _, edges in drawing.boxes if layer == "pSD"] + [0])


def well_strap_params(generator, drawing, depth, lines, tied=()):
    """The well strap under one column, below the column's cell, for a row whose parts reach depth past the edge."""
    wells = [[edges[0], edges[2]] for layer, purpose, edges in drawing.boxes if (layer, purpose) == ("NWell", "drawing")]
    return {"width": generator.width, "reach": depth, "wells": wells, "lines": lines, "tied": list(tied)}


def bit_lines(generator):
    """Metal2 pins of the cell that run from its bottom edge to its top edge, as [left, right, net]."""
    return [[left, right, net] for net, shapes in generator.ports.items() for layer, (left, bottom, right, top) in shapes
            if layer == "Metal2" and bottom <= 0 and top >= generator.height]


def tiling(size=None, rows=ROWS, columns=COLUMNS, period=PERIOD):
    """The array core's tiling and the fixed cells that its parts refer to."""
    drawn = templates.drawn(size)
    cells = {name: templates.fixed_cell(drawing, generator.ports) for name, (generator, drawing) in drawn.items()}
    cell, cell_drawing = drawn[bitcell.NAME]
    band, band_drawing = drawn[strap.NAME]

    lines = bit_lines(cell)
    depth = max(reach(cell, cell_drawing), reach(band, band_drawing))
    pieces = {
        "cell": (WELL_STRAP, well_strap_params(cell, cell_drawing, depth, lines)),
        "dummy": (WELL_STRAP, well_strap_params(cell, cell_drawing, depth, lines, [net for _, _, net in lines])),
        "strap": (WELL_STRAP, well_strap_params(band, band_drawing, depth, bit_lines(band), ["VDD"])),
    }
    layout = Tiling(cells[bitcell.NAME].template, rows, columns, cells[strap.NAME].template, period,
                    dummy_strap=cells[strap.TIED_NAME].template, strap_rows=pieces,
                    column_nets=("BL", "BLB"), row_nets=("WL",), shared_nets=("VDD", "VSS"), ties=TIES)
    return layout, cells


def ports(rows=ROWS, columns=COLUMNS):
    return ([f"BL{column}" for column in range(columns)] + [f"BLB{column}" for column in range(columns)]
            + [f"WL{row}" for row in range(rows)] + ["VDD", "VSS"])


def netlist(layout, name=NAME):
    """The core's subcircuit, an instance per drawn cell that has devices, dummies included."""
    lines = [f".subckt {name} {' '.join(ports(layout.rows, layout.columns))}"]
    for slot in layout.slots():
        cellname = slot.part.template.name
        if cellname not in SUBCIRCUITS:
            raise KeyError(f"{slot.name}: no schematic for the drawn cell {cellname!r}")
        if SUBCIRCUITS[cellname] is None:
            continue
        subcircuit, order = SUBCIRCUITS[cellname]
        nets = layout.nets(slot, order)
        lines.append(f"X{slot.name} {' '.join(nets[port] for port in order)} {subcircuit}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


class Array:
    def __init__(self, size=None):
        self.tiling, self.cells = tiling(size)
        grid = self.tiling.grid()
        self.width, self.height = int(grid.vgrid.range[1]), int(grid.hgrid.range[1])

    def design(self):
        return tile(self.tiling, NAME)

    def netlist(self):
        return netlist(self.tiling)

    def layout(self):
        return flat_layout(self.design(), NAME, templates.references(self.cells))
