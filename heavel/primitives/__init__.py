"""laygo2 templates of the SG13G2 primitives: MOS rows, tap rows, dummy poly, the well strap and guard rings, and the array tiler."""

from .base import Primitive, Shapes
from .mos import NMOS, PMOS, MosRow
from .poly import DUMMY_POLY, DummyPoly
from .ring import NTAP_RING, PTAP_RING, GuardRing, ntap_around
from .tap import NTAP, PTAP, TapRow
from .tiler import Part, Slot, Tiling, tile
from .wellstrap import WELL_STRAP, WellStrap

PRIMITIVES = {template.name: template for template in (NMOS, PMOS, PTAP, NTAP, DUMMY_POLY, WELL_STRAP,
                                                     PTAP_RING, NTAP_RING)}


def template(name):
    """The primitive template called name; raises KeyError naming the ones there are."""
    if name not in PRIMITIVES:
        raise KeyError(f"no primitive template {name!r}; there are {', '.join(PRIMITIVES)}")
    return PRIMITIVES[name]


__all__ = ["PRIMITIVES", "Primitive", "Shapes", "MosRow", "TapRow", "DummyPoly", "WellStrap", "GuardRing", "ntap_around", "template",
           "NMOS", "PMOS", "PTAP", "NTAP", "DUMMY_POLY", "WELL_STRAP", "PTAP_RING", "NTAP_RING", "Part", "Slot", "Tiling", "tile"]
