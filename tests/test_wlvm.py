import math
import shutil
from pathlib import Path

import pytest

from heavel import wlvm
from heavel.wlvm import Margin, SearchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wlvm"
VDD = 1.2
VDD_MV = 1200
LAST = VDD_MV // wlvm.DELTA_MV


def steps(first_fail, after=()):
    """Written below first_fail, failed at it, then the given results of later steps."""
    table = {step: True for step in range(first_fail)}
    table[first_fail] = False
    table.update({first_fail + 1 + index: written for index, written in enumerate(after)})
    return table


def reordered(mapping):
    return dict(reversed(list(mapping.items())))


# unequal cells

# Cell b writes again at one step after its first failure, and cell c stops at its first
# failure. Every cell must keep its own first failing step.
UNEQUAL = {"a": steps(10), "b": steps(4, after=[False, True, False, False, False, False]), "c": steps(7)}
EXPECTED = {"a": Margin(100, 90, 10), "b": Margin(40, 30, 4), "c": Margin(70, 60, 7)}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_unequal_cells_keep_their_own_first_failure(order):
    table = UNEQUAL if order == "as written" else reordered(UNEQUAL)
    margins = wlvm.search(table, VDD_MV)
    assert margins == EXPECTED, "per-cell WLVM does not follow the first failing step of each cell"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_lesser_transition_is_taken_in_both_orders(order):
    zero_to_one = wlvm.search({"a": steps(10), "b": steps(3)}, VDD_MV)
    one_to_zero = wlvm.search({"a": steps(6), "b": steps(8)}, VDD_MV)
    if order == "reversed":
        zero_to_one, one_to_zero = reordered(zero_to_one), reordered(one_to_zero)
    margins = wlvm.cell_margins(zero_to_one, one_to_zero)
    assert margins["a"].wlvm_mv == 50 and margins["a"].worst is margins["a"].one_to_zero
    assert margins["b"].wlvm_mv == 20 and margins["b"].worst is margins["b"].zero_to_one
    assert (margins["a"].zero_to_one.wlvm_mv, margins["b"].one_to_zero.wlvm_mv) == (90, 70)


def test_transitions_with_different_cells_raise():
    with pytest.raises(SearchError, match="same cells"):
        wlvm.cell_margins(wlvm.search({"a": steps(3)}, VDD_MV), wlvm.search({"b": steps(3)}, VDD_MV))


@pytest.mark.parametrize("cells", [["a", "b", "c"], ["c", "b", "a"]])
def test_word_takes_its_least_cell_in_both_orders(cells):
    margins = wlvm.search(UNEQUAL, VDD_MV)
    assert wlvm.word_margin(margins, cells) == 30
    assert wlvm.word_margin(margins, cells[:1]) == margins[cells[0]].wlvm_mv


@pytest.mark.parametrize("cells", [[], ["a", "z"]])
def test_word_without_margins_raises(cells):
    with pytest.raises(SearchError):
        wlvm.word_margin(wlvm.search(UNEQUAL, VDD_MV), cells)


# ends of the search

@pytest.mark.parametrize("first_fail, doc_mv, wlvm_mv", [(10, 100, 90), (0, 0, -10), (1, 10, 0), (LAST, 1200, 1190)])
def test_judged_figure_is_one_step_below_the_first_failure(first_fail, doc_mv, wlvm_mv):
    assert wlvm.search({"a": steps(first_fail)}, VDD_MV)["a"] == Margin(doc_mv, wlvm_mv, first_fail)


def test_a_cell_that_writes_down_to_zero_volts_raises():
    table = {"a": steps(5), "b": {step: True for step in range(LAST + 1)}}
    with pytest.raises(SearchError, match="no failing step down to VDD_WL = 0 for b"):
        wlvm.search(table, VDD_MV)


def test_a_table_that_stops_before_any_failure_raises():
    with pytest.raises(SearchError, match="step 4 is missing"):
        wlvm.search({"a": {step: True for step in range(4)}}, VDD_MV)


@pytest.mark.parametrize("table", [
    {},
    {"a": {}},
    {"a": {0: True, 1: True, 3: False}},
    {"a": steps(3), "b": {0: True, 2: False}},
    {"a": {0: True, 1: 0}},
    {"a": {0: True, 1: "0"}},
    {"a": {0: True, 1.0: False}},
    {"a": {-1: True, 0: False}},
    {"a": {**{step: True for step in range(LAST + 1)}, LAST + 1: False}},
])
def test_empty_gapped_or_badly_typed_tables_raise(table):
    with pytest.raises(SearchError):
        wlvm.search(table, VDD_MV)


@pytest.mark.parametrize("vdd_mv", [0, -1200, 1205, 1200.5, math.nan, True])
def test_a_supply_off_the_step_grid_raises(vdd_mv):
    with pytest.raises(SearchError):
        wlvm.search({"a": steps(3)}, vdd_mv)


# text tables

TABLE = """cell transition step written
a 0to1 0 1
a 0to1 1 0
b 0to1 0 0
a 1to0 0 1
a 1to0 1 1
a 1to0 2 0
b 1to0 0 0
"""


