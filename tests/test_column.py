import re
from dataclasses import replace

import klayout.db as db
import pytest

from heavel.cells import bitcell, column, sizes
from heavel.tech import gds_layer


@pytest.fixture(scope="module")
def cell():
    return bitcell.Bitcell()


@pytest.fixture(scope="module")
def slice_(cell):
    return column.Column(cell)


@pytest.fixture(scope="module")
def drawn(slice_):
    return slice_.layout()


# schematic

def test_netlist_has_a_device_per_finger():
    lines = [line for line in column.netlist().splitlines() if line.startswith("X")]
    assert len(lines) == sum(len(row.strips) - 1 for row in column.ROWS) == 28
    assert column.netlist().splitlines()[0] == ".subckt sram_column " + " ".join(column.PORTS)


def test_netlist_takes_widths_from_the_size_table():
    wider = dict(sizes.COLUMN, write=0.9)
    lines = [line for line in column.netlist(wider).splitlines() if line.startswith("Xwrite_")]
    assert lines and all("w=0.9u" in line for line in lines)


def test_write_driver_is_gated_by_data_we_and_wlen():
    devices = {}
    for line in column.netlist().splitlines():
        if line.startswith("X"):
            name, drain, gate, source = line.split()[:4]
            devices.setdefault(gate, set()).add(frozenset((drain, source)))
    assert frozenset(("BL", "T")) in devices["DB"]
    assert frozenset(("BLB", "T")) in devices["D"]
    assert frozenset(("T", "U")) in devices["WE"]
    assert frozenset(("U", "VSS")) in devices["WLEN"]


# layout

def test_outline_is_the_bitcell_width(cell, slice_, drawn):
    top = drawn.cell(column.NAME)
    boxes = list(top.shapes(drawn.layer(*gds_layer("prBoundary", "boundary"))).each())
    assert len(boxes) == 1
    assert boxes[0].box == db.Box(0, 0, cell.width, slice_.height)


def test_bit_lines_leave_on_the_bitcell_lines(cell, slice_):
    half = 100
    for net, x in (("BL", cell.xn), ("BLB", cell.width - cell.xn)):
        (layer, (left, bottom, right, top)), = slice_.ports[net]
        assert layer == "Metal2"
        assert (left, right, top) == (x - half, x + half, slice_.height)


def test_only_port_labels_in_the_top_cell(drawn):
    top = drawn.cell(column.NAME)
    names = set()
    for layer in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(drawn.layer(*gds_layer(layer, "label"))).each():
            names.add(shape.text.string)
    assert names == set(column.PORTS)


def test_lef_size_is_the_outline(slice_):
    from heavel.views import lef

    text = lef.macro(column.NAME, slice_.width, slice_.height, slice_.ports, slice_.obstructions())
    assert re.search(r"SIZE 3\.800 BY 19\.800 ;", text)


# routing plan

def test_metal2_spacing_just_past_the_rule(cell):
    frame = column.Frame(cell)
    plan = column.Plan(frame)
    y = 3
    plan.take(column.Route("A", [], {y: (1000, 1500)}))
    # segment ends reach REACH past the vias, so the gap between shapes is low - REACH - (1500 + REACH)
    close = 1500 + 2 * column.REACH + column.SPACE - 5
    assert not plan.fits(column.Route("B", [], {y: (close, close + 500)}))
    assert plan.fits(column.Route("B", [], {y: (close + 5, close + 505)}))
    assert plan.fits(column.Route("A", [], {y: (close, close + 500)}))


def test_metal2_overlap_fails_in_either_order(cell):
    frame = column.Frame(cell)
    for first, second in (((500, 1500), (1200, 2000)), ((1200, 2000), (500, 1500))):
        plan = column.Plan(frame)
        plan.take(column.Route("A", [], {5: first}))
        assert not plan.fits(column.Route("B", [], {5: second}))


def test_metal3_trunks_keep_their_spacing(cell):
    frame = column.Frame(cell)
    plan = column.Plan(frame)
    plan.take(column.Route("A", [], {1: (1000, 1500), 3: (1000, 1500)}, 2, (1, 3)))
    # the next track up is 410 nm away, under the 2 x REACH + SPACE that two trunks need
    assert not plan.fits(column.Route("B", [], {4: (1000, 1500), 6: (1000, 1500)}, 2, (4, 6)))
    assert plan.fits(column.Route("B", [], {5: (1000, 1500), 6: (1000, 1500)}, 2, (5, 6)))


def test_segments_stay_off_the_outline(cell):
    frame = column.Frame(cell)
    plan = column.Plan(frame)
    assert not plan.fits(column.Route("A", [], {5: (0, 600)}))
    assert not plan.fits(column.Route("A", [], {5: (frame.width - 600, frame.width)}))


def test_widen_meets_metal_area(cell):
    frame = column.Frame(cell)
    low, high = column._widen(2000, 2000, frame)
    assert high - low + 2 * column.REACH >= column.MIN_LENGTH
    low, high = column._widen(frame.width - column.SPACE // 2 - column.REACH, frame.width - 400, frame)
    assert high <= frame.width - column.SPACE // 2 - column.REACH
    assert high - low + 2 * column.REACH >= column.MIN_LENGTH


def test_every_net_is_routed(slice_):
    nets = {terminal.net for terminal in column.terminals()}
    assert nets == set(slice_.plan.routes)


def test_facing_gates_join_only_on_one_net():
    _, links = column.gate_groups()
    by_row = {(row.row, column_): row.gate for row in column.ROWS
              for column_ in range(row.column + 1, row.column + len(row.strips))}
    for stack, column_, net in links:
        assert by_row[(f"n{stack}", column_)] == by_row[(f"p{stack}", column_)] == net


def test_a_net_without_an_order_fails():
    rows = column.ROWS + (column.Row("extra", "nmos", "write", "EXTRA", ("VSS", "EXTRA2"), "n1", 4),)
    with pytest.raises(column.RouteError, match="no routing order"):
        column.route_all(column.Frame(bitcell.Bitcell()), rows)


def test_a_crowded_floorplan_fails(cell):
    # three nets interleaved along one row need three tracks where the row has two
    rows = (column.Row("crowd", "nmos", "write", "N1", ("T", "U", "P1", "T", "U", "P1", "T"), "n0", 0),)
    with pytest.raises(column.RouteError, match="can't be routed"):
        column.route_all(column.Frame(cell), rows)


def test_two_interleaved_nets_fit_one_row(cell):
    rows = (column.Row("pair", "nmos", "write", "N1", ("T", "U", "T", "U", "T"), "n0", 0),)
    plan = column.route_all(column.Frame(cell), rows)
    assert {"T", "U"} <= set(plan.routes)
