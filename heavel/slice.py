"""Write, read and bit-line figures of the column slice, from the table that benches/slice.sp writes."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heavel import wrdata

TABLE = "slice.txt"
ROWS = 16
PATTERN = (0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1)

# one (operation, row) per cycle; row 0 is read once straight after the write of row 15
PLAN = (tuple(("write", row) for row in range(ROWS)) + (("read", 0),)
        + tuple(("read", row) for row in range(ROWS)))

# tran 5p 82.5n, put on the 5 ps grid by linearize
POINTS = 16501
BITLINE_LOW = 0.1

COLUMNS = (["v(wlen)", "v(q)", "v(bl)", "v(blb)"] + [f"v(wl{row})" for row in range(ROWS)]
           + [f"v(xr{row}.{node})" for row in range(ROWS) for node in ("q", "qb")])


class SliceError(ValueError):
    """The waveforms do not give the figure asked for."""


class CrossingError(SliceError):
    """A signal does not cross a level where it must."""


class ScheduleError(SliceError):
    """The word lines and WLEN do not follow the plan of the bench."""


class WriteError(SliceError):
    """A write did not flip its cell."""

    def __init__(self, rows):
        self.rows = sorted(rows)
        super().__init__("write did not flip the cell of row " + ", ".join(str(row) for row in self.rows))


class ReadError(SliceError):
    """No read gives a time."""


class BitlineError(SliceError):
    """The written side of the bit lines did not end low."""


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    wlen: np.ndarray
    out: np.ndarray
    bl: np.ndarray
    blb: np.ndarray
    wordlines: tuple
    nodes: tuple  # (q, qb) of each row


@dataclass(frozen=True)
class Cycle:
    index: int
    operation: str
    row: int
    bit: int
    wlen_rise: float
    wlen_fall: float
    wordline_rise: float
    end: float  # next WLEN rise, or the end of the run


@dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    right: bool
    time: float | None


def read(folder, rows=POINTS):
    path = Path(folder) / TABLE
    table = wrdata.read(path, COLUMNS, rows)
    return Waves(
        time=table["scale"],
        wlen=table["v(wlen)"],
        out=table["v(q)"],
        bl=table["v(bl)"],
        blb=table["v(blb)"],
        wordlines=tuple(table[f"v(wl{row})"] for row in range(ROWS)),
        nodes=tuple((table[f"v(xr{row}.q)"], table[f"v(xr{row}.qb)"]) for row in range(ROWS)),
    )


# crossings

def crossings(time, wave, level, rising):
    """Times at which wave passes level upwards (rising) or downwards, interpolated linearly.

    A sample exactly at the level counts as below it, as it does when Q is sampled.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise SliceError(f"a wave of {wave.size} points against a time of {time.size} points")
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def pulses(time, wave, level, name):
    """(rise, fall) of every pulse of wave above level; wave must start and end below it."""
    if wave[0] > level:
        raise CrossingError(f"{name} starts above {level:.3g} V")
    rises = crossings(time, wave, level, rising=True)
    falls = crossings(time, wave, level, rising=False)
    if len(falls) != len(rises):
        raise CrossingError(f"{name} rises {len(rises)} times and falls {len(falls)} times")
    return list(zip(rises, falls))


def _between(time, start, stop):
    return (time >= start) & (time <= stop)


# the plan

def cycles(waves, vdd, plan=PLAN, pattern=PATTERN):
    """The cycles of the run, each with the word line that rose in it, checked against plan."""
    half = vdd / 2
    enables = pulses(waves.time, waves.wlen, half, "WLEN")
    if len(enables) != len(plan):
        raise ScheduleError(f"WLEN has {len(enables)} pulses, the plan {len(plan)} cycles")
    starts = [rise for rise, _ in enables] + [np.inf]

    # the cycle of each word-line pulse is the last WLEN rise before it
    risen = {}
    for row, wordline in enumerate(waves.wordlines):
        for rise, _ in pulses(waves.time, wordline, half, f"WL{row}"):
            index = int(np.searchsorted(starts, rise, side="right")) - 1
            if index < 0:
                raise ScheduleError(f"WL{row} rises before the first WLEN pulse")
            if index in risen:
                raise ScheduleError(f"WL{risen[index][0]} and WL{row} both rise in cycle {index}")
            risen[index] = (row, rise)

    for row in range(len(waves.wordlines)):
        planned = [index for index, (_, wanted) in enumerate(plan) if wanted == row]
        found = sorted(index for index, (seen, _) in risen.items() if seen == row)
        if found != planned:
            raise ScheduleError(f"WL{row} rises in cycles {found}, the plan has {planned}")

    result = []
    for index, ((operation, row), (rise, fall)) in enumerate(zip(plan, enables)):
        end = starts[index + 1] if index + 1 < len(plan) else float(waves.time[-1])
        result.append(Cycle(index, operation, row, pattern[row], rise, fall, risen[index][1], end))
    return result


