import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "runs" / "2026-12-24-ci-phases" / "phases.py"
CASES = ROOT / "tests" / "cases" / "ci_phases"

spec = importlib.util.spec_from_file_location("ci_phases", SCRIPT)
phases = importlib.util.module_from_spec(spec)
sys.modules["ci_phases"] = phases
spec.loader.exec_module(phases)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def rows(result):
    return {row.name: row for row in result.rows}


@pytest.fixture(scope="module")
def known():
    return phases.analyse(phases.read(CASES / "known.jsonl"))


def test_phases_in_sequence(known):
    pip, cells = rows(known)["pip"], rows(known)["cells"]
    assert (pip.start, pip.end, pip.wall, pip.cores) == (0.0, 2.0, 2.0, 1.0)
    assert (cells.start, cells.end, cells.wall, cells.cores) == (2.0, 3.0, 1.0, 1.0)
    assert not pip.inside and not cells.inside


def test_overlapping_phases_in_signoff(known):
    drc, wlvm = rows(known)["drc"], rows(known)["wlvm"]
    assert (drc.start, drc.end, drc.wall, drc.cores) == (3.0, 5.0, 2.0, 2.0)
    assert (wlvm.start, wlvm.end, wlvm.wall) == (3.0, 6.0, 3.0)
    assert wlvm.cores == pytest.approx(5 / 3)
    assert drc.inside and wlvm.inside


def test_cpu_rising_across_samples_counts_once(known):
    assert rows(known)["pip"].cpu == pytest.approx(1.5)
    assert rows(known)["pip"].busy == pytest.approx(0.75)
    assert rows(known)["drc"].cpu == pytest.approx(1.8)


def test_process_seen_once_counts_its_cpu(known):
    assert rows(known)["cells"].cpu == pytest.approx(0.8)


def test_helper_takes_its_child_phase(known):
    # the sh above the wlvm ngspice adds 0.1 s but no wall time
    assert rows(known)["wlvm"].cpu == pytest.approx(3.0)


def test_unclassified_process_lands_under_other(known):
    other = rows(known)["other"]
    assert (other.cpu, other.wall) == (pytest.approx(0.2), 1.0)
    printed = run(CASES / "known.jsonl")
    assert printed.returncode == 0, printed.stderr
    assert any(line.split()[:1] == ["other"] for line in printed.stdout.splitlines())


def test_whole_run_and_signoff_run(known):
    assert (known.whole.wall, known.whole.cpu) == (6.0, pytest.approx(7.6))
    assert known.whole.cores == pytest.approx(8 / 6)
    assert (known.signoff.wall, known.signoff.cpu) == (3.0, pytest.approx(5.3))


def test_one_core_periods(known):
    assert known.one_core == {"whole run": 4.0, "signoff run": 1.0}
    assert known.held == {"pip": 2.0, "cells": 1.0, "wlvm": 1.0}
    assert [period[3] for period in known.periods] == ["pip", "cells", "wlvm"]


def test_faults_named_from_their_copies():
    config = phases.load_config(CASES / "faults.toml")
    found = rows(phases.analyse(phases.read(CASES / "faults.jsonl"), config))
    assert found["fault pullup_doubled"].cpu == pytest.approx(1.9)
    assert found["fault clean-command"].cpu == pytest.approx(0.7)
    assert found["fault min_update_reversed"].cpu == pytest.approx(1.2)
    assert found["other"].cpu == 0


def test_command_faults_without_config_go_to_other():
    found = rows(phases.analyse(phases.read(CASES / "faults.jsonl")))
    assert found["other"].cpu == pytest.approx(1.9)
    assert "fault min_update_reversed" not in found


def test_missing_file_fails():
    done = run(CASES / "absent.jsonl")
    assert done.returncode != 0
    assert "cannot read" in done.stderr and "absent.jsonl" in done.stderr


def test_garbled_line_fails():
    done = run(CASES / "garbled.jsonl")
    assert done.returncode != 0
    assert "garbled.jsonl line 2: not a sample" in done.stderr
    assert not done.stdout
