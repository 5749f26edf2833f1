"""Mean, sigma and worst of a mismatch row per corner, from the values.csv that signoff leaves.

    python -m heavel.mismatch build/signoff/sram16x16/spec/values.csv read_snm_mismatch --count 40
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SAMPLE = re.compile(r"(\w+) sample (\d+)")
SIGMAS = 6


class SpreadError(ValueError):
    """The table is missing, garbled or lacks samples."""


@dataclass(frozen=True)
class Spread:
    corner: str
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    lower_is_worse: bool

    @property
    def tail(self):
        """Mean minus (or plus) six sigma, on the worse side."""
        return self.mean - SIGMAS * self.sigma if self.lower_is_worse else self.mean + SIGMAS * self.sigma


def samples(path, row):
    """{corner: {sample: value}} of one row."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such table")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SpreadError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            where = SAMPLE.fullmatch(line["where"] or "")
            if where is None:
                raise SpreadError(f"{path}: {row} at {line['where']!r} is no mismatch sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SpreadError(f"{path}: {row} at {line['where']}: value {line['value']!r}") from None
            if not math.isfinite(value):
                raise SpreadError(f"{path}: {row} at {line['where']}: value {value}")
            corner, number = where[1], int(where[2])
            if number in table.setdefault(corner, {}):
                raise SpreadError(f"{path}: {row} at {line['where']} twice")
            table[corner][number] = value
    if not table:
        raise SpreadError(f"{path}: no samples of {row}")
    return table


def spread(corner, values, lower_is_worse=True):
    """Spread of {sample: value}; sigma is the sample standard deviation."""
    if len(values) < 2:
        raise SpreadError(f"{corner}: {len(values)} sample, at least 2 are needed")
    numbers = sorted(values)
    mean = sum(values.values()) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (len(values) - 1))
    pick = min if lower_is_worse else max
    worst_sample = pick(numbers, key=values.__getitem__)
    return Spread(corner, len(values), mean, sigma, values[worst_sample], worst_sample, lower_is_worse)


def summary(path, row, lower_is_worse=True, count=None):
    """Spreads per corner, in the table's order; count, if given, is the samples each corner must have."""
    result = []
    for corner, values in samples(path, row).items():
        if count is not None and len(values) != count:
            raise SpreadError(f"{row} at {corner}: {len(values)} samples, expected {count}")
        result.append(spread(corner, values, lower_is_worse))
    return result


def table(spreads, unit):
    lines = [f"| corner | samples | mean ({unit}) | sigma ({unit}) | worst ({unit}) | worst sample | mean {'-' if spreads[0].lower_is_worse else '+'} {SIGMAS} sigma ({unit}) |",
             "|---|---|---|---|---|---|---|"]
    for item in spreads:
        lines.append(f"| {item.corner} | {item.count} | {item.mean:.1f} | {item.sigma:.1f} | {item.worst:.1f} | {item.worst_sample} | {item.tail:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("row")
    parser.add_argument("--higher", action="store_true", help="a higher value is worse (leakage, delay)")
    parser.add_argument("--count", type=int, help="samples each corner must have")
    parser.add_argument("--unit", default="mV")
    options = parser.parse_args(argv)
    try:
        spreads = summary(options.values, options.row, not options.higher, options.count)
    except SpreadError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(spreads, options.unit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
