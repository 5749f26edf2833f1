"""Cut layers with their enclosures, and the fixed via cells the routing grids drop."""

from dataclasses import dataclass

import laygo2.object
import numpy as np

from .layers import gds_layer
from .rules import RULES, on_grid


@dataclass(frozen=True)
class Cut:
    layer: str
    size: int
    space: int
    below: tuple
    below_enclosure: int
    below_endcap: int
    above: str
    above_enclosure: int
    above_endcap: int


VIAS = {
    "Cont": Cut("Cont", RULES["Cnt.a"], RULES["Cnt.b"], ("Activ", "GatPoly"), RULES["Cnt.c"], RULES["Cnt.c"],
                "Metal1", RULES["M1.c"], RULES["M1.c1"]),
    "Via1": Cut("Via1", RULES["V1.a"], RULES["V1.b"], ("Metal1",), RULES["V1.c"], RULES["V1.c1"],
                "Metal2", RULES["M2.c"], RULES["M2.c1"]),
    "Via2": Cut("Via2", RULES["V2.a"], RULES["V2.b"], ("Metal2",), RULES["V2.c"], RULES["V2.c1"],
                "Metal3", RULES["M3.c"], RULES["M3.c1"]),
}

for _cut in VIAS.values():
    gds_layer(_cut.layer)
    gds_layer(_cut.above)
    for _layer in _cut.below:
        gds_layer(_layer)
    on_grid(_cut.size // 2, f"{_cut.layer} half size")


def cut_box(layer, x, y):
    """The square cut of a via layer centred at (x, y)."""
    half = VIAS[layer].size // 2
    return (x - half, y - half, x + half, y + half)


def pad(cut, enclosure, endcap, vertical):
    """A landing pad on layer around a cut centred at the origin, with the endcap along the route."""
    half = cut.size // 2
    across, along = half + enclosure, half + endcap
    return [[-across, -along], [across, along]] if vertical else [[-along, -across], [along, across]]


# cell name: (cut, lower pad runs vertically, upper pad runs vertically)
# via_m1_m2 lands on S/D strips and vertical M1 routes, via_m1_m2_h on the gate bar and the rails
ROUTING_VIAS = {
    "via_m1_m2": ("Via1", True, False),
    "via_m1_m2_h": ("Via1", False, False),
    "via_m2_m3": ("Via2", False, True),
}


def via_design(name, library):
    """The laygo2 layout of one routing via: the cut and a pad on each metal, centred at the origin."""
    cut_name, lower_vertical, upper_vertical = ROUTING_VIAS[name]
    cut = VIAS[cut_name]
    half = cut.size // 2
    design = laygo2.object.database.Design(name=name, libname=library)
    design.append(laygo2.object.Rect(xy=[[-half, -half], [half, half]], layer=[cut.layer, "drawing"], name="cut"))
    lower = cut.below[0]
    design.append(laygo2.object.Rect(
        xy=pad(cut, cut.below_enclosure, cut.below_endcap, lower_vertical), layer=[lower, "drawing"], name="below"))
    design.append(laygo2.object.Rect(
        xy=pad(cut, cut.above_enclosure, cut.above_endcap, upper_vertical), layer=[cut.above, "drawing"], name="above"))
    return design


def via_template(name, library):
    # zero-size box: the grid places a via by its centre
    return laygo2.object.NativeInstanceTemplate(libname=library, cellname=name, bbox=np.zeros((2, 2), dtype=int), pins={})
