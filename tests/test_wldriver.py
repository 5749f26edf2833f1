import re

import klayout.db as db
import pytest

from heavel.cells import bitcell, sizes, wldriver
from heavel.tech import gds_layer


@pytest.fixture(scope="module")
def cell():
    return bitcell.Bitcell()


@pytest.fixture(scope="module")
def driver(cell):
    built = wldriver.WordLineDriver(cell)
    built.design()
    return built


@pytest.fixture(scope="module")
def drawn(driver):
    return driver.layout()


def devices_by_finger(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, left, gate, right, body, model, width = line.split()[:7]
            found.append((name, {left, right}, gate, body, model, width))
    return found


# schematic

def test_netlist_has_a_device_per_finger():
    lines = devices_by_finger(wldriver.netlist())
    # per row: three NAND3 NMOS and three PMOS, two final NMOS fingers and three final PMOS fingers
    assert len(lines) == wldriver.ROWS * 11 == 44
    assert wldriver.netlist().splitlines()[0] == ".subckt sram_wldriver " + " ".join(wldriver.PORTS)
    assert sum(model == "sg13_lv_nmos" for *_, model, _ in lines) == wldriver.ROWS * 5


def test_nand3_is_a_series_stack_from_wlb_to_vss_with_wlen_next_to_vss():
    lines = devices_by_finger(wldriver.netlist())
    for row in range(wldriver.ROWS):
        nmos = {gate: nets for name, nets, gate, _, model, _ in lines
                if model == "sg13_lv_nmos" and name.startswith("Xnand") and name.endswith(f"_{row}_0")}
        assert set(nmos) == {"WLEN", "PB", f"PA{row}"}
        assert "VSS" in nmos["WLEN"]
        assert f"WLB{row}" in nmos[f"PA{row}"]
        assert len(nmos["WLEN"] & nmos["PB"]) == 1 and len(nmos["PB"] & nmos[f"PA{row}"]) == 1
        pmos = [(nets, gate, body) for name, nets, gate, body, model, _ in lines
                if model == "sg13_lv_pmos" and name.startswith("Xnand") and name.endswith(f"_{row}_0")]
        assert sorted(gate for _, gate, _ in pmos) == sorted(["WLEN", "PB", f"PA{row}"])
        assert all(nets == {"VDD", f"WLB{row}"} and body == "VDD" for nets, _, body in pmos)


def test_final_pmos_is_on_vdd_wl():
    lines = devices_by_finger(wldriver.netlist())
    final = [(nets, gate, body) for name, nets, gate, body, model, _ in lines
             if name.startswith("Xfinal_p_0")]
    assert len(final) == 3
    assert all(nets == {"VDD_WL", "WL0"} and gate == "WLB0" and body == "VDD_WL" for nets, gate, body in final)
    assert not any("VDD" in nets for name, nets, *_ in lines if name.startswith("Xfinal"))


def test_widths_come_from_the_size_table():
    for key in sizes.WLDRIVER:
        changed = dict(sizes.WLDRIVER, **{key: 0.7})
        lines = devices_by_finger(wldriver.netlist(changed))
        touched = [width for name, *_, width in lines if name.startswith("X" + key)]
        assert touched and all(width == "w=0.7u" for width in touched)
        assert sum(width == "w=0.7u" for *_, width in lines) == len(touched)


def test_total_widths_per_row():
    totals = {}
    for device in wldriver.devices(0):
        totals[device.size] = totals.get(device.size, 0) + (len(device.strips) - 1) * sizes.WLDRIVER[device.size]
    assert totals == pytest.approx({"nand_n": 2.7, "nand_p": 1.35, "final_n": 1.2, "final_p": 2.7})


# layout

def test_outline_is_four_bitcell_rows(cell, driver, drawn):
    top = drawn.cell(wldriver.NAME)
    boxes = list(top.shapes(drawn.layer(*gds_layer("prBoundary", "boundary"))).each())
    assert len(boxes) == 1
    assert boxes[0].box == db.Box(0, 0, driver.width, 4 * cell.height)
    assert driver.width < 30_000


def test_word_lines_leave_on_metal3_at_the_bitcell_word_lines(cell, driver):
    cell.layout()
    (_, low, _, high), = [box for layer, box in cell.ports["WL"] if layer == "Metal3"]
    centres = [row * cell.height + (cell.height - cell.wl_centre if row % 2 else cell.wl_centre) for row in range(4)]
    assert centres == [680, 2210, 3570, 5100]
    for row, centre in enumerate(centres):
        (layer, (left, bottom, right, top)), = driver.ports[f"WL{row}"]
        assert layer == "Metal3"
        assert right == driver.width and left < right
        assert (bottom, top) == (centre - (high - low) // 2, centre + (high - low) // 2)


def test_input_lines_span_the_full_height(driver):
    for net in ("PA0", "PA1", "PA2", "PA3", "WLEN"):
        (layer, (left, bottom, right, top)), = driver.ports[net]
        assert layer == "Metal3" and (bottom, top) == (0, driver.height)
    (layer, (left, *_)), = driver.ports["PB"]
    assert layer == "Metal2" and left == 0


def test_rails_are_metal1_and_apart(driver):
    for net in ("VDD", "VSS"):
        assert [layer for layer, _ in driver.ports[net]] == ["Metal1"]
    (_, vdd), = driver.ports["VDD"]
    shapes = dict(driver.ports["VDD_WL"])
    assert sorted(shapes) == ["Metal1", "Metal3"]
    assert vdd[2] < shapes["Metal1"][0]


def test_vdd_wl_climbs_to_a_full_height_metal3_line_over_its_rail(driver):
    shapes = dict(driver.ports["VDD_WL"])
    left, bottom, right, top = shapes["Metal3"]
    assert (bottom, top) == (0, driver.height)
    assert shapes["Metal1"][0] < left < right < shapes["Metal1"][2]


def test_every_port_is_labelled_and_nothing_else(drawn):
    top = drawn.cell(wldriver.NAME)
    names = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(drawn.layer(*gds_layer(layer, "label"))).each():
            names.append(shape.text.string)
    assert sorted(names) == sorted(wldriver.PORTS + ("VDD_WL",))


def test_lef_size_is_the_outline(driver):
    from heavel.views import lef

    text = lef.macro(wldriver.NAME, driver.width, driver.height, driver.ports, driver.obstructions())
    assert re.search(r"SIZE 25\.610 BY 5\.780 ;", text)


def test_lanes_take_the_free_track_nearest_each_word_line(cell):
    frame = wldriver.Frame(cell)
    assert sorted(frame.lanes.values()) == sorted(wldriver.LANE_TRACKS)
    for row, track in frame.lanes.items():
        distance = abs(frame.y(track) - frame.word_line(row))
        assert all(distance <= abs(frame.y(other) - frame.word_line(row)) for other in frame.lanes.values())


def test_series_nodes_are_jumpered_and_nothing_else():
    assert wldriver.jumpers(2) == {"A2", "B2"}
