import ast
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import laygo2.object
import laygo2.object.database as ldb
import pytest

import heavel.tech
from heavel.export import laygo2_layout, write_laygo2
from heavel.primitives.library import Sg13g2Technology, load_templates
from heavel.tech import (
    GRID_NM, RULES, VIAS, LayerError, OffGridError, gds_layer, layermap, load_grids, native_designs,
)
from heavel.tech import grids as frame


@pytest.fixture(scope="module")
def tech():
    templates = load_templates()
    return templates, load_grids(templates)


def layer_counts(cell, layout):
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = cell.shapes(index).size()
        if count:
            counts[(info.layer, info.datatype)] = count
    return counts


def test_layer_map_carries_pin_and_label_purposes():
    assert gds_layer("Metal1", "pin") == (8, 2)
    assert gds_layer("Metal2", "label") == (10, 25)
    assert gds_layer("prBoundary", "boundary") == (189, 4)
    assert "Metal1 pin 8 2" in layermap().splitlines()
    assert not any(line.startswith("Activ pin") for line in layermap().splitlines())


def test_wrong_layer_name_or_purpose_raises():
    with pytest.raises(LayerError, match="Metal9"):
        gds_layer("Metal9")
    with pytest.raises(LayerError, match="GatPoly carries no pin"):
        gds_layer("GatPoly", "pin")


def test_frame_is_on_the_manufacturing_grid():
    values = [frame.GATE_PITCH, frame.HALF_PITCH, frame.MOS_HEIGHT, frame.TAP_HEIGHT, frame.ACTIVE_TOP,
              frame.WIDTH_MIN, frame.WIDTH_MAX, frame.STRIP_FLOOR, *frame.CMOS_TRACKS, *frame.GATE_BAR,
              *frame.GATE_CONTACT, *frame.GATE_PAD, *frame.RAIL, *frame.TAP_ACTIVE]
    assert all(value % GRID_NM == 0 for value in values)
    assert frame.GATE_PITCH == RULES["Gat.a"] + 2 * RULES["Cnt.f"] + RULES["Cnt.a"] == 510
    assert frame.MOS_HEIGHT == 2 * frame.TAP_HEIGHT


def test_grids_in_laygo2_form(tech):
    _, grids = tech
    assert set(grids.keys()) >= {"placement_basic", "routing_12_mos", "routing_12_tap", "routing_12_cmos",
                                 "routing_23_mos", "routing_23_cmos"}
    cmos = grids["routing_12_cmos"]
    tracks = list(cmos.hgrid.elements)
    assert tracks == sorted(tracks)
    assert min(b - a for a, b in zip(tracks, tracks[1:])) >= RULES["M2.a"] + RULES["M2.b"]
    assert list(cmos.vgrid.elements) == [0, frame.HALF_PITCH]
    assert cmos.viamap[0, 0].cellname == "via_m1_m2_h"
    assert cmos.viamap[1, 1].cellname == "via_m1_m2"

    # the flipped MOS grid serves a PMOS row placed with MX
    flipped = grids["routing_12_mos"].vflip()
    assert sorted(flipped.hgrid.elements) == sorted(frame.MOS_HEIGHT - y for y in frame.MOS_TRACKS)


def test_laygo2_technology_object_loads_the_same_grids(tech):
    _, grids = tech
    technology = Sg13g2Technology()
    assert list(technology.tech_grids.keys()) == list(grids.keys())
    assert "nmos" in technology.tech_templates.keys()
    assert list(technology.tech_grids["routing_12_cmos"].hgrid.elements) == list(frame.CMOS_TRACKS)


def test_grids_without_their_via_template_fail_clearly(tech):
    templates, _ = tech
    partial = ldb.TemplateLibrary(name="partial")
    partial.append(templates["via_m2_m3"])
    with pytest.raises(KeyError, match="via_m1_m2"):
        load_grids(partial)


def test_via_cells_enclose_their_cut():
    for name, design in native_designs().items():
        rects = {rect.layer[0]: rect.xy for rect in design.rects.values()}
        cut = next(c for c in VIAS.values() if c.layer in rects)
        half = cut.size // 2
        for layer, enclosure, endcap in ((cut.below[0], cut.below_enclosure, cut.below_endcap),
                                         (cut.above, cut.above_enclosure, cut.above_endcap)):
            (left, bottom), (right, top) = rects[layer]
            sides = sorted([-left - half, right - half, -bottom - half, top - half])
            assert sides[0] >= enclosure, name
            assert sides[-1] >= endcap and sides[-2] >= endcap, name


def routed_design(templates, grids):
    design = ldb.Design(name="roundtrip", libname="tests")
    placement, routing = grids["placement_basic"], grids["routing_12_cmos"]
    design.place(templates["ptap"].generate(name="T0", params={"columns": 3}), placement, [0, 0])
    design.place(templates["nmos"].generate(name="N0", params={"nf": 2, "w": 400}), placement, [0, 1])
    design.place(templates["pmos"].generate(name="P0", params={"nf": 2, "w": 600}, transform="MX"),
                 placement, [0, 5])
    design.place(templates["dummy_poly"].generate(name="D0", params={"columns": 1}, shape=[2, 1]),
                 placement, [3, 1])
    design.route(grid=routing, mn=[[3, 2], [3, 5]])
    design.route(grid=routing, mn=[[1, 2], [3, 2]], via_tag=[True, True])
    design.pin(name="Y", grid=routing, mn=[[1, 2], [3, 2]], netname="Y")
    return design


