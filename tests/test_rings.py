from pathlib import Path

import klayout.db as db
import laygo2.object.database as ldb
import numpy as np
import pytest

from heavel.export import laygo2_layout
from heavel.primitives import PRIMITIVES
from heavel.primitives.cases import build
from heavel.primitives.ring import (
    CONTACT_PITCH, NTAP_RING, PTAP_RING, RING_GAP, GuardRing, ntap_around,
)
from heavel.tech import RULES, OffGridError
from heavel.tech.rules import AREAS

CASES = Path(__file__).parent / "cases" / "primitives"

ACTIV, CONT, METAL1, METAL1_PIN, PSD, NWELL = (1, 0), (6, 0), (8, 0), (8, 2), (14, 0), (31, 0)
IMPLANT = {"ptap": PSD, "ntap": NWELL}
SIZES = [(620, 620), (30000, 20000), (1235, 4870)]
RINGS = [PTAP_RING, NTAP_RING]


def layout_of(*placements):
    """A layout of rings placed at xy, as (template, params, xy) triples."""
    design = ldb.Design(name="top", libname="tests")
    for index, (ring, params, xy) in enumerate(placements):
        instance = ring.generate(name=f"I{index}", params=params)
        instance.xy = np.array(xy)
        design.append(instance)
    return laygo2_layout(design)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def box_of(array):
    (left, bottom), (right, top) = np.asarray(array).tolist()
    return db.Box(left, bottom, right, top)


@pytest.mark.parametrize("ring", RINGS, ids=lambda ring: ring.name)
@pytest.mark.parametrize("width, height", SIZES)
def test_each_layer_is_one_annulus(ring, width, height):
    params = {"width": width, "height": height}
    layout = layout_of((ring, params, (0, 0)))
    outline = box_of(ring.bbox(params=params))
    assert outline.left == outline.bottom == 0
    assert (outline.width(), outline.height()) == (width + 2 * ring.ring_width, height + 2 * ring.ring_width)

    for layer in (IMPLANT[ring.kind], ACTIV, METAL1, METAL1_PIN):
        shapes = region(layout, layer)
        assert shapes.count() == 1, layer
        assert next(shapes.each()).holes() == 1, layer

    # the implant or well spans the outline, and its hole is the enclosed box
    implant = next(region(layout, IMPLANT[ring.kind]).each())
    assert implant.bbox() == outline
    hole = db.Polygon(list(implant.each_point_hole(0)))
    assert (db.Region(hole) ^ db.Region(box_of(ring.enclosed(params)))).is_empty()


@pytest.mark.parametrize("ring", RINGS, ids=lambda ring: ring.name)
def test_enclosed_box_is_free(ring):
    params = {"width": 1500, "height": 900}
    layout = layout_of((ring, params, (0, 0)))
    inside = db.Region(box_of(ring.enclosed(params)))
    assert ring.enclosed(params).tolist() == [[ring.ring_width] * 2, [ring.ring_width + 1500, ring.ring_width + 900]]
    for index in layout.layer_indexes():
        shapes = db.Region(layout.top_cell().begin_shapes_rec(index))
        assert (shapes & inside).is_empty(), layout.get_info(index)


