"""The WLVM study's summary of two signoff runs, on small per-seed tables."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "runs" / "2026-12-24-wlvm"
CASES = ROOT / "tests" / "cases" / "wlvm_study"
SAMPLES = 3


def load():
    spec = importlib.util.spec_from_file_location("wlvm_study_summary", STUDY / "summary.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


summary = load()


# signoff's folders from a table

def table(name):
    lines = [line.split() for line in (CASES / f"{name}.txt").read_text().splitlines() if line.strip()]
    header = lines[0]
    return {int(fields[0]): dict(zip(header[1:], map(float, fields[1:]))) for fields in lines[1:]}


def build(folder, bench, rows):
    """spec/values.csv and each sample's post.log and run.sp as signoff leaves them."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values = [",".join(summary.VALUES_HEADER), "read_snm_mismatch,tt sample 1,150.0,mV,layout"]
    for seed, figures in rows.items():
        values.append(f"{bench.row},sf sample {seed},{figures['wlvm_mv']:.1f},mV,layout")
        sample = spec / bench.bench / f"sf_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text("".join(f"{name} = {value:.2f}\n" for name, value in figures.items()))
        (sample / "run.sp").write_text(f"* run at sf, 1.2 V, 27 C\n.option seed={seed} \n.temp 27\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    return spec


@pytest.fixture
def runs(tmp_path):
    return (build(tmp_path / "full", summary.FULL, table("full")),
            build(tmp_path / "one_cell", summary.ONE_CELL, table("one_cell")))


def printed(capsys, full, one_cell):
    code = summary.main([str(full), str(one_cell), "--samples", str(SAMPLES)])
    out, err = capsys.readouterr()
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in out.splitlines() if line.startswith("| ")]
    return code, rows, err


# figures

def test_summary_of_the_case_runs(capsys, runs):
    code, rows, err = printed(capsys, *runs)
    assert code == 0, err
    assert ["full row, 0.5 ns write", "3", "220", "1", "236.7", "15.3", "240.0", "20.0", "250.0", "20.0"] in rows
    assert ["one cell, 5 ns write", "3", "220", "3", "240.0", "26.5", "260.0", "26.5", "250.0", "30.0"] in rows
    assert ["wlvm_mv", "-3.3", "-20", "2", "20", "3"] in rows
    assert ["wlvm_0to1_mv", "-20.0", "-40", "3", "-10", "1, 2"] in rows
    assert ["wlvm_1to0_mv", "0.0", "-30", "2", "50", "3"] in rows


@pytest.mark.parametrize("values, least, greatest", [
    ({1: 220.0, 2: 260.0}, (220.0, [1]), (260.0, [2])),
    ({1: 260.0, 2: 220.0}, (220.0, [2]), (260.0, [1])),
    ({1: 250.0, 2: 220.0, 3: 220.0}, (220.0, [2, 3]), (250.0, [1]))])
def test_least_and_greatest_in_both_orders(values, least, greatest):
    assert summary.extreme(values, min) == least
    assert summary.extreme(values, max) == greatest


def test_swapping_the_runs_swaps_least_and_greatest(runs):
    full = summary.read_run(runs[0], summary.FULL, SAMPLES)
    one_cell = summary.read_run(runs[1], summary.ONE_CELL, SAMPLES)
    forward = summary.differences(full, one_cell, "wlvm_mv")
    backward = summary.differences(one_cell, full, "wlvm_mv")
    assert summary.extreme(forward, min) == (-20.0, [2]) and summary.extreme(forward, max) == (20.0, [3])
    assert summary.extreme(backward, min) == (-20.0, [3]) and summary.extreme(backward, max) == (20.0, [2])


# broken runs

def fails(capsys, runs, words):
    code, rows, err = printed(capsys, *runs)
    assert code != 0 and rows == []
    assert words in err


def test_fails_without_values(capsys, runs):
    (runs[1] / "values.csv").unlink()
    fails(capsys, runs, "No such file")


def test_fails_on_a_missing_sample(capsys, runs):
    values = runs[0] / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if "sf sample 2," not in line))
    fails(capsys, runs, "lacks [2]")


def test_fails_on_one_sample_more_than_asked(capsys, runs):
    values = runs[0] / "values.csv"
    values.write_text(values.read_text() + "wlvm_sf,sf sample 4,250.0,mV,layout\n")
    fails(capsys, runs, "holds [4]")


def test_fails_on_a_sample_given_twice(capsys, runs):
    values = runs[0] / "values.csv"
    values.write_text(values.read_text() + "wlvm_sf,sf sample 3,240.0,mV,layout\n")
    fails(capsys, runs, "sample 3 given twice")


def test_fails_on_a_cut_values_line(capsys, runs):
    values = runs[1] / "values.csv"
    values.write_text(values.read_text() + "wlvm_one_cell_sf,sf sample 3\n")
    fails(capsys, runs, "five fields")


@pytest.mark.parametrize("line", ["wlvm_sf,sf sample 2,nan,mV,layout", "wlvm_sf,sf sample 2,250.0,V,layout",
                                  "wlvm_sf,tt sample 2,250.0,mV,layout", "wlvm_sf,sf sample 2,250.0,mV,schematic"])
def test_fails_on_a_value_of_another_kind(capsys, runs, line):
    values = runs[0] / "values.csv"
    values.write_text(values.read_text().replace("wlvm_sf,sf sample 2,250.0,mV,layout", line))
    fails(capsys, runs, "line 4")


def test_fails_without_a_post_log(capsys, runs):
    (runs[1] / "wlvm_one_cell" / "sf_sample_2" / "post.log").unlink()
    fails(capsys, runs, "No such file")


def test_fails_on_a_garbled_post_line(capsys, runs):
    post = runs[0] / "wlvm" / "sf_sample_3" / "post.log"
    post.write_text(post.read_text().replace("wlvm_1to0_mv = 270.00", "wlvm_1to0_mv = 27O.00"))
    fails(capsys, runs, "is not 'name = value'")


def test_fails_on_a_post_log_without_a_transition(capsys, runs):
    post = runs[0] / "wlvm" / "sf_sample_1" / "post.log"
    post.write_text("".join(line for line in post.read_text().splitlines(keepends=True)
                            if not line.startswith("wlvm_0to1_mv")))
    fails(capsys, runs, "no wlvm_0to1_mv")


def test_fails_when_the_post_log_and_the_row_disagree(capsys, runs):
    post = runs[1] / "wlvm_one_cell" / "sf_sample_1" / "post.log"
    post.write_text(post.read_text().replace("wlvm_mv = 230.00", "wlvm_mv = 240.00"))
    fails(capsys, runs, "where values.csv has 230")


def test_fails_without_a_seed(capsys, runs):
    deck = runs[0] / "wlvm" / "sf_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=2", "* no seed"))
    fails(capsys, runs, "0 seed lines")


def test_fails_when_the_runs_hold_other_seeds(capsys, runs):
    deck = runs[1] / "wlvm_one_cell" / "sf_sample_3" / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=3", ".option seed=13"))
    fails(capsys, runs, "different seeds: [3, 13]")
