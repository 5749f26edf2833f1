from pathlib import Path

import klayout.db as db
import laygo2.object.database as ldb
import numpy as np
import pytest

from heavel.export import laygo2_layout
from heavel.primitives import DUMMY_POLY, NMOS, NTAP, PMOS, PTAP, Shapes, template
from heavel.primitives.cases import CaseError, build
from heavel.primitives.library import load_templates
from heavel.tech import LayerError, OffGridError, load_grids
from heavel.tech import grids as frame

CASES = Path(__file__).parent / "cases" / "primitives"


@pytest.fixture(scope="module")
def tech():
    templates = load_templates()
    return templates, load_grids(templates)


def placed(tech, name, params, mn=(2, 0), transform="R0"):
    templates, grids = tech
    design = ldb.Design(name="top", libname="tests")
    instance = templates[name].generate(name="I0", params=params, transform=transform)
    design.place(instance, grids["placement_basic"], list(mn))
    return design, instance


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)


@pytest.mark.parametrize("name", ["nmos", "pmos"])
@pytest.mark.parametrize("nf, w", [(1, 300), (2, 640), (5, 985)])
def test_mos_row_devices_and_gates_on_the_grid(tech, name, nf, w):
    _, grids = tech
    design, instance = placed(tech, name, {"nf": nf, "w": w})
    layout = laygo2_layout(design)

    gates = region(layout, GATPOLY) & region(layout, ACTIV)
    assert gates.count() == nf
    assert all(box.width() == frame.GATE_LENGTH and box.height() == w for box in (p.bbox() for p in gates.each()))

    # gates on the even Metal1 tracks, S/D strips on the odd ones
    tracks = grids["routing_12_mos"]
    centres = sorted(p.bbox().center().x for p in gates.each())
    assert [tracks.m(x) % 2 for x in centres] == [0] * nf
    assert centres == [instance.xy[0] + x for x in template(name).gate_x({"nf": nf, "w": w})]
    strips = [pin for key, pin in instance.pins.items() if key != "G"]
    assert len(strips) == nf + 1
    assert all(tracks.m(int(pin.xy[:, 0].mean())) % 2 == 1 for pin in strips)
    assert [pin.netname for pin in sorted(strips, key=lambda pin: pin.xy[0][0])] == ["S", "D"] * (nf // 2) + \
        (["S", "D"] if nf % 2 else ["S"])

    per_column = (w - 2 * 70 + 180) // 340
    assert region(layout, CONT).count() == nf + (nf + 1) * per_column

    well = region(layout, NWELL)
    assert (well.count() == 1) == (name == "pmos")
    assert (region(layout, PSD).count() == 1) == (name == "pmos")
    if name == "pmos":
        assert (region(layout, ACTIV) - well).is_empty()


def test_mirrored_pmos_keeps_its_gates_on_the_grid(tech):
    _, grids = tech
    design, _ = placed(tech, "pmos", {"nf": 3, "w": 800}, mn=(0, 4), transform="MX")
    layout = laygo2_layout(design)
    gates = region(layout, GATPOLY) & region(layout, ACTIV)
    assert gates.count() == 3
    assert all(grids["routing_12_mos"].m(p.bbox().center().x) % 2 == 0 for p in gates.each())
    assert layout.top_cell().bbox().top == 4 * frame.TAP_HEIGHT


def test_mos_spice_view():
    assert NMOS.spice({"nf": 2, "w": 500}) == (
        ".subckt nmos_nf2_w500 D G S B\n"
        "XM0 D G S B sg13_lv_nmos w=1u l=0.13u ng=2\n"
        ".ends nmos_nf2_w500\n"
    )
    line = PMOS.devices({"nf": 3, "w": np.int64(985)}, nets={"D": "Y", "G": "A", "S": "VDD", "B": "VDD"}, name="XP0")
    assert line == ["XP0 Y A VDD VDD sg13_lv_pmos w=2.955u l=0.13u ng=3"]
    assert " m=" not in NMOS.spice({"nf": 4, "w": 300})


@pytest.mark.parametrize("tap", [PTAP, NTAP])
@pytest.mark.parametrize("columns", [1, 6])
def test_tap_rows(tech, tap, columns):
    design, instance = placed(tech, tap.name, {"columns": columns})
    layout = laygo2_layout(design)
    assert region(layout, CONT).count() == columns
    assert region(layout, ACTIV).count() == 1
    assert (region(layout, GATPOLY) & region(layout, ACTIV)).is_empty()
    rail = instance.pins[tap.net]
    assert rail.xy[1][0] - rail.xy[0][0] == columns * frame.GATE_PITCH
    assert (region(layout, PSD).count() == 1) == (tap is PTAP)
    assert (region(layout, NWELL).count() == 1) == (tap is NTAP)
    assert tap.spice({"columns": columns}).splitlines() == [f".subckt {tap.name}_c{columns} {tap.net}",
                                                             f".ends {tap.name}_c{columns}"]


def test_dummy_poly(tech):
    _, grids = tech
    design, _ = placed(tech, "dummy_poly", {"columns": 3})
    layout = laygo2_layout(design)
    stripes = region(layout, GATPOLY)
    assert stripes.count() == 3
    assert region(layout, ACTIV).is_empty()
    assert all(grids["routing_12_mos"].m(p.bbox().center().x) % 2 == 1 for p in stripes.each())
    assert DUMMY_POLY.devices({"columns": 3}) == []

    design, _ = placed(tech, "dummy_poly", {"columns": 2, "nwell": True})
    assert region(laygo2_layout(design), NWELL).count() == 1


@pytest.mark.parametrize("params, error, message", [
    ({"nf": 0, "w": 500}, ValueError, "at least 1"),
    ({"nf": 1.5, "w": 500}, ValueError, "whole number"),
    ({"nf": True, "w": 500}, ValueError, "whole number"),
    ({"nf": 2, "w": 502}, OffGridError, "502"),
    ({"nf": 2, "w": 0.5}, OffGridError, "width w 0.5 nm is off the 5 nm grid"),
    ({"nf": 2, "w": 1200}, ValueError, "outside 300 to 985"),
    ({"nf": 2, "w": 250}, ValueError, "outside 300 to 985"),
    ({"nf": 2}, ValueError, "needs the parameter 'w'"),
    ({"nf": 2, "w": 500, "fingers": 2}, ValueError, "no parameter 'fingers'"),
])
def test_mos_rejects_bad_parameters(params, error, message):
    with pytest.raises(error, match=message):
        NMOS.generate(params=params)


def test_taps_and_dummy_reject_bad_parameters():
    with pytest.raises(ValueError, match="at least 1"):
        PTAP.generate(params={"columns": 0})
    with pytest.raises(ValueError, match="needs the parameter 'columns'"):
        NTAP.bbox(params={})
    with pytest.raises(ValueError, match="True or False"):
        DUMMY_POLY.generate(params={"columns": 1, "nwell": "yes"})
    with pytest.raises(ValueError, match="no port 'Q'"):
        NMOS.devices({"nf": 1, "w": 300}, nets={"Q": "x"})


def test_primitive_shapes_check_layer_and_grid():
    shapes = Shapes(510, 900)
    with pytest.raises(LayerError, match="Metal9"):
        shapes.rect("Metal9", 0, 0, 200, 200)
    with pytest.raises(OffGridError, match="Activ edge 153"):
        shapes.rect("Activ", 0, 0, 153, 200)
    with pytest.raises(LayerError, match="Activ carries no pin"):
        shapes.pin("A", "Activ", (0, 0, 200, 200), "A")


def test_missing_template_is_named():
    with pytest.raises(KeyError, match="nokit_mos.*nmos, pmos"):
        template("nokit_mos")


@pytest.mark.parametrize("case, cell", [("drc.yaml", "inverter"), ("rings.yaml", "double_ring_w30000_h20000")])
def test_case_file_builds_on_the_grid(case, cell):
    library = build(CASES / case)
    assert cell in library.keys()
    layout = laygo2_layout(library)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                box = shape.bbox()
                assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top)), cell.name


@pytest.mark.parametrize("case, message", [
    ("bad_zero_fingers.yaml", "at least 1"),
    ("bad_missing_template.yaml", "no template 'nokit_nmos'"),
    ("bad_garbled.yaml", "not valid YAML"),
])
def test_bad_case_files_fail_clearly(case, message):
    with pytest.raises((CaseError, ValueError), match=message):
        build(CASES / case)
