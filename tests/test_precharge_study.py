"""The precharge study's pass decision and least passing time, on synthetic tables and run folders."""

import importlib.util
from pathlib import Path

import numpy as np
import postscript
import pytest

from heavel import slice, wrdata

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "runs" / "2026-12-24-column-timing"
VDD = 1.08
STEP = 5e-12
PS = 1e-12


def load(name):
    spec = importlib.util.spec_from_file_location(f"precharge_study_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


precharge = load("precharge")
summary = load("summary")


# synthetic runs
# The deck's default timing: cycles start at PRE_B falling, 0.3 ns and then every 2.5 ns.
# PRE_B rises 550 ps into the cycle, WLEN 650 ps and the word line 100 ps after WLEN, and
# WLEN is high for 1.6 ns. Edges are 50 ps between the rails, times are at the 50 % points.

START = 300 * PS
PERIOD = 2500 * PS
EDGE = 50 * PS
PRECHARGE = 550 * PS
SETUP = 100 * PS
PULSE = 1600 * PS
DELAY = 100 * PS


def pulse(time, rise, fall):
    return VDD * np.clip(np.minimum((time - rise) / EDGE, (fall - time) / EDGE) + 0.5, 0.0, 1.0)


def levels(time, start, moves):
    """A wave from start that moves to each (time, level) in moves over 20 ps."""
    points = [(0.0, start)]
    for moment, level in sorted(moves):
        points += [(moment - 10 * PS, points[-1][1]), (moment + 10 * PS, level)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def planned_wordlines():
    return {row: tuple(index for index, (_, wanted, _) in enumerate(precharge.PLAN) if wanted == row)
            for row in precharge.WORDLINES}


def synthetic(held=None, swing=None, upsets=None, enables=len(precharge.PLAN), wordlines=None):
    """Table of the deck's plan.

    held maps a read's cycle to the level of Q after WLEN falls, as a fraction of VDD.
    swing maps a written row to its final q - qb, as a fraction of VDD, and upsets maps a row
    to the cycle in which it flips without being written. enables is the number of WLEN
    pulses, and wordlines maps a row to the cycles it rises in.
    """
    held, swing, upsets = held or {}, swing or {}, upsets or {}
    wordlines = planned_wordlines() | (wordlines or {})
    time = np.arange(precharge.POINTS) * STEP
    starts = [START + index * PERIOD for index in range(len(precharge.PLAN) + 1)]
    table = {"scale": time}

    # control
    table["v(pre_b)"] = sum(pulse(time, start + PRECHARGE, after) for start, after in zip(starts, starts[1:]))
    table["v(wlen)"] = sum(pulse(time, start + PRECHARGE + SETUP, start + PRECHARGE + SETUP + PULSE)
                           for start in starts[:enables])
    for row in precharge.WORDLINES:
        table[f"v(wl{row})"] = sum((pulse(time, starts[index] + PRECHARGE + SETUP + DELAY,
                                          starts[index] + PRECHARGE + SETUP + DELAY + PULSE)
                                    for index in wordlines[row]), np.zeros_like(time))

    # Q settles 300 ps after WLEN rises and keeps its level to the next cycle
    moves = [(start + PRECHARGE + SETUP + 300 * PS, held.get(index, bit) * VDD)
             for index, (start, (_, _, bit)) in enumerate(zip(starts, precharge.PLAN))]
    table["v(q)"] = levels(time, 0.0, moves)
    table["v(bl)"] = table["v(blb)"] = np.full_like(time, VDD)

    # cells flip 80 ps after their word line rises
    for row in range(precharge.ROWS):
        bit = precharge.INITIAL[row]
        flips = []
        for index, (operation, wanted, written) in enumerate(precharge.PLAN):
            if upsets.get(row) == index:
                written = 1 - bit
            elif operation != "write" or wanted != row:
                continue
            flips.append((starts[index] + PRECHARGE + SETUP + DELAY + 80 * PS, written))
            bit = written
        size = swing.get(row, 1.0)
        ends = [(moment, size if value else -size) for moment, value in flips]
        table[f"v(xr{row}.q)"] = levels(time, VDD * precharge.INITIAL[row],
                                        [(moment, VDD * (1 + end) / 2) for moment, end in ends])
        table[f"v(xr{row}.qb)"] = levels(time, VDD * (1 - precharge.INITIAL[row]),
                                         [(moment, VDD * (1 - end) / 2) for moment, end in ends])
    return table


def write_table(table, folder):
    header = " " + " ".join(f"{name:<16}" for name in ["time"] + precharge.COLUMNS)
    columns = [table["scale"]] + [table[name] for name in precharge.COLUMNS]
    np.savetxt(folder / precharge.TABLE, np.column_stack(columns), fmt="% .9e", header=header, comments="")
    return folder


def decide(tmp_path, **changes):
    return precharge.figures(write_table(synthetic(**changes), tmp_path), VDD)


def post(folder):
    return postscript.run(STUDY / "precharge.py", folder, VDD, timeout=60)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write_table(synthetic(), tmp_path_factory.mktemp("clean"))


# the synthetic run itself

def test_the_synthetic_run_has_the_deck_shape():
    table = synthetic()
    assert len(table["scale"]) == precharge.POINTS
    assert table["scale"][-1] == pytest.approx(17e-9)
    enables = slice.pulses(table["scale"], table["v(wlen)"], VDD / 2, "WLEN")
    assert enables[3][0] == pytest.approx(START + 3 * PERIOD + 650 * PS, abs=0.1 * PS)
    assert enables[3][1] - enables[3][0] == pytest.approx(PULSE, abs=0.1 * PS)


# clean run

def test_a_clean_run_passes(clean):
    assert precharge.figures(clean, VDD) == {"pass": 1, "wrong_reads": 0, "wrong_cells": 0,
                                             "first_failed_cycle": -1}


def test_post_prints_the_figures_of_a_clean_run(clean):
    done = post(clean)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:4] == ["pass = 1.00", "wrong_reads = 0.00", "wrong_cells = 0.00",
                                           "first_failed_cycle = -1.00"]


# reads
# cycle 1 reads a 1 from row 2, cycle 3 a 0 from row 4

@pytest.mark.parametrize("cycle, level, passes", [(1, 0.49, False), (1, 0.51, True),
                                                  (3, 0.51, False), (3, 0.49, True)])
def test_held_q_is_judged_against_half_the_supply(tmp_path, cycle, level, passes):
    figures = decide(tmp_path, held={cycle: level})
    assert figures["pass"] == int(passes)
    assert figures["wrong_reads"] == int(not passes)
    assert figures["wrong_cells"] == 0
    assert figures["first_failed_cycle"] == (-1 if passes else cycle)


def test_q_that_dips_while_held_is_a_wrong_read(tmp_path):
    # the read of cycle 1 is held from 4.85 ns until WLEN rises at 5.75 ns
    table = synthetic()
    dip = (table["scale"] > 5.0e-9) & (table["scale"] < 5.1e-9)
    table["v(q)"] = np.where(dip, 0.3 * VDD, table["v(q)"])
    figures = precharge.figures(write_table(table, tmp_path), VDD)
    assert figures == {"pass": 0, "wrong_reads": 1, "wrong_cells": 0, "first_failed_cycle": 1}


def test_only_the_wrong_reads_count(tmp_path):
    figures = decide(tmp_path, held={3: 1.0, 5: 0.0})
    assert figures == {"pass": 0, "wrong_reads": 2, "wrong_cells": 0, "first_failed_cycle": 3}


# cells
# row 1 is written 0 in cycle 0 and row 3 is written 1 in cycle 2

@pytest.mark.parametrize("row, cycle", [(1, 0), (3, 2)])
@pytest.mark.parametrize("size, passes", [(0.49, False), (0.51, True)])
def test_a_written_cell_must_end_past_half_the_supply(tmp_path, row, cycle, size, passes):
    figures = decide(tmp_path, swing={row: size})
    assert figures["pass"] == int(passes)
    assert figures["wrong_cells"] == int(not passes)
    assert figures["wrong_reads"] == 0
    assert figures["first_failed_cycle"] == (-1 if passes else cycle)


@pytest.mark.parametrize("row, cycle", [(4, 3), (2, 1), (7, 5)])
def test_a_cell_upset_by_an_access_fails(tmp_path, row, cycle):
    figures = decide(tmp_path, upsets={row: cycle})
    assert figures == {"pass": 0, "wrong_reads": 0, "wrong_cells": 1, "first_failed_cycle": cycle}


# tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.TableError, match="no such table"):
        precharge.figures(tmp_path, VDD)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "no such table" in done.stderr


@pytest.mark.parametrize("keep", [0, 1700, precharge.POINTS - 1])
def test_a_truncated_table_fails(clean, tmp_path, keep):
    lines = (clean / precharge.TABLE).read_text().splitlines(keepends=True)
    (tmp_path / precharge.TABLE).write_text("".join(lines[:keep + 1]))
    with pytest.raises(wrdata.TableError):
        precharge.figures(tmp_path, VDD)


def test_post_fails_on_a_truncated_table(clean, tmp_path):
    lines = (clean / precharge.TABLE).read_text().splitlines(keepends=True)
    (tmp_path / precharge.TABLE).write_text("".join(lines[:-1]))
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("precharge: ")


# schedule

def test_a_missing_wlen_pulse_fails(tmp_path):
    with pytest.raises(slice.SliceError, match="WLEN has 5 pulses, the plan 6 cycles"):
        decide(tmp_path, enables=5)


@pytest.mark.parametrize("wordlines, message", [
    ({4: ()}, "WL4 has 0 pulses, the plan 1"),
    ({2: (1, 4)}, "WL2 has 2 pulses, the plan 1"),
    ({1: (0,)}, "WL1 has 1 pulses, the plan 2"),
    ({2: (3,), 4: (1,)}, "WL2 does not rise inside WLEN of cycle 1"),
])
def test_word_lines_off_the_plan_fail(tmp_path, wordlines, message):
    with pytest.raises(slice.SliceError, match=message):
        decide(tmp_path, wordlines=wordlines)


# summary: least grid time from which every greater time passes
# tt of the hold sweep: -500 fails, -490 to -470 pass, -460 to -400 fail, and the rest pass

HOLD_TT = {time: time >= -390 or -490 <= time <= -470 for time in range(-500, 260, 10)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_skips_a_passing_stretch_below_a_failure(order):
    passed = dict(sorted(HOLD_TT.items())[::order])
    assert summary.least(passed) == -390


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("passed, least", [
    ({60: False, 280: False, 290: True, 300: True, 550: True}, 290),
    ({60: True, 70: True, 80: True}, 60),
    ({60: True, 70: True, 80: False}, None),
    ({60: False, 70: None, 80: True, 90: None}, 80),
])
def test_least_in_both_orders(order, passed, least):
    assert summary.least(dict(list(passed.items())[::order])) == least


def run_folder(root, corner, value, passed):
    folder = root / "spec" / "precharge" / f"{corner}_precharge_ps_{value:.1f}_vdd_1.08"
    folder.mkdir(parents=True)
    if passed is not None:
        (folder / "post.log").write_text(f"pass = {int(passed)}.00\nwrong_reads = {int(not passed)}.00\n")


def test_summary_reads_run_folders_and_names_the_longest_corner(tmp_path, capsys):
    # folder names sort 100 before 60, so the order on disk is not the order of the grid
    for value in range(60, 130, 10):
        run_folder(tmp_path, "tt", value, value >= 80)
        run_folder(tmp_path, "ss", value, None if value == 110 else value >= 100)
    name, fixed, results = summary.sweep(tmp_path)
    assert name == "precharge_ps" and fixed == {}
    assert summary.least(results["tt"]) == 80
    assert summary.least(results["ss"]) == 100
    assert results["ss"][110.0] is None

    assert summary.main([tmp_path]) == 0
    printed = capsys.readouterr().out
    assert "longest at ss: 100 ps" in printed
    assert [line.split()[:2] + line.split()[-3:] for line in printed.splitlines()[1:3]] == [
        ["tt", "60", "80", "-", "-"], ["ss", "60", "100", "-", "110"]]
