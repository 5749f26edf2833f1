"""NW.b1 between the VDD_WL and VDD n-wells of a whole layout: python -m heavel.checks.wells GDS [CELL]"""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from ..tech import RULES, gds_layer

SUPPLIES = ("VDD", "VDD_WL")

# bottom to top, each layer connecting to the next
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = tuple(name for name in STACK if "Metal" in name)

GDS_HEADER = b"\x00\x06\x00\x02"


class WellError(ValueError):
    pass


def read(path):
    """The layout of a GDS file, raising WellError for a missing or unreadable one."""
    path = Path(path)
    if not path.is_file():
        raise WellError(f"no GDS at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise WellError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path} can't be read: {error}") from None
    return layout


def top_cell(layout, cell=None):
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WellError(f"the layout has no cell to check: name one of its {len(tops)} top cells")
        return tops[0]
    if not layout.has_cell(cell):
        raise WellError(f"the layout has no cell {cell}")
    return layout.cell(cell)


class Conductors:
    """The merged shapes of every conducting layer under one cell, flattened."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

        def region(name):
            index = layout.find_layer(*gds_layer(name))
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        self.wells = region("NWell")
        activ, poly = region("Activ"), region("GatPoly")
        self.ties = ((activ & self.wells) - region("pSD")).merged()
        # Source and drain are split by the gate, so a transistor does not join its own terminals.
        self.layers = {"diffusion": (activ - poly).merged(), "GatPoly": poly}
        self.layers.update((name, region(name)) for name in STACK)
        self.links = [("diffusion", "Cont"), ("GatPoly", "Cont")] + list(zip(STACK, STACK[1:]))

    def labels(self, metal, net):
        """Texts of net on metal in the top cell only, since the cells' own labels are not the macro's."""
        index = self.layout.find_layer(*gds_layer(metal, "label"))
        if index is None:
            return db.Texts()
        shapes = self.top.begin_shapes_rec(index)
        shapes.max_depth = 0
        return db.Texts(shapes).with_text(net, False)

    def net(self, name):
        """Every shape connected to a metal shape under a label name, by layer."""
        reached = {layer: db.Region() for layer in self.layers}
        new = {layer: db.Region() for layer in self.layers}
        for metal in METALS:
            new[metal] = self.layers[metal].interacting(self.labels(metal, name))
        while any(not region.is_empty() for region in new.values()):
            for layer, region in new.items():
                reached[layer] += region
            grown = {layer: db.Region() for layer in self.layers}
            for lower, upper in self.links:
                for one, other in ((lower, upper), (upper, lower)):
                    if not new[one].is_empty():
                        grown[other] += self.layers[other].interacting(new[one])
            new = {layer: region.merged().not_interacting(reached[layer]) for layer, region in grown.items()}
        return reached


def supply_wells(layout, cell=None):
    """Merged n-well polygons by the supply whose ntap they hold, {VDD: [...], VDD_WL: [...]}.

    A tie is N+ active (outside pSD) in a well, connected through the kit's contacts, vias and
    metals to a label of the supply in the top cell. A well with no tie, or ties to both, is an error.
    """
    shapes = Conductors(layout, top_cell(layout, cell))
    found = {}
    tied = {}
    for supply in SUPPLIES:
        net = shapes.net(supply)
        tied[supply] = shapes.wells.interacting(shapes.ties.overlapping(net["diffusion"]))
        found[supply] = list(tied[supply].each())
        if not found[supply]:
            labelled = any(not shapes.labels(metal, supply).is_empty() for metal in METALS)
            why = "its ties reach no label of it" if labelled else f"the top cell has no {supply} label"
            raise WellError(f"no n-well is tied to {supply} ({why})")
    for polygon in shapes.wells.each():
        owners = [supply for supply in SUPPLIES if not tied[supply].interacting(db.Region(polygon)).is_empty()]
        if len(owners) != 1:
            raise WellError(f"the n-well at {polygon.bbox()} is tied to {' and '.join(owners) or 'no supply'}")
    return found


def _nearest_on_edge(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (bx - ax) ** 2 + (by - ay) ** 2
    t = 0 if length == 0 else max(0, min(1, ((point.x - ax) * (bx - ax) + (point.y - ay) * (by - ay)) / length))
    return db.DPoint(ax + t * (bx - ax), ay + t * (by - ay))


def _edge_closest(one, other):
    """(distance, point on one, point on other) of two edges that do not cross."""
    candidates = []
    for point in (one.p1, one.p2):
        near = _nearest_on_edge(point, other)
        candidates.append((near.distance(db.DPoint(point)), db.DPoint(point), near))
    for point in (other.p1, other.p2):
        near = _nearest_on_edge(point, one)
        candidates.append((near.distance(db.DPoint(point)), near, db.DPoint(point)))
    return min(candidates, key=lambda candidate: candidate[0])


def _box_gap(one, other):
    dx = max(0, other.left - one.right, one.left - other.right)
    dy = max(0, other.bottom - one.top, one.bottom - other.top)
    return math.hypot(dx, dy)


def closest_points(one, other):
    """(distance in nm, point on one, point on other) for two polygons, 0 where they touch or overlap."""
    common = db.Region(one) & db.Region(other)
    if not common.is_empty():
        point = db.DPoint(next(iter(common.each())).point_hull(0))
        return 0, point, point
    best = (math.inf, None, None)
    edges = [(edge, edge.bbox()) for edge in other.each_edge()]
    for edge in one.each_edge():
        box = edge.bbox()
        for far, far_box in edges:
            if _box_gap(box, far_box) < best[0]:
                best = min(best, _edge_closest(edge, far), key=lambda candidate: candidate[0])
    return best


def polygon_distance(one, other):
    """Least distance in nm between two polygons, 0 where they touch or overlap."""
    return closest_points(one, other)[0]


class Closest(NamedTuple):
    spacing: float
    vdd_well: db.Polygon
    vdd_wl_well: db.Polygon
    vdd_point: db.DPoint
    vdd_wl_point: db.DPoint


def closest_wells(layout, cell=None):
    """The closest pair of a VDD well and a VDD_WL well, with the nearest point on each."""
    wells = supply_wells(layout, cell)
    pairs = sorted(((_box_gap(one.bbox(), other.bbox()), one, other) for one in wells["VDD"] for other in wells["VDD_WL"]),
                   key=lambda pair: pair[0])
    best = None
    for gap, one, other in pairs:
        if best and gap >= best.spacing:
            break
        spacing, near, far = closest_points(one, other)
        if best is None or spacing < best.spacing:
            best = Closest(spacing, one, other, near, far)
    return best


def well_spacing(layout, cell=None):
    """Least distance in nm from an n-well on VDD to one on VDD_WL."""
    return closest_wells(layout, cell).spacing


def _violation(spacing):
    return f"the VDD and VDD_WL n-wells are {spacing:g} nm apart, under NW.b1 = {RULES['NW.b1']} nm"


def check_wells(layout, cell=None):
    """The well spacing, raising WellError when it is under NW.b1."""
    # The kit deck can't judge this: its connectivity runs through the transistors' diffusion, so it
    # takes VDD and VDD_WL for one net and passed these wells even 1000 nm apart.
    spacing = well_spacing(layout, cell)
    if spacing < RULES["NW.b1"]:
        raise WellError(_violation(spacing))
    return spacing


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python -m heavel.checks.wells GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout = read(argv[1])
        closest = closest_wells(layout, argv[2] if len(argv) == 3 else None)
    except WellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vdd, vdd_wl = closest.vdd_point, closest.vdd_wl_point
    print(f"VDD to VDD_WL n-well spacing {closest.spacing:g} nm, NW.b1 {RULES['NW.b1']} nm: "
          f"VDD well at ({vdd.x:g}, {vdd.y:g}), VDD_WL well at ({vdd_wl.x:g}, {vdd_wl.y:g}) nm")
    if closest.spacing < RULES["NW.b1"]:
        print(f"error: {_violation(closest.spacing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
