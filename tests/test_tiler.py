from collections import Counter

import numpy as np
import pytest

from heavel.cells import array, bitcell, strap
from heavel.primitives import WELL_STRAP, Tiling, tile


@pytest.fixture(scope="module")
def parts():
    layout, cells = array.tiling()
    return layout, cells


def tiling(parts, rows, columns, period, **changes):
    layout, cells = parts
    options = dict(cell=cells[bitcell.NAME].template, rows=rows, columns=columns, strap=cells[strap.NAME].template,
                   period=period, dummy_strap=cells[strap.TIED_NAME].template, strap_rows=layout.strap_rows,
                   column_nets=("BL", "BLB"), row_nets=("WL",), shared_nets=("VDD", "VSS"), ties=array.TIES)
    options.update(changes)
    return Tiling(**options)


def test_two_by_two_counts_and_mirroring(parts):
    layout = tiling(parts, 2, 2, 2)
    slots = layout.slots()
    kinds = Counter((slot.row_kind, slot.column_kind) for slot in slots)
    # columns: strap, dummy, 0, 1, dummy, strap; rows: strap row, dummy, 0, 1, dummy, strap row
    assert kinds == {("cell", "cell"): 4, ("cell", "dummy"): 4, ("cell", "strap"): 4, ("dummy", "cell"): 4,
                     ("dummy", "dummy"): 4, ("dummy", "strap"): 4, ("strap", "cell"): 4, ("strap", "dummy"): 4,
                     ("strap", "strap"): 4}
    cells = {(slot.row, slot.column): slot.transform for slot in slots if slot.row_kind != "strap" and slot.column_kind != "strap"}
    assert cells[(0, 0)] == "R0" and cells[(0, 1)] == "MY" and cells[(1, 0)] == "MX" and cells[(1, 1)] == "R180"
    assert cells[(-1, -1)] == "R180" and cells[(2, 2)] == "R0" and cells[(-1, 0)] == "MX" and cells[(0, -1)] == "MY"
    straps = {slot.row: slot.transform for slot in slots if slot.column_kind == "strap" and slot.row_kind != "strap"}
    assert straps == {-1: "MX", 0: "R0", 1: "MX", 2: "R0"}
    rows = [slot.transform for slot in slots if slot.row_kind == "strap" and slot.column_kind == "strap"]
    assert rows == ["R0", "R0", "MX", "MX"]
    assert {slot.part.template.name for slot in slots if slot.row_kind == "dummy" and slot.column_kind == "strap"} == {strap.TIED_NAME}


def test_two_by_two_design_fills_the_slots_and_names_the_pins(parts):
    layout, cells = parts
    small = tiling(parts, 2, 2, 2)
    design = tile(small, "tile2x2")
    width, height = cells[bitcell.NAME].width, cells[bitcell.NAME].height
    band = cells[strap.NAME].width
    assert len(design.instances) + len(design.virtual_instances) == 36
    pins = {pin.netname: np.sort(np.asarray(pin.xy), axis=0) for pin in design.pins.values()}
    assert sorted(pins) == ["BL0", "BL1", "BLB0", "BLB1", "VDD", "VSS", "WL0", "WL1"]

    # bit lines on the bitcell's Metal2 x, mirrored in column 1; word lines at the row pitch
    first = band + width
    assert pins["BL0"][:, 0].tolist() == [first + 320, first + 520]
    assert pins["BLB0"][:, 0].tolist() == [first + width - 520, first + width - 320]
    assert pins["BL1"][:, 0].tolist() == [first + 2 * width - 520, first + 2 * width - 320]
    strap_row = small.strap_rows["cell"].size[1]
    wl = cells[bitcell.NAME].template.pins()["WL"].xy[:, 1]
    assert pins["WL0"][:, 1].tolist() == (strap_row + height + wl).tolist()
    assert pins["WL1"][:, 1].tolist() == sorted((strap_row + 3 * height - wl).tolist())
    assert pins["WL0"][0][0] == 0 and pins["BL0"][0][1] == 0


