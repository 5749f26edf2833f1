import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from heavel.cells import array, bitcell, wldriver
from heavel.checks import wells
from heavel.tech import RULES, gds_layer

CASES = Path(__file__).parent / "cases" / "wells"
SUPPLY_LABELS = ("VDD", "VDD_WL", "VSS")
DRIVER_BOTTOM = 2805  # the bottom strap row and the dummy row, 1360 + 1445 nm


@pytest.fixture(scope="module")
def drawn():
    return wldriver.WordLineDriver(bitcell.Bitcell()).layout()


def layer(layout, name, purpose="drawing"):
    return layout.layer(*gds_layer(name, purpose))


def insert(cell, name, box, purpose="drawing"):
    cell.shapes(layer(cell.layout(), name, purpose)).insert(db.Box(*box))


# synthetic wells

def tied_well(cell, box, route=("Metal1",), skip=()):
    """An n-well box with an ntap at its centre, a contact and a stack of vias and metals above it.

    Each metal reaches 1000 nm further right than the one below, so a label at the returned point
    on the last metal sits over no other metal.
    """
    left, bottom, right, top = box
    x, y = (left + right) // 2, (bottom + top) // 2
    insert(cell, "NWell", box)
    insert(cell, "Activ", (x - 200, y - 200, x + 200, y + 200))
    if "Cont" not in skip:
        insert(cell, "Cont", (x - 80, y - 80, x + 80, y + 80))
    reach = 0
    for name in route:
        if "Metal" in name:
            insert(cell, name, (x - 150, y - 150, x + reach + 150, y + 150))
            reach += 1000
        elif name not in skip:
            insert(cell, name, (x + reach - 1000 - 95, y - 95, x + reach - 1000 + 95, y + 95))
    return route[-1], (x + reach - 1000, y)


