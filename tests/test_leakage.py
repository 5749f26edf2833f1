import os
import shutil
import string
import subprocess
import sys
from pathlib import Path

import postscript
import pytest
import simulator

from heavel import leakage, model, wrdata
from heavel.cells import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leakage"
POST = ROOT / "benches" / "leakage.py"
BENCH = ROOT / "benches" / "leakage.sp"
SCHEMATIC = ROOT / "build" / "spice" / "sram_bitcell.spice"
CORNER = "tt"


def place(case, folder):
    shutil.copyfile(CASES / case, folder / leakage.TABLE)
    return folder


def post(folder):
    return postscript.run(POST, folder, "1.2", timeout=60)


# figures from a table

@pytest.mark.parametrize("case, larger", [("q0_larger.txt", "q0_pa"), ("q1_larger.txt", "q1_pa")])
def test_larger_state_is_taken_in_both_orders(tmp_path, case, larger):
    cell = leakage.read(place(case, tmp_path))
    assert cell.q0_pa != cell.q1_pa
    assert cell.cell_pa == getattr(cell, larger) == pytest.approx(26.125)


def test_post_script_prints_the_three_figures(tmp_path):
    result = post(place("q1_larger.txt", tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["cell_q0_pa = 19.38", "cell_q1_pa = 26.12", "cell_pa = 26.12"]


# bad tables

@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "garbled.txt", "negative.txt", "nan.txt",
                                  "same_state.txt"])
def test_post_script_fails_on_a_bad_table(tmp_path, case):
    result = post(place(case, tmp_path))
    assert result.returncode != 0
    assert result.stderr.startswith("leakage: ")
    assert result.stdout == ""


def test_post_script_fails_without_table_or_folder(tmp_path):
    assert post(tmp_path).returncode != 0
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"} | {"SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_missing_table_raises(tmp_path):
    with pytest.raises(wrdata.TableError, match="no such table"):
        leakage.read(tmp_path)


@pytest.mark.parametrize("case, error, message", [
    ("empty.txt", wrdata.TableError, "empty"),
    ("truncated.txt", wrdata.TableError, "columns"),
    ("garbled.txt", wrdata.TableError, "could not convert"),
    ("nan.txt", wrdata.TableError, "NaN"),
    ("negative.txt", leakage.LeakageError, "not a positive current"),
    ("same_state.txt", leakage.LeakageError, "does not hold its state"),
])
def test_bad_table_raises(tmp_path, case, error, message):
    with pytest.raises(error, match=message):
        leakage.read(place(case, tmp_path))


# second opinion: the devices of the cell alone at their hold bias

OFF = ("pd1", "pu0", "pg0")
REST = ("pd0", "pu1", "pg1")


def device_currents(folder):
    template = string.Template((CASES / "off_devices.cir").read_text())
    cell = sizes.BITCELL
    (folder / "off_devices.cir").write_text(template.substitute(
        models=simulator.models(), corner=CORNER, vdd=model.VDD,
        wpd=cell["pd"], wpg=cell["pg"], wpu=cell["pu"]))
    stdout = simulator.run(folder, "off_devices.cir", [
        "op", *(f"let {name} = -i(v{name})" for name in OFF + REST), "print " + " ".join(OFF + REST)])
    return {name: simulator.printed(stdout, name) * 1e12 for name in OFF + REST}


def bench_on_schematic(folder):
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC}; run make cells")
    lines = BENCH.read_text().splitlines()
    (folder / "bench.cir").write_text("\n".join([
        "leakage bench on the schematic bitcell",
        f".lib {simulator.models()} mos_{CORNER}",
        ".temp 27", f".param vdd={model.VDD}", f".include {SCHEMATIC}",
        *(line for line in lines[1:] if line.strip().lower() != ".end"), ".end", ""]))
    simulator.run(folder, "bench.cir")
    return leakage.read(folder)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Both ngspice runs, made inside the first test that asks, so a missing tool fails a test."""
    figures = {}

    def get():
        if not figures:
            figures["parts"] = device_currents(tmp_path_factory.mktemp("devices"))
            figures["cell"] = bench_on_schematic(tmp_path_factory.mktemp("bench"))
        return figures

    return get


# Tolerances, from tt where the cell draws 19.38 pA and its off devices 12.54 pA (ratio 1.55).
# Every other part is current drawn from VDD, so the cell can only be above the off-device
# sum. We allow up to 1.8 times it, so a cell figure doubled (3.1) or halved (0.77) fails.
# The storage nodes sit within 0.1 uV of the rails, so the six devices alone add up to the
# cell to 1e-6. We allow 1 %, so that a factor of 2 in the smallest part (PG1, 3 %) fails.
OFF_RATIO = (1.0, 1.8)
SUM_TOLERANCE = 0.01


def agrees(cell_pa, parts):
    off = sum(parts[name] for name in OFF)
    return (OFF_RATIO[0] <= cell_pa / off <= OFF_RATIO[1]
            and abs(cell_pa - sum(parts.values())) <= SUM_TOLERANCE * cell_pa)


def test_bench_matches_devices_alone(simulated):
    parts, cell = simulated()["parts"], simulated()["cell"]
    print("parts (pA):", {name: round(value, 3) for name, value in parts.items()},
          f"cell q0 {cell.q0_pa:.3f} q1 {cell.q1_pa:.3f} pA")
    assert all(value > 0 for value in parts.values())
    assert agrees(cell.q0_pa, parts)
    assert agrees(cell.q1_pa, parts)


def test_tolerances_catch_factor_two(simulated):
    parts, cell = simulated()["parts"], simulated()["cell"]
    for wrong in (2 * cell.cell_pa, cell.cell_pa / 2):
        assert not agrees(wrong, parts)
    for name in parts:
        assert not agrees(cell.cell_pa, parts | {name: 2 * parts[name]})
        assert not agrees(cell.cell_pa, parts | {name: parts[name] / 2})
