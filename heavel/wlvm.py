"""WLVM search of "An Affordable Experimental Technique for SRAM Write Margin Characterization
for Nanometer CMOS Technologies", section IV.B."""

import math
from dataclasses import dataclass
from pathlib import Path

DELTA_MV = 10
STEPS = "wlvm_steps.txt"
HEADER = ["transition", "step", "vdd_wl", "restored", "stored", "q"]
TABLE_HEADER = ["cell", "transition", "step", "written"]
TRANSITIONS = ("0to1", "1to0")
VDD_WL_TOLERANCE = 0.001


class SearchError(ValueError):
    """The write results are missing, malformed or undecided."""


@dataclass(frozen=True)
class Margin:
    doc_mv: int
    wlvm_mv: int
    first_fail: int


@dataclass(frozen=True)
class CellMargin:
    zero_to_one: Margin
    one_to_zero: Margin

    @property
    def worst(self):
        return min(self.zero_to_one, self.one_to_zero, key=lambda margin: margin.wlvm_mv)

    @property
    def wlvm_mv(self):
        return self.worst.wlvm_mv


def _last_step(vdd_mv):
    if (isinstance(vdd_mv, bool) or not isinstance(vdd_mv, (int, float)) or not math.isfinite(vdd_mv)
            or not vdd_mv > 0 or vdd_mv != int(vdd_mv) or int(vdd_mv) % DELTA_MV):
        raise SearchError(f"supply of {vdd_mv} mV is not a positive multiple of {DELTA_MV} mV")
    return int(vdd_mv) // DELTA_MV


def search(table, vdd_mv):
    """One transition: {cell: {step: written}} to {cell: Margin}."""
    last = _last_step(vdd_mv)
    if not table:
        raise SearchError("empty table, no cell to search")
    for cell, steps in table.items():
        for step, written in steps.items():
            if isinstance(step, bool) or not isinstance(step, int) or not 0 <= step <= last:
                raise SearchError(f"cell {cell}: step {step!r} is not one of 0 to {last}")
            if not isinstance(written, bool):
                raise SearchError(f"cell {cell}: step {step} holds {written!r}, not a bool")

    # documented loop
    wlvm = {cell: int(vdd_mv) for cell in table}
    first_fail = {}
    for step in range(last + 1):
        written_any = False
        for cell, steps in table.items():
            if step not in steps:
                if cell not in first_fail:
                    raise SearchError(f"cell {cell}: step {step} is missing before the cell failed")
                continue
            if steps[step]:
                written_any = True
            else:
                first_fail.setdefault(cell, step)
                wlvm[cell] = min(step * DELTA_MV, wlvm[cell])
        if not written_any:
            break

    # A cell that still writes at VDD_WL = 0 keeps its starting value and would pass, yet the
    # access device cannot conduct there, so the read-back itself is broken.
    never = [str(cell) for cell in table if cell not in first_fail]
    if never:
        raise SearchError(f"no failing step down to VDD_WL = 0 for {', '.join(never)}")

    # The paper keeps the first failing drop. The judged figure is the largest drop that still
    # wrote, one step less, and we take it from the kept value so that the update decides both.
    return {cell: Margin(wlvm[cell], wlvm[cell] - DELTA_MV, first_fail[cell]) for cell in table}


def cell_margins(zero_to_one, one_to_zero):
    if set(zero_to_one) != set(one_to_zero):
        raise SearchError("the two transitions do not hold the same cells")
    return {cell: CellMargin(zero_to_one[cell], one_to_zero[cell]) for cell in zero_to_one}


def word_margin(margins, cells):
    """Least wlvm_mv over a word's cells."""
    cells = list(cells)
    if not cells:
        raise SearchError("a word has no cells")
    missing = [str(cell) for cell in cells if cell not in margins]
    if missing:
        raise SearchError(f"no margin for {', '.join(missing)}")
    return min(margins[cell].wlvm_mv for cell in cells)


