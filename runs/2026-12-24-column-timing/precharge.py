"""Post script of the precharge study deck: 1 when every read latches its bit and no cell flips, else 0."""

import sys

import numpy as np

from heavel import post, wrdata
from heavel.slice import SliceError, held, pulses

TABLE = "precharge.txt"

# tran 5p 17n, put on the 5 ps grid by linearize
POINTS = 3401

ROWS = 16
INITIAL = (1, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1)
PLAN = (("write", 1, 0), ("read", 2, 1), ("write", 3, 1), ("read", 4, 0), ("read", 1, 0), ("read", 3, 1))
WORDLINES = (1, 2, 3, 4)

COLUMNS = (["v(pre_b)", "v(wlen)", "v(q)", "v(bl)", "v(blb)"] + [f"v(wl{row})" for row in WORDLINES]
           + [f"v(xr{row}.{node})" for row in range(ROWS) for node in ("q", "qb")])

# the run must go on this long after the final PRE_B fall, to see Q and the cells held
TAIL = 0.5e-9


def schedule(table, vdd):
    """WLEN pulses of the run, checked against the plan and against PRE_B and the word lines."""
    time = table["scale"]
    half = vdd / 2
    enables = pulses(time, table["v(wlen)"], half, "WLEN")
    if len(enables) != len(PLAN):
        raise SliceError(f"WLEN has {len(enables)} pulses, the plan {len(PLAN)} cycles")

    precharges = pulses(time, table["v(pre_b)"], half, "PRE_B")
    if len(precharges) != len(PLAN):
        raise SliceError(f"PRE_B is high {len(precharges)} times, the plan has {len(PLAN)} cycles")
    if time[-1] - precharges[-1][1] < TAIL:
        raise SliceError("the run ends too soon after the final PRE_B fall")

    for row in WORDLINES:
        planned = [index for index, (_, wanted, _) in enumerate(PLAN) if wanted == row]
        seen = pulses(time, table[f"v(wl{row})"], half, f"WL{row}")
        if len(seen) != len(planned):
            raise SliceError(f"WL{row} has {len(seen)} pulses, the plan {len(planned)}")
        for index, (rise, _) in zip(planned, seen):
            if not enables[index][0] < rise < enables[index][1]:
                raise SliceError(f"WL{row} does not rise inside WLEN of cycle {index}")
    return enables


def figures(folder, vdd):
    table = wrdata.read(folder / TABLE, COLUMNS, POINTS)
    time = table["scale"]
    enables = schedule(table, vdd)

    # reads: Q on the side of the bit from WLEN falling to the next WLEN rise
    wrong_reads = 0
    failed = []
    for index, (operation, row, bit) in enumerate(PLAN):
        if operation != "read":
            continue
        stop = enables[index + 1][0] if index + 1 < len(PLAN) else time[-1]
        if not held(time, table["v(q)"], enables[index][1], stop, bit, vdd, index):
            wrong_reads += 1
            failed.append(index)

    # cells: every row at each WLEN rise and at the end, against the plan so far
    checks = [rise for rise, _ in enables] + [time[-1]]
    state = list(INITIAL)
    wrong_rows = set()
    for index, moment in enumerate(checks):
        if index > 0:
            operation, row, bit = PLAN[index - 1]
            if operation == "write":
                state[row] = bit
        for row in range(ROWS):
            difference = np.interp(moment, time, table[f"v(xr{row}.q)"] - table[f"v(xr{row}.qb)"])
            if (difference > vdd / 2 if state[row] else difference < -vdd / 2):
                continue
            wrong_rows.add(row)
            failed.append(max(index - 1, 0))

    return {
        "pass": int(wrong_reads == 0 and not wrong_rows),
        "wrong_reads": wrong_reads,
        "wrong_cells": len(wrong_rows),
        "first_failed_cycle": min(failed, default=-1),
    }


if __name__ == "__main__":
    sys.exit(post.main("precharge", figures))
