"""Bitcell hold leakage from the table that benches/leakage.sp writes."""

from dataclasses import dataclass
from pathlib import Path

from heavel import wrdata

TABLE = "leakage.txt"
COLUMNS = ["leak_q0", "leak_q1", "v(xq0.q)", "v(xq0.qb)", "v(xq1.q)", "v(xq1.qb)"]


class LeakageError(ValueError):
    """The table is readable but its currents or states cannot be a cell in hold."""


@dataclass(frozen=True)
class Leakage:
    q0_pa: float
    q1_pa: float

    @property
    def cell_pa(self):
        return max(self.q0_pa, self.q1_pa)


def read(folder):
    path = Path(folder) / TABLE
    columns = {name: value[0] for name, value in wrdata.read(path, COLUMNS, rows=1).items()}

    # each instance must hold its own state
    for state, low, high in (("q0", "v(xq0.q)", "v(xq0.qb)"), ("q1", "v(xq1.qb)", "v(xq1.q)")):
        if not columns[low] < columns[high] / 2:
            raise LeakageError(f"{path}: instance {state} does not hold its state "
                               f"({low} = {columns[low]:.3g} V, {high} = {columns[high]:.3g} V)")

    # A zero current is refused as well, because it means no source feeds the cell.
    currents = {}
    for state in ("q0", "q1"):
        current = columns[f"leak_{state}"]
        if not current > 0:
            raise LeakageError(f"{path}: leakage at {state} is {current:.4g} A, not a positive current")
        currents[state] = current * 1e12
    return Leakage(currents["q0"], currents["q1"])
