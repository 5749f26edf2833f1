"""Seeds whose WLVM moved between two per-seed tables of collect.py: python compare.py BEFORE.csv AFTER.csv"""

import csv
import statistics
import sys
from pathlib import Path

TRANSITIONS = ("wlvm_0to1_mv", "wlvm_1to0_mv")
COLUMNS = ("seed", *TRANSITIONS, "wlvm_mv")
STEP_MV = 10


class CompareError(ValueError):
    pass


def read(path):
    """seed -> {column: value} of a collect.py table."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise CompareError(f"{path}: no header with {', '.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows, 2):
        try:
            seed = int(row["seed"])
            values = {column: float(row[column]) for column in COLUMNS[1:]}
        except (TypeError, ValueError):
            raise CompareError(f"{path}: data line {number} is not a seed and its figures") from None
        if seed in table:
            raise CompareError(f"{path}: seed {seed} twice")
        table[seed] = values
    return table


def moved(before, after):
    """(seed, transition, steps) of every transition that moved, steps positive when the margin rose."""
    if set(before) != set(after):
        raise CompareError("the two tables do not hold the same seeds")
    found = []
    for seed in sorted(before):
        for transition in TRANSITIONS:
            change = after[seed][transition] - before[seed][transition]
            if change % STEP_MV:
                raise CompareError(f"seed {seed} {transition} moved by {change:g} mV, not a whole step")
            if change:
                found.append((seed, transition, int(change // STEP_MV)))
    return found


def worst(table):
    """Least wlvm_mv and the seeds that have it, with the mean and sigma over the seeds."""
    values = [row["wlvm_mv"] for row in table.values()]
    least = min(values)
    seeds = sorted(seed for seed, row in table.items() if row["wlvm_mv"] == least)
    return least, seeds, statistics.mean(values), statistics.stdev(values)


def main(before_path, after_path):
    before, after = read(before_path), read(after_path)
    for name, table in (("before", before), ("after", after)):
        least, seeds, mean, sigma = worst(table)
        print(f"{name}: worst wlvm_mv {least:g} mV (seed {', '.join(map(str, seeds))}), mean {mean:.1f}, sigma {sigma:.1f}")
    changes = moved(before, after)
    print(f"{len(changes)} transitions moved in {len({seed for seed, _, _ in changes})} of {len(before)} seeds")
    for seed, transition, steps in changes:
        print(f"seed {seed} {transition}: {steps:+d} step{'s' if abs(steps) > 1 else ''}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (CompareError, TypeError) as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