def test_text_table_is_parsed_per_transition():
    tables = wlvm.parse_table(TABLE)
    assert tables == {"0to1": {"a": {0: True, 1: False}, "b": {0: False}},
                      "1to0": {"a": {0: True, 1: True, 2: False}, "b": {0: False}}}
    margins = wlvm.cell_margins(wlvm.search(tables["0to1"], VDD_MV), wlvm.search(tables["1to0"], VDD_MV))
    assert (margins["a"].wlvm_mv, margins["b"].wlvm_mv) == (0, -10)


@pytest.mark.parametrize("text", [
    "",
    "cell transition step written\n",
    "cell step transition written\na 0to1 0 0\n",
    "a 0to1 0 0\n",
    "cell transition step written\na 0to1 0\n",
    "cell transition step written\na 0to1 0 0 0\n",
    "cell transition step written\na 0to2 0 0\n",
    "cell transition step written\na 0to1 0 2\n",
    "cell transition step written\na 0to1 x 0\n",
    "cell transition step written\na 0to1 1.0 0\n",
    "cell transition step written\na 0to1 -1 0\n",
    "cell transition step written\na 0to1 0 1\na 0to1 0 0\n",
])
def test_empty_garbled_or_duplicate_text_tables_raise(text):
    with pytest.raises(SearchError):
        wlvm.parse_table(text)


# read-back decision

@pytest.mark.parametrize("volts, value", [(0.901, 1), (1.2, 1), (0.299, 0), (0.0, 0), (-0.01, 0)])
def test_full_swing_outputs_decide(volts, value):
    assert wlvm.decide(volts, VDD) == value


@pytest.mark.parametrize("volts, vdd", [(0.899, VDD), (0.301, VDD), (0.6, VDD), (math.nan, VDD),
                                        (math.inf, VDD), (1.0, math.nan), (0.0, 0.0)])
def test_undecided_or_not_a_number_raises(volts, vdd):
    with pytest.raises(SearchError):
        wlvm.decide(volts, vdd)


# bench raw files

@pytest.mark.parametrize("case, figures", [
    ("one_to_zero_lesser.txt", {"wlvm_0to1_mv": 110, "wlvm_1to0_mv": 80, "wlvm_mv": 80, "wlvm_doc_mv": 90}),
    ("zero_to_one_lesser.txt", {"wlvm_0to1_mv": 40, "wlvm_1to0_mv": 150, "wlvm_mv": 40, "wlvm_doc_mv": 50}),
])
def test_bench_figures_take_the_lesser_transition(case, figures):
    assert wlvm.bench_figures(CASES / case, VDD) == figures


def test_raw_file_is_read_per_transition_and_from_its_run_folder(tmp_path):
    shutil.copyfile(CASES / "one_to_zero_lesser.txt", tmp_path / wlvm.STEPS)
    tables = wlvm.read_steps(tmp_path, VDD)
    assert tables["0to1"] == {"cut": steps(12)}
    assert tables["1to0"] == {"cut": steps(9)}


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "No such file"),
    ("truncated.txt", "not 6 numbers"),
    ("restore_failed.txt", "restored to 0, not 1"),
    ("ends_passing.txt", "does not end at its first failing step"),
    ("vdd_wl_off.txt", "does not belong to step 6"),
    ("no_one_to_zero.txt", "no steps for transition 1to0"),
])
def test_bad_raw_files_raise(case, message):
    with pytest.raises(SearchError, match=message):
        wlvm.bench_figures(CASES / case, VDD)


def edited(tmp_path, line, fields):
    """The good raw file with some fields of one line replaced."""
    lines = (CASES / "one_to_zero_lesser.txt").read_text().splitlines()
    row = lines[line].split()
    for index, value in fields.items():
        row[index] = value
    lines[line] = " ".join(row)
    path = tmp_path / wlvm.STEPS
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line, fields, message", [
    (3, {1: "2.5"}, "step 2.5 where step 2 is due"),
    (3, {1: "3"}, "step 3 where step 2 is due"),
    (3, {0: "1"}, "step 2 where step 0 is due"),
    (16, {0: "0"}, "transition 0 out of place"),
    (3, {0: "2"}, "transition 2 out of place"),
    (3, {5: "0.6"}, "undecided"),
    (3, {4: "0.0", 5: "0.0"}, "does not end at its first failing step"),
    (3, {5: "nan"}, "not 6 numbers"),
    (3, {3: "0.6"}, "undecided"),
    (3, {4: "0.6"}, "undecided"),
    (3, {5: "0.0"}, "Q reads 0 while the cell holds 1"),
    (3, {4: "0.0"}, "Q reads 1 while the cell holds 0"),
    (16, {5: "1.2"}, "Q reads 1 while the cell holds 0"),
])
def test_raw_files_the_deck_cannot_have_written_raise(tmp_path, line, fields, message):
    with pytest.raises(SearchError, match=message):
        wlvm.read_steps(edited(tmp_path, line, fields), VDD)


def test_raw_file_with_a_wrong_header_raises(tmp_path):
    path = tmp_path / wlvm.STEPS
    path.write_text((CASES / "one_to_zero_lesser.txt").read_text().replace("restored stored q", "q stored restored"))
    with pytest.raises(SearchError, match="does not start with"):
        wlvm.read_steps(path, VDD)
