import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "runs" / "2026-12-24-wlvm-trim" / "compare.py"
CASES = ROOT / "tests" / "cases" / "wlvm_trim"

spec = importlib.util.spec_from_file_location("compare", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def run(*names):
    return subprocess.run([sys.executable, str(SCRIPT), *(str(CASES / name) for name in names)],
                          capture_output=True, text=True)


def test_moved_seeds_are_listed_with_their_steps_and_sense():
    assert compare.moved(compare.read(CASES / "before.csv"), compare.read(CASES / "after.csv")) == [
        (1, "wlvm_0to1_mv", -1), (3, "wlvm_1to0_mv", 2)]


def test_the_worst_is_the_least_in_both_orders():
    before, after = compare.read(CASES / "before.csv"), compare.read(CASES / "after.csv")
    assert compare.worst(before)[:2] == (220, [1])
    assert compare.worst(after)[:2] == (210, [1])
    swapped = {seed: before[4 - seed] for seed in before}
    assert compare.worst(swapped)[:2] == (220, [3])


def test_the_script_prints_the_summary():
    done = run("before.csv", "after.csv")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "before: worst wlvm_mv 220 mV (seed 1), mean 240.0, sigma 20.0"
    assert lines[2] == "2 transitions moved in 2 of 3 seeds"
    assert lines[3:] == ["seed 1 wlvm_0to1_mv: -1 step", "seed 3 wlvm_1to0_mv: +2 steps"]


@pytest.mark.parametrize("names, says", [
    (("before.csv", "half_step.csv"), "not a whole step"),
    (("before.csv", "garbled.csv"), "data line 3"),
    (("before.csv", "missing.csv"), "no "),
    (("before.csv",), "compare: "),
])
def test_bad_tables_fail(names, says):
    done = run(*names)
    assert done.returncode != 0 and says in done.stderr and done.stdout.count("moved") == 0