def supplies(entries, route=("Metal1",), skip=()):
    """A flat layout of n-well boxes, each tied through route to a label of its supply."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(wldriver.NAME)
    for net, box in entries:
        metal, (x, y) = tied_well(top, box, route, skip=skip)
        top.shapes(layer(layout, metal, "label")).insert(db.Text(net, x, y))
    return layout


def pair(gap, route=("Metal1",), skip=()):
    return supplies([("VDD", (0, 0, 2000, 2000)), ("VDD_WL", (2000 + gap, 0, 4000 + gap, 2000))], route, skip)


def test_a_metal1_tie_gives_the_spacing():
    assert wells.check_wells(pair(1900)) == 1900


def test_just_past_nw_b1_fails_and_at_it_passes():
    with pytest.raises(wells.WellError, match="1795 nm apart, under NW.b1 = 1800 nm"):
        wells.check_wells(pair(1795))
    assert wells.check_wells(pair(1800)) == 1800


def test_least_spacing_is_taken_in_either_order():
    vdd = ("VDD", (0, 0, 2000, 2000))
    near, far = ("VDD_WL", (3900, 0, 5900, 2000)), ("VDD_WL", (0, 4500, 2000, 6500))
    for order in ((vdd, near, far), (vdd, far, near), (far, near, vdd), (near, vdd, far)):
        assert wells.well_spacing(supplies(order)) == 1900


def test_least_spacing_over_several_vdd_wells_in_either_order():
    vdd_wl = ("VDD_WL", (0, 0, 2000, 2000))
    near, far = ("VDD", (-3850, 0, -1850, 2000)), ("VDD", (4100, 0, 6100, 2000))
    for order in ((vdd_wl, near, far), (vdd_wl, far, near), (far, vdd_wl, near)):
        assert wells.well_spacing(supplies(order)) == 1850


def test_a_well_wrapping_around_is_not_taken_for_the_nearest():
    # the L-shaped VDD well's box holds the VDD_WL well, but its arms are 2500 nm away
    vdd_wl = ("VDD_WL", (0, 0, 2000, 2000))
    wrapping, near = ("VDD", (-4500, -4500, -2500, 4500)), ("VDD", (3900, 0, 5900, 2000))
    for order in ((vdd_wl, wrapping, near), (near, wrapping, vdd_wl), (wrapping, vdd_wl)):
        layout = supplies(order)
        insert(layout.top_cell(), "NWell", (-4500, 4500, 2000, 6500))
        assert wells.well_spacing(layout) == (1900 if near in order else 2500)


def test_diagonal_spacing_is_euclidean():
    layout = supplies([("VDD", (0, 0, 2000, 2000)), ("VDD_WL", (3200, 3600, 5200, 5600))])
    assert wells.well_spacing(layout) == pytest.approx(2000)


def test_polygon_distance_is_zero_for_touching_or_nested_wells():
    outer = db.Polygon(db.Box(0, 0, 4000, 4000))
    assert wells.polygon_distance(outer, db.Polygon(db.Box(4000, 0, 5000, 1000))) == 0
    assert wells.polygon_distance(outer, db.Polygon(db.Box(1000, 1000, 2000, 2000))) == 0
    ring = db.Polygon(db.Box(0, 0, 10000, 10000))
    ring.insert_hole(db.Box(1000, 1000, 9000, 9000))
    assert wells.polygon_distance(ring, db.Polygon(db.Box(3000, 3000, 7000, 7000))) == 2000


@pytest.mark.parametrize("route, cut", [
    (("Metal1", "Via1", "Metal2"), "Via1"),
    (("Metal1", "Via1", "Metal2", "Via2", "Metal3"), "Via2"),
    (("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"), "Via3"),
])
def test_a_tie_reached_through_vias_and_only_through_them(route, cut):
    assert wells.check_wells(pair(1900, route)) == 1900
    with pytest.raises(wells.WellError, match="no n-well is tied to VDD "):
        wells.supply_wells(pair(1900, route, skip=(cut,)))


def test_an_ntap_without_a_contact_ties_nothing():
    with pytest.raises(wells.WellError, match="no n-well is tied to VDD "):
        wells.supply_wells(pair(1900, skip=("Cont",)))


def test_a_p_plus_contact_is_not_a_tie():
    layout = pair(1900)
    insert(layout.top_cell(), "pSD", (-1000, -1000, 1300, 3000))
    with pytest.raises(wells.WellError, match="no n-well is tied to VDD "):
        wells.supply_wells(layout)


def test_a_gate_splits_the_diffusion():
    # the VDD_WL well's ntap runs under a gate to a p+ contact on a VDD rail, which must not tie it to VDD
    layout = pair(1900)
    top = layout.top_cell()
    insert(top, "Activ", (4900, 800, 7000, 1200))
    insert(top, "GatPoly", (5500, 500, 5630, 1500))
    insert(top, "pSD", (5630, 500, 7500, 1500))
    insert(top, "Cont", (6400, 920, 6560, 1080))
    insert(top, "Metal1", (6300, 850, 7000, 1150))
    top.shapes(layer(layout, "Metal1", "label")).insert(db.Text("VDD", 6500, 1000))
    assert wells.check_wells(layout) == 1900
    top.shapes(layer(layout, "GatPoly")).clear()
    with pytest.raises(wells.WellError, match="tied to VDD and VDD_WL"):
        wells.supply_wells(layout)


def test_supplies_shorted_in_metal_tie_a_well_to_both():
    layout = pair(1900, ("Metal1", "Via1", "Metal2"))
    insert(layout.top_cell(), "Metal2", (1000, 850, 5000, 1150))
    with pytest.raises(wells.WellError, match="tied to VDD and VDD_WL"):
        wells.supply_wells(layout)


def test_a_missing_supply_or_cell_fails():
    with pytest.raises(wells.WellError, match="no n-well is tied to VDD_WL .the top cell has no VDD_WL label"):
        wells.well_spacing(supplies([("VDD", (0, 0, 2000, 2000)), ("VDDX", (4000, 0, 6000, 2000))]))
    with pytest.raises(wells.WellError, match="no cell"):
        wells.well_spacing(db.Layout())
    with pytest.raises(wells.WellError, match="no cell sram16x16"):
        wells.well_spacing(pair(1900), "sram16x16")
    layout = pair(1900)
    layout.create_cell("another")
    with pytest.raises(wells.WellError, match="name one of its 2 top cells"):
        wells.well_spacing(layout)
    assert wells.well_spacing(layout, wldriver.NAME) == 1900


def test_a_well_with_no_tie_fails():
    layout = pair(1900)
    insert(layout.top_cell(), "NWell", (0, 5000, 2000, 7000))
    with pytest.raises(wells.WellError, match=r"n-well at \(0,5000;2000,7000\) is tied to no supply"):
        wells.supply_wells(layout)


# hierarchy

def hierarchical(gap, labels_in="top"):
    """The VDD and VDD_WL wells in a subcell, placed twice in a top cell with the labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    ends = [tied_well(block, box, ("Metal1", "Via1", "Metal2"))
            for box in ((0, 0, 2000, 2000), (2000 + gap, 0, 4000 + gap, 2000))]
    for index, net in enumerate(("VDD", "VDD_WL")):
        metal, (x, y) = ends[index]
        target = top if labels_in == "top" else block
        target.shapes(layer(layout, metal, "label")).insert(db.Text(net, x, y))
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Trans.M90, 0, 10000)))
    return layout


