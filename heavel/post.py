"""The frame of a bench's post script: the run's folder and supply in, 'name = value' lines out."""

import os
import sys
from pathlib import Path


def main(name, compute):
    """Print the figures that compute(folder, vdd) returns; any ValueError it raises fails the run."""
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print(f"{name}: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        figures = compute(Path(folder), float(vdd))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.2f}")
    return 0
