"""Per-sample WLVM figures of a signoff run of the wlvm bench, as CSV: python collect.py SPEC_FOLDER [BENCH] > row.csv"""

import re
import sys
from pathlib import Path

FIGURES = ("wlvm_0to1_mv", "wlvm_1to0_mv", "wlvm_mv", "wlvm_doc_mv")
STEPS = ("steps_0to1", "steps_1to0")


def values(path, names):
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def main(folder, bench="wlvm"):
    runs = sorted(Path(folder, bench).glob("sf_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no sf samples under {folder}/{bench}")
    print(f"# written by runs/2026-12-24-wlvm-bench/collect.py from a signoff run of the {bench} bench")
    print("seed," + ",".join(FIGURES + STEPS))
    for run in runs:
        figures = values(run / "post.log", FIGURES)
        steps = values(run / "run.log", STEPS)
        seed = run.name.rsplit("_", 1)[1]
        print(seed + "," + ",".join(f"{figures[name]:g}" for name in FIGURES) + "," + ",".join(f"{steps[name]:g}" for name in STEPS))


if __name__ == "__main__":
    main(*sys.argv[1:3])
