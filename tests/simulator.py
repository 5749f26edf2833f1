"""ngspice with the kit's models for the tests that simulate; a missing tool or kit fails the test."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = "ihp-sg13g2"


def kit_folder():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    for path in (folder / ".spiceinit", folder / "models" / "cornerMOSlv.lib"):
        if not path.is_file():
            pytest.fail(f"no {path}")
    return folder


def models():
    return kit_folder() / "models" / "cornerMOSlv.lib"


def run(folder, deck, commands=()):
    """Run deck (a file in folder) from a control script with one thread; returns stdout."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copyfile(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join([
        f"{deck} control", ".control", "set num_threads=1", f"source {deck}", *commands,
        "quit", ".endc", ".end", ""]))
    result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT), timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {folder / deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def printed(stdout, name):
    """Value of 'name = value' as ngspice's print writes it."""
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name.lower() and words[1] == "=":
            return float(words[2])
    pytest.fail(f"ngspice printed no {name}:\n{stdout[-2000:]}")