def parse_table(text):
    """Rows of 'cell transition step written' to {transition: {cell: {step: written}}}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != TABLE_HEADER:
        raise SearchError(f"the table does not start with '{' '.join(TABLE_HEADER)}'")
    if len(lines) == 1:
        raise SearchError("the table holds no steps")
    tables = {}
    for number, fields in enumerate(lines[1:], 2):
        if (len(fields) != 4 or fields[1] not in TRANSITIONS or fields[3] not in ("0", "1")
                or not (fields[2].isascii() and fields[2].isdigit())):
            raise SearchError(f"line {number} is not 'cell transition step written': {' '.join(fields)}")
        cell, transition, step = fields[0], fields[1], int(fields[2])
        steps = tables.setdefault(transition, {}).setdefault(cell, {})
        if step in steps:
            raise SearchError(f"line {number}: step {step} of {cell} {transition} given twice")
        steps[step] = fields[3] == "1"
    return tables


def decide(volts, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise SearchError(f"supply of {vdd} V")
    if not math.isfinite(volts):
        raise SearchError(f"output of {volts} V")
    if volts >= 0.75 * vdd:
        return 1
    if volts <= 0.25 * vdd:
        return 0
    raise SearchError(f"output of {volts:.4g} V is undecided at a supply of {vdd:g} V")


def read_steps(path, vdd):
    """The cell under test ('cut') per transition from the bench's raw file or its run folder."""
    path = Path(path)
    if path.is_dir():
        path = path / STEPS
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != HEADER:
        raise SearchError(f"{path}: the file does not start with '{' '.join(HEADER)}'")

    tables = {transition: {} for transition in TRANSITIONS}
    previous = 0
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(HEADER) or not all(map(math.isfinite, values)):
            raise SearchError(f"{path}: line {number} is not {len(HEADER)} numbers: {' '.join(fields)}")
        transition, step, vdd_wl, restored, stored, q = values
        if transition not in (0, 1) or transition < previous:
            raise SearchError(f"{path}: line {number}: transition {transition:g} out of place")
        previous = transition = int(transition)
        steps = tables[TRANSITIONS[transition]]
        if step != len(steps):
            raise SearchError(f"{path}: line {number}: step {step:g} where step {len(steps)} is due")
        step = len(steps)
        if abs(vdd_wl - (vdd - step * DELTA_MV / 1000)) > VDD_WL_TOLERANCE:
            raise SearchError(f"{path}: line {number}: VDD_WL of {vdd_wl:.4g} V does not belong to step {step}")

        # A restore that failed voids the step, because the write would start from the wrong state.
        # A read-back that differs from the cell's own node means the read had not finished, and
        # a read of 0 that had not finished would pass a failed 1-to-0 write.
        try:
            if decide(restored, vdd) != transition:
                raise SearchError(f"the cell was restored to {1 - transition}, not {transition}")
            read_back = decide(q, vdd)
            if read_back != decide(stored, vdd):
                raise SearchError(f"Q reads {read_back} while the cell holds {1 - read_back}")
            steps[step] = read_back == 1 - transition
        except SearchError as error:
            raise SearchError(f"{path}: line {number}: {error}") from error

    # The deck stops at the first failing step, so only the last step may fail.
    for transition, steps in tables.items():
        if not steps:
            raise SearchError(f"{path}: no steps for transition {transition}")
        written = list(steps.values())
        if written[-1] or not all(written[:-1]):
            raise SearchError(f"{path}: transition {transition} does not end at its first failing step")
    return {transition: {"cut": steps} for transition, steps in tables.items()}


def bench_figures(path, vdd):
    tables = read_steps(path, vdd)
    vdd_mv = round(vdd * 1000)
    margin = cell_margins(search(tables["0to1"], vdd_mv), search(tables["1to0"], vdd_mv))["cut"]

    # wlvm_mv is doc_mv less one step in each transition, so the lesser wlvm_mv and its
    # documented value come from the same transition
    return {"wlvm_0to1_mv": margin.zero_to_one.wlvm_mv, "wlvm_1to0_mv": margin.one_to_zero.wlvm_mv,
            "wlvm_mv": margin.wlvm_mv, "wlvm_doc_mv": margin.worst.doc_mv}
