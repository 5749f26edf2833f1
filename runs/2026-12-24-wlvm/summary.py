"""Per-seed WLVM of the full-row wlvm bench against the one-cell, 5 ns variant."""

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

CORNER = "sf"
SAMPLES = 40
UNIT = "mV"
NETLIST = "layout"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = ("wlvm_0to1_mv", "wlvm_1to0_mv", "wlvm_mv", "wlvm_doc_mv")
COMPARED = ("wlvm_mv", "wlvm_0to1_mv", "wlvm_1to0_mv")
WHERE = re.compile(rf"{CORNER} sample ([1-9][0-9]*)")
SEED = re.compile(r"\.option\s+seed\s*=\s*([0-9]+)\s*$", re.IGNORECASE)


class SummaryError(ValueError):
    """A run's values are missing, incomplete or unreadable."""


@dataclass(frozen=True)
class Bench:
    label: str
    row: str
    bench: str
    default: str


FULL = Bench("full row, 0.5 ns write", "wlvm_sf", "wlvm", "build/signoff/sram16x16/spec")
ONE_CELL = Bench("one cell, 5 ns write", "wlvm_one_cell_sf", "wlvm_one_cell", "build/helper-study/one_cell/spec")


# signoff's files

def read_values(path, row):
    """{sample: value} of one row of a values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise SummaryError(f"{path}: the file does not start with '{','.join(VALUES_HEADER)}'")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise SummaryError(f"{path}: line {number} does not hold five fields")
        if fields[0] != row:
            continue
        where = WHERE.fullmatch(fields[1])
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not where or not math.isfinite(value) or fields[3] != UNIT or fields[4] != NETLIST:
            raise SummaryError(f"{path}: line {number} is not a {CORNER} sample in {UNIT} on the {NETLIST}: "
                               + ",".join(fields))
        sample = int(where.group(1))
        if sample in values:
            raise SummaryError(f"{path}: line {number}: sample {sample} given twice")
        values[sample] = value
    return values


def read_figures(path):
    """The post script's 'name = value' lines."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(lines, 1):
        name, equals, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or name.strip() != name or not name or not math.isfinite(value):
            raise SummaryError(f"{path}: line {number} is not 'name = value': {line}")
        if name in figures:
            raise SummaryError(f"{path}: {name} given twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    return figures


def read_seed(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from error
    seeds = [int(match.group(1)) for match in map(SEED.match, lines) if match]
    if len(seeds) != 1:
        raise SummaryError(f"{path}: {len(seeds)} seed lines, not one")
    return seeds[0]


def read_run(spec, bench, samples=SAMPLES):
    """{seed: figures} of every sample of one bench in a signoff spec folder."""
    spec = Path(spec)
    values = read_values(spec / "values.csv", bench.row)
    expected = set(range(1, samples + 1))
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise SummaryError(f"{spec / 'values.csv'}: row {bench.row} of {samples} samples lacks {missing} "
                           f"and holds {extra} besides")

    run = {}
    for sample in sorted(values):
        folder = spec / bench.bench / f"{CORNER}_sample_{sample}"
        figures = read_figures(folder / "post.log")

        # the row's value and the post script's must be the same sample
        if figures["wlvm_mv"] != values[sample]:
            raise SummaryError(f"{folder}: wlvm_mv of {figures['wlvm_mv']:g} where values.csv has {values[sample]:g}")
        seed = read_seed(folder / "run.sp")
        if seed in run:
            raise SummaryError(f"{folder}: seed {seed} also ran as another sample")
        run[seed] = figures
    return run


# figures

def extreme(values, pick):
    """(value, seeds) of the least (pick=min) or greatest (pick=max) of {seed: value}."""
    if not values:
        raise SummaryError("no values to pick from")
    value = pick(values.values())
    return value, sorted(seed for seed, each in values.items() if each == value)


def column(run, figure):
    return {seed: figures[figure] for seed, figures in run.items()}


def differences(full, one_cell, figure):
    """{seed: full minus one cell} over seeds run by both."""
    if set(full) != set(one_cell):
        raise SummaryError(f"the runs hold different seeds: {sorted(set(full) ^ set(one_cell))}")
    return {seed: full[seed][figure] - one_cell[seed][figure] for seed in full}


def seeds_text(seeds):
    return ", ".join(str(seed) for seed in seeds)


def summary(full, one_cell):
    heads = "".join(f" {figure} mean | {figure} sigma |" for figure in COMPARED)
    lines = ["| bench | samples | worst wlvm_mv | worst seeds |" + heads, "|---" * (4 + 2 * len(COMPARED)) + "|"]
    for bench, run in ((FULL, full), (ONE_CELL, one_cell)):
        worst, seeds = extreme(column(run, "wlvm_mv"), min)
        line = f"| {bench.label} | {len(run)} | {worst:.0f} | {seeds_text(seeds)} |"
        for figure in COMPARED:
            values = list(column(run, figure).values())
            line += f" {statistics.mean(values):.1f} | {statistics.stdev(values):.1f} |"
        lines.append(line)

    lines += ["", "| full minus one cell | mean | least | least seeds | greatest | greatest seeds |",
              "|---|---|---|---|---|---|"]
    for figure in COMPARED:
        difference = differences(full, one_cell, figure)
        least, least_seeds = extreme(difference, min)
        greatest, greatest_seeds = extreme(difference, max)
        lines.append(f"| {figure} | {statistics.mean(difference.values()):.1f} | {least:.0f} "
                     f"| {seeds_text(least_seeds)} | {greatest:.0f} | {seeds_text(greatest_seeds)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("full", nargs="?", default=FULL.default, help="spec folder of the main config's run")
    parser.add_argument("one_cell", nargs="?", default=ONE_CELL.default, help="spec folder of the one-cell run")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("a sigma needs at least two samples")
    try:
        full = read_run(arguments.full, FULL, arguments.samples)
        one_cell = read_run(arguments.one_cell, ONE_CELL, arguments.samples)
        text = summary(full, one_cell)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