def test_wells_in_a_subcell_with_labels_in_the_top():
    # only the first placement is labelled, so the mirrored copy's wells are untied
    with pytest.raises(wells.WellError, match="tied to no supply"):
        wells.supply_wells(hierarchical(1900))
    layout = hierarchical(1900)
    top = layout.cell("top")
    for net, (x, y) in (("VDD", (-1000, 10000 + 1000)), ("VDD_WL", (-(3900 + 1000), 10000 + 1000))):
        top.shapes(layer(layout, "Metal2", "label")).insert(db.Text(net, x, y))
    found = wells.supply_wells(layout)
    assert len(found["VDD"]) == len(found["VDD_WL"]) == 2
    assert wells.check_wells(layout) == 1900


def test_labels_inside_a_subcell_are_not_the_top_cell_labels():
    with pytest.raises(wells.WellError, match="the top cell has no VDD label"):
        wells.supply_wells(hierarchical(1900, labels_in="block"))


# the row driver

def with_well(drawn, box):
    copy = db.Layout()
    copy.assign(drawn)
    copy.cell(wldriver.NAME).shapes(copy.layer(*gds_layer("NWell", "drawing"))).insert(box)
    return copy


def well_edges(drawn):
    found = wells.supply_wells(drawn)
    (vdd,), (vdd_wl,) = found["VDD"], found["VDD_WL"]
    return vdd.bbox(), vdd_wl.bbox()


def test_driver_wells_keep_nw_b1(drawn):
    assert wells.check_wells(drawn) >= RULES["NW.b1"]


def test_a_driver_well_grown_to_1795_nm_fails(drawn):
    vdd, vdd_wl = well_edges(drawn)
    grown = with_well(drawn, db.Box(vdd.right + 1795, vdd_wl.bottom, vdd_wl.left + 5, vdd_wl.top))
    assert wells.well_spacing(grown) == 1795
    with pytest.raises(wells.WellError, match="1795 nm apart"):
        wells.check_wells(grown)
    at_limit = with_well(drawn, db.Box(vdd.right + 1800, vdd_wl.bottom, vdd_wl.left + 5, vdd_wl.top))
    assert wells.check_wells(at_limit) == 1800


