"""Tables that ngspice writes with wrdata under 'set wr_singlescale' and 'set wr_vecnames'."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table is missing, empty, cut short or not the one asked for."""


def read(path, names, rows=None):
    """Columns of the table at path by vector name, as float arrays.

    names are the vectors that the deck wrote, after the scale column; rows, if given, is
    the exact number of data lines the analysis makes, so a table cut short fails.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise TableError(f"{path}: columns {' '.join(header)}, expected a scale and {' '.join(names)}")
    if not body:
        raise TableError(f"{path}: no data under the header")
    if rows is not None and len(body) != rows:
        raise TableError(f"{path}: {len(body)} data lines, expected {rows}")
    try:
        values = np.array([[float(word) for word in line] for line in body if len(line) == len(header)])
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if len(values) != len(body):
        raise TableError(f"{path}: a line does not have {len(header)} columns")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: holds NaN or infinite values")
    return {name: values[:, index + 1] for index, name in enumerate(names)} | {"scale": values[:, 0]}