def test_writer_round_trips_shapes_and_layers(tech, tmp_path):
    templates, grids = tech
    design = routed_design(templates, grids)
    path = write_laygo2(design, tmp_path / "roundtrip.gds")

    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    top = layout.cell("roundtrip")
    assert top is not None

    # each primitive cell holds exactly the native elements of its VirtualInstance
    for instance in design.virtual_instances.values():
        expected = {}
        for element in instance.native_elements.values():
            key = gds_layer(*[str(part) for part in element.layer])
            expected[key] = expected.get(key, 0) + 1
            if isinstance(element, laygo2.object.Pin):
                label = gds_layer(str(element.layer[0]), "label")
                expected[label] = expected.get(label, 0) + 1
        assert layer_counts(layout.cell(instance.cellname), layout) == expected, instance.cellname

    # the top cell holds the route rects and the pin with its label
    assert layer_counts(top, layout) == {(8, 0): 1, (10, 0): 1, (10, 2): 1, (10, 25): 1}
    placed = [(layout.cell(inst.cell_index).name, inst) for inst in top.each_inst()]
    names = [name for name, _ in placed]
    assert sorted(names) == sorted(["ptap_c3", "nmos_nf2_w400", "pmos_nf2_w600", "dummy_poly_c1",
                                    "via_m1_m2", "via_m1_m2"])
    instances = dict(placed)
    assert instances["pmos_nf2_w600"].trans.is_mirror()
    origins = sorted((trans.disp.x, trans.disp.y) for trans in instances["dummy_poly_c1"].cell_inst.each_trans())
    assert origins == [(1530, 900), (2040, 900)]

    # a mirrored instance lands where laygo2 put it
    pmos = design.virtual_instances["P0"]
    bbox = top.dbbox_per_layer(layout.layer(189, 4))
    assert bbox.top == pytest.approx(pmos.bbox[1][1] / 1000)
    assert bbox.bottom == 0


def test_writer_refuses_wrong_layer_off_grid_and_missing_cells():
    bad_layer = ldb.Design(name="bad_layer")
    bad_layer.append(laygo2.object.Rect(xy=[[0, 0], [200, 200]], layer=["Metal9", "drawing"]))
    with pytest.raises(LayerError, match="Metal9"):
        laygo2_layout(bad_layer)

    off_grid = ldb.Design(name="off_grid")
    off_grid.append(laygo2.object.Rect(xy=[[0, 0], [202, 200]], layer=["Metal1", "drawing"]))
    with pytest.raises(OffGridError, match="202"):
        laygo2_layout(off_grid)

    missing = ldb.Design(name="missing")
    missing.append(laygo2.object.Instance(xy=[0, 0], libname="nokit", cellname="nokit_cell", name="I0"))
    with pytest.raises(KeyError, match="nokit_cell"):
        laygo2_layout(missing)


def test_writer_resolves_a_design_placed_in_another(tech):
    templates, grids = tech
    leaf = ldb.Design(name="leaf", libname="tests")
    leaf.place(templates["ptap"].generate(name="T0", params={"columns": 2}), grids["placement_basic"], [0, 0])
    parent = ldb.Design(name="parent", libname="tests")
    parent.place(leaf.export_to_template().generate(name="L0", transform="MY"), grids["placement_basic"], [4, 0])
    layout = laygo2_layout([parent, leaf])
    child = next(layout.cell("parent").each_inst())
    assert layout.cell(child.cell_index).name == "leaf"
    assert child.trans.is_mirror() and child.trans.disp.x == 4 * frame.GATE_PITCH


def test_writer_refuses_two_layouts_under_one_name(tech):
    templates, _ = tech
    design = ldb.Design(name="clash")
    first = templates["ptap"].generate(name="A", params={"columns": 2})
    second = templates["ptap"].generate(name="B", params={"columns": 3})
    second.cellname = first.cellname
    design.append([first, second])
    with pytest.raises(ValueError, match="two different layouts"):
        laygo2_layout(design)


# the tech package is the ground floor, so nothing in it may reach up to these
ABOVE_TECH = ("heavel.primitives",)


def is_above_tech(module):
    return any(module == name or module.startswith(name + ".") for name in ABOVE_TECH)


def imported_modules(path, package):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = parts[:len(parts) + 1 - node.level] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            yield module
            # from .. import primitives names a module, not an attribute
            yield from (f"{module}.{alias.name}" for alias in node.names)


def test_tech_imports_nothing_above_it():
    root = Path(heavel.tech.__file__).parent
    found = []
    for path in sorted(root.rglob("*.py")):
        package = ".".join(["heavel", *path.relative_to(root.parent).parent.parts])
        found += [f"{path.name}: {module}" for module in imported_modules(path, package) if is_above_tech(module)]
    assert not found


def test_importing_tech_leaves_the_primitives_unloaded():
    # load_grids once reached the primitives through a function-local import, so call it too
    code = "import sys, heavel.tech; heavel.tech.load_grids(); print(*sorted(sys.modules))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                            cwd=Path(heavel.tech.__file__).parents[2])
    loaded = result.stdout.split()
    assert "heavel.tech" in loaded
    assert not [module for module in loaded if is_above_tech(module)]


def test_grid_offset_moves_vertical_lines_only():
    plain, moved = heavel.tech.load_grids(), heavel.tech.load_grids(x_offset=115)
    for name in ("routing_12_cmos", "routing_23_cmos_dense", "placement_basic"):
        assert moved[name].vgrid[3][0] - plain[name].vgrid[3][0] == 115
        assert moved[name].hgrid[5][0] == plain[name].hgrid[5][0]
    with pytest.raises(heavel.tech.OffGridError):
        heavel.tech.load_grids(x_offset=113)


def test_dense_metal3_is_on_its_minimum_pitch():
    dense = heavel.tech.load_grids()["routing_23_cmos_dense"]
    assert dense.vgrid[1][0] - dense.vgrid[0][0] == heavel.tech.RULES["M3.a"] + heavel.tech.RULES["M3.b"]