def test_sixteen_by_sixteen(parts):
    layout, cells = parts
    design = tile(layout, "tile16")
    placed = list(design.instances.values()) + list(design.virtual_instances.values())
    names = Counter(instance.cellname for instance in placed)
    assert names[bitcell.NAME] == 18 * 18 and names[strap.NAME] == 3 * 16 and names[strap.TIED_NAME] == 3 * 2
    assert sum(count for name, count in names.items() if name.startswith(WELL_STRAP.name)) == 2 * 21

    width, height = cells[bitcell.NAME].width, cells[bitcell.NAME].height
    band = cells[strap.NAME].width
    pins = {pin.netname: np.sort(np.asarray(pin.xy), axis=0) for pin in design.pins.values()}
    for column in range(16):
        # a strap column before the dummy column and after column 7
        left = band + width * (column + 1) + (band if column >= 8 else 0)
        mirrored = column % 2 == 1
        low, high = (width - 520, width - 320) if mirrored else (320, 520)
        assert pins[f"BL{column}"][:, 0].tolist() == [left + low, left + high]
    rows = [np.mean(pins[f"WL{row}"][:, 1]) for row in range(16)]
    assert np.allclose(np.diff(rows)[::2], np.diff(rows)[::2][0]) and np.allclose(np.diff(rows[::2]), 2 * height)


def test_zero_rows_fails(parts):
    with pytest.raises(ValueError, match="rows"):
        tiling(parts, 0, 2, 2)


def test_odd_rows_fail(parts):
    with pytest.raises(ValueError, match="even"):
        tiling(parts, 3, 2, 2)


def test_period_that_does_not_divide_the_columns_fails(parts):
    with pytest.raises(ValueError, match="does not divide"):
        tiling(parts, 2, 6, 4)


def test_object_that_is_not_a_template_fails(parts):
    with pytest.raises(TypeError, match="template"):
        tiling(parts, 2, 2, 2, cell="sram_bitcell")
    with pytest.raises(TypeError, match="template"):
        tiling(parts, 2, 2, 2, strap=object())


def test_part_of_the_wrong_width_fails(parts):
    layout, cells = parts
    rows = dict(layout.strap_rows)
    rows["strap"] = rows["cell"]
    with pytest.raises(ValueError, match="wide"):
        tiling(parts, 2, 2, 2, strap_rows=rows).grid()


def test_missing_tie_fails(parts):
    with pytest.raises(ValueError, match="tie"):
        tiling(parts, 2, 2, 2, ties={"BL": "VDD", "BLB": "VDD"})


def test_dummy_nets_follow_the_ties(parts):
    layout = tiling(parts, 2, 2, 2)
    nets = {(slot.row, slot.column): layout.nets(slot, bitcell.PORTS) for slot in layout.slots()
            if slot.part.template.name == bitcell.NAME}
    assert nets[(0, 1)] == {"BL": "BL1", "BLB": "BLB1", "WL": "WL0", "VDD": "VDD", "VSS": "VSS"}
    assert nets[(-1, 1)] == {"BL": "BL1", "BLB": "BLB1", "WL": "VSS", "VDD": "VDD", "VSS": "VSS"}
    assert nets[(1, 2)] == {"BL": "VDD", "BLB": "VDD", "WL": "WL1", "VDD": "VDD", "VSS": "VSS"}
    assert nets[(2, -1)] == {"BL": "VDD", "BLB": "VDD", "WL": "VSS", "VDD": "VDD", "VSS": "VSS"}


def test_a_cell_of_another_kind_is_tiled_the_same(parts):
    # the tiler knows nothing of the SRAM: any template with the named pins tiles
    layout, cells = parts
    small = tiling(parts, 2, 2, 1, column_nets=("BL",), row_nets=(), shared_nets=(), ties={"BL": "VDD"})
    design = tile(small, "other")
    assert sorted(pin.netname for pin in design.pins.values()) == ["BL0", "BL1"]
    assert [kind for kind, _ in small.column_order()] == ["strap", "dummy", "cell", "strap", "cell", "dummy", "strap"]
