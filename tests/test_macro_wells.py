"""NW.b1 between the VDD_WL and VDD n-wells of the built macro, or of MACRO_GDS and MACRO_CELL when set."""

import math
import os
from pathlib import Path

import klayout.db as db
import pytest

from heavel.checks import wells
from heavel.tech import RULES, gds_layer

ROOT = Path(__file__).resolve().parent.parent
GDS = Path(os.environ.get("MACRO_GDS", ROOT / "build" / "gds" / "sram16x16.gds"))
CELL = os.environ.get("MACRO_CELL", "sram16x16")
SHORT = 5
WIDTH = RULES["NW.a"]


def macro():
    # a missing macro must fail here rather than skip
    return wells.read(GDS)


def test_macro_wells_keep_nw_b1():
    assert wells.check_wells(macro(), CELL) >= RULES["NW.b1"]
    assert wells.main(["wells", str(GDS), CELL]) == 0


def growth(closest, target):
    """An n-well box on the VDD_WL well of the closest pair, reaching toward the VDD well until target nm from it."""
    near, far = closest.vdd_point.to_itype(), closest.vdd_wl_point.to_itype()
    dx, dy = near.x - far.x, near.y - far.y
    length = math.hypot(dx, dy)

    # the tip is rounded toward the VDD well, so a slanted pair ends up just under target
    tip_x, tip_y = near.x - dx / length * target, near.y - dy / length * target
    tip = db.Point(math.ceil(tip_x) if dx > 0 else math.floor(tip_x), math.ceil(tip_y) if dy > 0 else math.floor(tip_y))
    step = db.Vector(int(math.copysign(1, dx)) if dx else 0, int(math.copysign(1, dy)) if dy else 0)
    base = far - step * WIDTH
    if dx and dy:
        return db.Box(base, tip)

    # Face on, the box goes to the side where both wells carry on past their closest points.
    across = db.Vector(0, 1) if dy == 0 else db.Vector(1, 0)
    side = next((sign for sign in (1, -1)
                 if closest.vdd_wl_well.inside(far + across * sign - step)
                 and closest.vdd_well.inside(near + across * sign + step)), 1)
    return db.Box(base, tip + across * (side * WIDTH))


def test_a_vdd_wl_well_grown_5_nm_under_nw_b1_fails(tmp_path):
    layout = macro()
    found = wells.supply_wells(layout, CELL)
    closest = wells.closest_wells(layout, CELL)
    target = RULES["NW.b1"] - SHORT
    layout.cell(CELL).shapes(layout.layer(*gds_layer("NWell"))).insert(growth(closest, target))

    grown = wells.supply_wells(layout, CELL)
    assert [len(grown[net]) for net in wells.SUPPLIES] == [len(found[net]) for net in wells.SUPPLIES]
    spacing = wells.well_spacing(layout, CELL)
    if closest.vdd_point.x == closest.vdd_wl_point.x or closest.vdd_point.y == closest.vdd_wl_point.y:
        assert spacing == target
    else:
        assert target - 2 < spacing <= target
    with pytest.raises(wells.WellError, match="under NW.b1"):
        wells.check_wells(layout, CELL)
    path = tmp_path / "grown.gds"
    layout.write(str(path))
    assert wells.main(["wells", str(path), CELL]) == 1