@pytest.mark.parametrize("ring", RINGS, ids=lambda ring: ring.name)
@pytest.mark.parametrize("width, height", SIZES)
def test_contacts_are_spaced_enclosed_and_closed(ring, width, height):
    params = {"width": width, "height": height}
    layout = layout_of((ring, params, (0, 0)))
    contacts = region(layout, CONT)
    assert all(p.is_box() and p.bbox().width() == p.bbox().height() == RULES["Cnt.a"] for p in contacts.each())
    assert contacts.space_check(RULES["Cnt.b"]).is_empty()
    assert (contacts.sized(RULES["Cnt.c"]) - region(layout, ACTIV)).is_empty()
    assert (contacts.sized(RULES["M1.c1"]) - region(layout, METAL1)).is_empty()

    # a contact in each corner square of the diffusion
    band = ring.ring_width - 2 * ring.reach
    far_x, far_y = width + 2 * ring.ring_width - ring.reach, height + 2 * ring.ring_width - ring.reach
    for x, y in [(ring.reach, ring.reach), (far_x - band, ring.reach), (ring.reach, far_y - band),
                 (far_x - band, far_y - band)]:
        assert not (contacts & db.Region(db.Box(x, y, x + band, y + band))).is_empty()

    # no gap in the chain has room for one more contact
    grown = contacts.sized(RULES["Cnt.b"] + RULES["Cnt.a"] // 2).merged()
    assert grown.count() == 1 and next(grown.each()).holes() == 1


@pytest.mark.parametrize("ring", RINGS, ids=lambda ring: ring.name)
def test_pins_carry_the_net_on_every_side(ring):
    params = {"width": 800, "height": 2000}
    pins = ring.generate(name="I0", params=params).pins
    assert sorted(pins) == sorted(f"{ring.net}_{side}" for side in ("bottom", "top", "left", "right"))
    assert {pin.netname for pin in pins.values()} == {ring.net}
    layout = layout_of((ring, params, (0, 0)))
    assert (region(layout, METAL1_PIN) ^ region(layout, METAL1)).is_empty()
    name = ring.cellname(ring.checked(params))
    assert ring.spice(params).splitlines() == [f".subckt {name} {ring.net}", f".ends {name}"]


@pytest.mark.parametrize("margin", [RING_GAP, (240, 120)])
def test_ntap_ring_around_a_ptap_ring_keeps_its_spacing(margin):
    inner = {"width": 3000, "height": 2000}
    outer = ntap_around(inner, margin)
    x, y = (margin, margin) if np.isscalar(margin) else margin
    offset = (NTAP_RING.ring_width + x, NTAP_RING.ring_width + y)
    layout = layout_of((NTAP_RING, outer, (0, 0)), (PTAP_RING, inner, offset))

    well, implant = region(layout, NWELL), region(layout, PSD)
    assert (well & implant).is_empty()
    assert well.separation_check(implant, RING_GAP).is_empty()
    assert well.separation_check(region(layout, ACTIV) - well, RULES["NW.f"]).is_empty()
    inside = db.Region(box_of(NTAP_RING.enclosed(outer)))
    assert (implant - inside).is_empty()
    gaps = inside - implant.hulls()
    assert gaps.count() == 1 and next(gaps.each()).holes() == 1
    if margin == RING_GAP:
        assert not well.separation_check(implant, RING_GAP + 5).is_empty()


def test_ring_gap_follows_the_rules():
    assert RING_GAP == RULES["NW.f"] - RULES["pSD.c"] == 60
    assert PTAP_RING.ring_width == 660 >= RULES["pSD.a"]
    assert NTAP_RING.ring_width == 780 >= RULES["NW.a"]
    with pytest.raises(ValueError, match="margin x 55 nm is under the 60 nm"):
        ntap_around({"width": 500, "height": 500}, 55)
    with pytest.raises(ValueError, match="margin y 55 nm"):
        ntap_around({"width": 500, "height": 500}, (60, 55))


@pytest.mark.parametrize("ring, params", [
    (PTAP_RING, {"width": 310, "height": 810}),
    (PTAP_RING, {"width": 500, "height": 500}),
    (NTAP_RING, {"width": RULES["NW.b"], "height": RULES["NW.b"]}),
])
def test_least_legal_sizes_pass(ring, params):
    assert ring.generate(params=params).cellname == ring.cellname(params)


@pytest.mark.parametrize("ring, params, error, message", [
    (PTAP_RING, {"width": 0, "height": 500}, ValueError, "ptap_ring width must be positive, not 0"),
    (NTAP_RING, {"width": 800, "height": -800}, ValueError, "ntap_ring height must be positive"),
    (PTAP_RING, {"width": 502, "height": 500}, OffGridError, "ptap_ring width 502 nm is off the 5 nm grid"),
    (NTAP_RING, {"width": 800, "height": 800.5}, OffGridError, "ntap_ring height 800.5"),
    (PTAP_RING, {"width": "500", "height": 500}, ValueError, "ptap_ring width '500' is not a number"),
    (PTAP_RING, {"width": 305, "height": 810}, ValueError, "ptap_ring width 305 nm is under the 310 nm that pSD.b"),
    (PTAP_RING, {"width": 500, "height": 495}, ValueError, "width x height 500 x 495 nm is under the 250000 nm2"),
    (PTAP_RING, {"width": 310, "height": 805}, ValueError, "pSD.l"),
    (NTAP_RING, {"width": 620, "height": 615}, ValueError, "ntap_ring height 615 nm is under the 620 nm that NW.b"),
    (NTAP_RING, {"width": 800}, ValueError, "needs the parameter 'height'"),
    (NTAP_RING, {"width": 800, "height": 800, "space": 60}, ValueError, "no parameter 'space'"),
])
def test_bad_parameters_raise(ring, params, error, message):
    with pytest.raises(error, match=message):
        ring.generate(params=params)


def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="guard ring kind 'xtap' is not one of ptap, ntap"):
        GuardRing("xtap")


def test_ring_case_file_nests_the_rings():
    assert all(PRIMITIVES[ring.name] is ring for ring in RINGS)
    library = build(CASES / "rings.yaml")
    outer = library["double_ring_w30000_h20000"].elements["I0"]
    assert outer.params == ntap_around({"width": 30000, "height": 20000}, (240, 120))
