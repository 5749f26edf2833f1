"""The bitcell and its strap as laygo2 templates, placed on grids of their own pitch."""

from dataclasses import dataclass

import klayout.db as db
import laygo2.object
import laygo2.object.database
import numpy as np

from ..primitives.tiler import SLOT_CORNER, place, slot_grid  # noqa: F401
from ..tech import LIBRARY, native_designs
from ..tech.layers import METALS
from . import bitcell, strap

NAMES = (bitcell.NAME, strap.NAME, strap.TIED_NAME)

@dataclass(frozen=True)
class FixedCell:
    """A cell drawn on the manufacturing grid: its template, and its layout for the GDS writer."""

    name: str
    width: int
    height: int
    template: laygo2.object.NativeInstanceTemplate
    design: laygo2.object.database.Design


def drawn(size=None):
    """The bitcell and strap generators by cell name, each with the Drawing its layout() returned."""
    bit = bitcell.Bitcell(size)
    generators = {bitcell.NAME: bit, strap.NAME: strap.Strap(bit), strap.TIED_NAME: strap.Strap(bit, tied=True)}
    return {name: (generator, generator.layout()) for name, generator in generators.items()}


def fixed_cells(size=None):
    return {name: fixed_cell(drawing, generator.ports) for name, (generator, drawing) in drawn(size).items()}


def fixed_cell(drawing, ports):
    """Wrap a Drawing and its ports ({net: [(layer, edges)]}) as a template with its layout."""
    left, bottom, right, top = outline(drawing)
    if (left, bottom) != (0, 0):
        # laygo2 keeps only the size of a template's bbox and puts its origin on the grid point
        raise ValueError(f"{drawing.name}: the outline starts at ({left}, {bottom}), not at the origin")
    template = laygo2.object.NativeInstanceTemplate(
        libname=LIBRARY, cellname=drawing.name, bbox=np.array([[0, 0], [right, top]]), pins=pins(ports))
    return FixedCell(drawing.name, right, top, template, drawing_design(drawing))


def outline(drawing):
    boxes = [edges for layer, purpose, edges in drawing.boxes if (layer, purpose) == ("prBoundary", "boundary")]
    if len(boxes) != 1:
        raise ValueError(f"{drawing.name} has {len(boxes)} prBoundary boxes; a fixed cell needs exactly one")
    return boxes[0]


def pins(ports):
    """laygo2 pins of the port shapes, keyed by net for the top metal shape and net_1, net_2 for the rest."""
    result = {}
    for net, shapes in ports.items():
        if not shapes:
            raise ValueError(f"port {net} has no shape")
        ordered = sorted(shapes, key=lambda shape: (-METALS.index(shape[0]), shape[1][0], shape[1][1]))
        for index, (layer, (left, bottom, right, top)) in enumerate(ordered):
            key = f"{net}_{index}" if index else net
            result[key] = laygo2.object.Pin(xy=np.array([[left, bottom], [right, top]]), layer=[layer, "pin"],
                                            name=key, netname=net)
    return result


def drawing_design(drawing):
    """The Drawing as a laygo2 Design of Rects and Texts, so write_laygo2 writes it shape for shape."""
    result = laygo2.object.database.Design(name=drawing.name, libname=LIBRARY)
    boxes = list(drawing.boxes)
    for layer, purpose, points in drawing.polygons:
        boxes += [(layer, purpose, edges) for edges in _rectangles(points, f"{drawing.name} {layer} polygon")]
    for index, (layer, purpose, (left, bottom, right, top)) in enumerate(boxes):
        result.append(laygo2.object.Rect(xy=np.array([[left, bottom], [right, top]]), layer=[layer, purpose],
                                         name=f"shape{index}"))
    for index, (layer, net, x, y) in enumerate(drawing.labels):
        result.append(laygo2.object.Text(xy=np.array([x, y]), layer=[layer, "label"], text=net, name=f"label{index}"))
    return result


def _rectangles(points, what):
    # laygo2 has no polygon, so a Manhattan polygon goes in as the rectangles that tile it
    polygon = db.Polygon([db.Point(x, y) for x, y in points])
    pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    if not all(piece.is_box() for piece in pieces):
        raise ValueError(f"{what} is not Manhattan")
    return [(box.left, box.bottom, box.right, box.top) for box in (piece.bbox() for piece in pieces)]


def template_library(cells):
    library = laygo2.object.database.TemplateLibrary(name=LIBRARY)
    for cell in cells.values():
        library.append(cell.template)
    return library


def references(cells):
    """Layouts of native instances for write_laygo2: the routing vias and these cells."""
    return {**native_designs(), **{name: cell.design for name, cell in cells.items()}}


def cell(cells, name):
    if name not in cells:
        raise KeyError(f"no fixed cell {name!r}; there are {', '.join(cells)}")
    return cells[name]


def placement_grid(widths, height, name="placement_fixed"):
    """A placement grid of columns widths wide, left to right, repeating, and rows height tall."""
    return slot_grid(widths, [height], name)


def grid(cells, name):
    """The cell's own grid: x pitch its width, y pitch its height."""
    fixed = cell(cells, name)
    return placement_grid([fixed.width], fixed.height, f"placement_{name}")


def tile_grid(cells, names):
    """A grid whose columns hold the named cells in turn, as a row of bitcells and straps does."""
    row = [cell(cells, name) for name in names]
    heights = {fixed.height for fixed in row}
    if len(heights) != 1:
        raise ValueError(f"cells {', '.join(names)} differ in height ({sorted(heights)} nm) and can't share a row")
    return placement_grid([fixed.width for fixed in row], heights.pop(), "placement_tile")