# figures of each access

def write_times(waves, cycles):
    """Word line rising to the written cell's q - qb crossing zero, per written row; None if it never flips."""
    times = {}
    for cycle in cycles:
        if cycle.operation != "write":
            continue
        q, qb = waves.nodes[cycle.row]
        difference = q - qb
        at_rise = np.interp(cycle.wordline_rise, waves.time, difference)
        if (at_rise > 0) == bool(cycle.bit):
            raise SliceError(f"row {cycle.row} already holds {cycle.bit} when its word line rises in cycle "
                             f"{cycle.index}, so its write cannot be timed")
        flips = crossings(waves.time, difference, 0.0, rising=bool(cycle.bit))
        flips = flips[(flips > cycle.wordline_rise) & (flips <= cycle.end)]
        times[cycle.row] = float(flips[0] - cycle.wordline_rise) if flips.size else None
    return times


def held(time, out, start, stop, bit, vdd, cycle):
    """True when Q (out) stays on the side of bit from start to stop; Q exactly at VDD/2 counts as 0."""
    window = _between(time, start, stop)
    if np.count_nonzero(window) < 2:
        raise SliceError(f"no samples of Q after WLEN falls in cycle {cycle}")
    kept = out[window]
    return bool(np.all(kept > vdd / 2)) if bit else bool(np.all(kept <= vdd / 2))


def sample(waves, cycle, vdd):
    """True when Q stays on the side of the cycle's bit from WLEN falling to the next WLEN rising."""
    return held(waves.time, waves.out, cycle.wlen_fall, cycle.end, cycle.bit, vdd, cycle.index)


def reads(waves, cycles, vdd):
    """Each read with its sampled bit and, where Q crossed and ended right, WLEN rising to Q's last crossing."""
    result = []
    for cycle in cycles:
        if cycle.operation != "read":
            continue
        right = sample(waves, cycle, vdd)
        passes = np.concatenate([crossings(waves.time, waves.out, vdd / 2, rising) for rising in (True, False)])
        passes = passes[(passes > cycle.wlen_rise) & (passes <= cycle.wlen_fall)]
        time = float(passes.max() - cycle.wlen_rise) if right and passes.size else None
        result.append(Read(cycle.index, cycle.row, right, time))
    return result


def bitline_falls(waves, cycles, vdd):
    """Word line rising to the pulled side falling below BITLINE_LOW of VDD for good, per written row.

    The write driver turns on with WLEN, ahead of the word line, so a time can be negative.
    """
    level = BITLINE_LOW * vdd
    times = {}
    for cycle in cycles:
        if cycle.operation != "write":
            continue
        side, line = ("BLB", waves.blb) if cycle.bit else ("BL", waves.bl)
        at_fall = np.interp(cycle.wlen_fall, waves.time, line)
        falls = crossings(waves.time, line, level, rising=False)
        falls = falls[(falls > cycle.wlen_rise) & (falls <= cycle.wlen_fall)]
        if not falls.size or at_fall > level:
            raise BitlineError(f"{side} is not below {level * 1000:.0f} mV when WLEN falls in the write "
                               f"of row {cycle.row} (cycle {cycle.index})")
        times[cycle.row] = float(falls[-1] - cycle.wordline_rise)
    return times


# worst over the rows

def wrong_rows(writes, read_list):
    """Rows whose write did not flip the cell or any of whose reads sampled the wrong bit."""
    return sorted({row for row, time in writes.items() if time is None}
                  | {read.row for read in read_list if not read.right})


def worst(times):
    """(row, time) of the longest time in a mapping of row to time."""
    if not times:
        raise SliceError("no times to take the worst of")
    row = max(times, key=times.get)
    return row, times[row]


def worst_write(writes):
    failed = [row for row, time in writes.items() if time is None]
    if failed:
        raise WriteError(failed)
    return worst(writes)


def worst_read(read_list):
    timed = [read for read in read_list if read.time is not None]
    if not timed:
        raise ReadError("no read has Q crossing half of VDD inside WLEN and ending at its bit")
    slowest = max(timed, key=lambda read: read.time)
    return slowest.row, slowest.time