def test_driver_vdd_wl_well_touching_a_vdd_tap_fails(drawn):
    vdd, vdd_wl = well_edges(drawn)
    bridged = with_well(drawn, db.Box(vdd.right - 5, vdd_wl.bottom, vdd_wl.left + 5, vdd_wl.top))
    with pytest.raises(wells.WellError, match="tied to VDD and VDD_WL"):
        wells.supply_wells(bridged)


def test_a_driver_well_with_no_tie_fails(drawn):
    vdd, vdd_wl = well_edges(drawn)
    lone = with_well(drawn, db.Box(vdd.right + 200, 0, vdd.right + 1000, 800))
    with pytest.raises(wells.WellError, match="no supply"):
        wells.supply_wells(lone)


# the row driver against the array core

def boundary(cell):
    index = cell.layout().find_layer(*gds_layer("prBoundary", "boundary"))
    assert index is not None, f"{cell.name} has no prBoundary"
    return cell.bbox(index)


def stand_in(driver, core, name="wells_standin"):
    """The row driver abutting the array core's left edge, its bottom at the first word line row.

    The cells keep their own labels, and the top cell gets a copy of each supply label of both.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    core_top, driver_top = core.top_cell(), driver.top_cell()
    core_box, driver_box = boundary(core_top), boundary(driver_top)
    shift = db.Trans(core_box.left - driver_box.right, core_box.bottom + DRIVER_BOTTOM - driver_box.bottom)
    for source, trans in ((core, db.Trans()), (driver, shift)):
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for index in source.layer_indexes():
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text() and shape.text.string in SUPPLY_LABELS:
                    top.shapes(layout.layer(source.get_info(index))).insert(shape.text.transformed(trans))
    return layout


@pytest.fixture(scope="module")
def decoder_edge(drawn):
    return stand_in(drawn, array.Array().layout())


def test_driver_beside_the_core_keeps_nw_b1(decoder_edge):
    found = wells.supply_wells(decoder_edge)
    assert len(found["VDD_WL"]) == 1 and len(found["VDD"]) > 2
    assert wells.closest_wells(decoder_edge).spacing >= RULES["NW.b1"]
    core = [well for well in found["VDD"] if well.bbox().left >= 0]
    assert min(wells.polygon_distance(well, found["VDD_WL"][0]) for well in core) >= RULES["NW.b1"]


# files and the command line

def test_the_command_line_prints_the_spacing_and_passes(tmp_path, capsys):
    path = tmp_path / "pair.gds"
    pair(1800).write(str(path))
    assert wells.main(["wells", str(path)]) == 0
    out = capsys.readouterr().out
    assert "spacing 1800 nm, NW.b1 1800 nm" in out


def test_the_command_line_fails_just_past_the_limit(tmp_path, capsys):
    path = tmp_path / "pair.gds"
    pair(1795).write(str(path))
    assert wells.main(["wells", str(path), wldriver.NAME]) == 1
    assert "1795 nm apart" in capsys.readouterr().err


def test_the_module_runs_as_a_command(tmp_path):
    path = tmp_path / "pair.gds"
    pair(1795).write(str(path))
    ran = subprocess.run([sys.executable, "-m", "heavel.checks.wells", str(path)], capture_output=True, text=True)
    assert ran.returncode == 1 and "spacing 1795 nm" in ran.stdout


@pytest.mark.parametrize("name", ["missing.gds", "truncated.gds", "corrupt.gds", "not_gds.gds"])
def test_a_missing_or_garbled_gds_fails(name, capsys):
    with pytest.raises(wells.WellError):
        wells.read(CASES / name)
    assert wells.main(["wells", str(CASES / name)]) == 1
    assert "error:" in capsys.readouterr().err


def test_a_missing_cell_or_bad_arguments_fail(tmp_path):
    path = tmp_path / "pair.gds"
    pair(1900).write(str(path))
    assert wells.main(["wells", str(path), "sram16x16"]) == 1
    assert wells.main(["wells"]) == 2
