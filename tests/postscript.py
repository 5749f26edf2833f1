"""A bench's post script run on a table folder as signoff runs it, and the figures it prints."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, folder, vdd, timeout=120):
    """The finished process; vdd None leaves SIGNOFF_VDD unset."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=timeout)


def figures(stdout):
    """{name: value} of the 'name = value' lines, in printed order."""
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found
