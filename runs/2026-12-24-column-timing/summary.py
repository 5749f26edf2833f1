"""Least passing time of each precharge sweep, per corner, from the run folders that signoff sim leaves."""

import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"^(\w\w)_(.+)_vdd_1\.08$")
TIME = re.compile(r"([a-z]+_ps)_(-?[\d.]+)")
PASS = re.compile(r"^pass = ([\d.]+)$", re.M)


def sweep(folder):
    """The swept time's name, the times held fixed and {corner: {time: True, False or None}}.

    None is a run that gave no figure.
    """
    runs = []
    for run in sorted((Path(folder) / "spec" / "precharge").iterdir()):
        match = RUN.match(run.name)
        if not match:
            raise SystemExit(f"{run}: not a run at 1.08 V")
        log = run / "post.log"
        found = PASS.search(log.read_text()) if log.is_file() else None
        times = {name: float(value) for name, value in TIME.findall(match.group(2))}
        runs.append((match.group(1), times, None if found is None else float(found.group(1)) >= 1))

    values = {}
    for _, times, _ in runs:
        for name, value in times.items():
            values.setdefault(name, set()).add(value)
    swept = [name for name, seen in values.items() if len(seen) > 1]
    if len(swept) != 1:
        raise SystemExit(f"{folder}: expected one swept time, found {swept}")
    name = swept[0]
    fixed = {other: seen.pop() for other, seen in values.items() if other != name}

    results = defaultdict(dict)
    for corner, times, passed in runs:
        results[corner][times[name]] = passed
    return name, fixed, results


def least(passed):
    """Least grid time from which no greater time fails, skipping runs without a figure."""
    found = None
    for time in sorted(passed, reverse=True):
        if passed[time] is False:
            break
        if passed[time]:
            found = time
    return found


def main(folders):
    for folder in folders:
        name, fixed, results = sweep(folder)
        held = "".join(f", {other} = {value:g}" for other, value in fixed.items())
        print(f"{name}{held}: corner, grid, least passing time (ps), passing points below it, runs without a figure")
        worst = None
        for corner in ("tt", "ss", "ff", "sf", "fs"):
            passed = results.get(corner)
            if not passed:
                continue
            found = least(passed)
            grid = f"{min(passed):g} to {max(passed):g}, {len(passed)} points"
            if found is None:
                shown = "none"
            elif found == min(passed):
                shown = f"<= {found:g}"
            else:
                shown = f"{found:g}"
            islands = [time for time in sorted(passed) if found is not None and time < found and passed[time]]
            void = [time for time in sorted(passed) if passed[time] is None]
            print(f"  {corner:3} {grid:28} {shown:>7}  {', '.join(f'{t:g}' for t in islands) or '-':12}"
                  f"  {', '.join(f'{t:g}' for t in void) or '-'}")
            if found is not None and (worst is None or found > worst[1]):
                worst = (corner, found)
        bottom = all(least(passed) == min(passed) for passed in results.values())
        if bottom:
            print("  no failure on the grid at any corner")
        elif worst:
            print(f"  longest at {worst[0]}: {worst[1]:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
