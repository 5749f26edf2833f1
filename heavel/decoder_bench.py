"""Word lines of the decoder bench, from the table that benches/decoder.sp writes."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from heavel import wrdata
from heavel.slice import crossings, pulses

TABLE = "decoder.txt"
ROWS = 16
BITS = 4

# tran 5p 24.3n, put on the 5 ps grid by linearize
POINTS = 4861

HIGH = 0.9
LOW = 0.1

COLUMNS = ["v(wlen)"] + [f"v(a{bit})" for bit in range(BITS)] + [f"v(wl{row})" for row in range(ROWS)]


class DecoderError(ValueError):
    """The waveforms do not follow the bench's schedule or do not give the figure asked for."""


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    wlen: np.ndarray
    address: tuple  # A0 to A3
    wordlines: tuple


@dataclass(frozen=True)
class Access:
    address: int
    wlen_rise: float
    end: float
    peak: float  # highest level of the addressed WL in its window
    last: float  # level of the addressed WL at the end of its window
    strays: dict  # row -> highest level of every other WL above LOW of VDD
    delay: float | None
    right: bool


def read(folder, rows=POINTS):
    table = wrdata.read(Path(folder) / TABLE, COLUMNS, rows)
    return Waves(
        time=table["scale"],
        wlen=table["v(wlen)"],
        address=tuple(table[f"v(a{bit})"] for bit in range(BITS)),
        wordlines=tuple(table[f"v(wl{row})"] for row in range(ROWS)),
    )


def decode(waves, at, vdd):
    """The address on A0 to A3 at time at; each bit must sit within LOW of VDD of a rail."""
    value = 0
    for bit, wave in enumerate(waves.address):
        level = float(np.interp(at, waves.time, wave))
        if level >= HIGH * vdd:
            value |= 1 << bit
        elif level > LOW * vdd:
            raise DecoderError(f"A{bit} is at {level:.3f} V when WLEN rises at {at * 1e9:.3f} ns")
    return value


def _window(time, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DecoderError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return inside


def accesses(waves, vdd, vdd_wl=None):
    """One Access per address, in address order.

    The window of an address runs from its WLEN rise to the next WLEN rise (the first from the
    start of the run, the last to its end). In its window the addressed WL must rise above HIGH
    of VDD_WL and be back below LOW of VDD at the window's end, and every other WL must stay
    below LOW of VDD. A row still high at the next WLEN rise therefore fails both addresses.
    """
    vdd_wl = vdd if vdd_wl is None else vdd_wl
    if len(waves.wordlines) != ROWS:
        raise DecoderError(f"{len(waves.wordlines)} word lines, the decoder has {ROWS}")
    enables = pulses(waves.time, waves.wlen, vdd / 2, "WLEN")
    rises = [rise for rise, _ in enables]

    found = {}
    for index, rise in enumerate(rises):
        address = decode(waves, rise, vdd)
        if address in found:
            raise DecoderError(f"address {address} has two WLEN pulses, at {found[address][0] * 1e9:.3f} "
                               f"and {rise * 1e9:.3f} ns")
        start = float(waves.time[0]) if index == 0 else rise
        end = rises[index + 1] if index + 1 < len(rises) else float(waves.time[-1])
        found[address] = (rise, start, end)
    missing = [address for address in range(ROWS) if address not in found]
    if missing:
        raise DecoderError("no WLEN pulse for address " + ", ".join(str(address) for address in missing))

    result = []
    for address in range(ROWS):
        rise, start, end = found[address]
        inside = _window(waves.time, start, end)
        wordline = waves.wordlines[address]
        peak = float(wordline[inside].max())
        last = float(np.interp(end, waves.time, wordline))
        strays = {}
        for row, other in enumerate(waves.wordlines):
            highest = float(other[inside].max())
            if row != address and highest >= LOW * vdd:
                strays[row] = highest
        passes = crossings(waves.time, wordline, vdd_wl / 2, rising=True)
        passes = passes[(passes > rise) & (passes <= end)]
        delay = float(passes[0] - rise) if passes.size else None
        access = Access(address, rise, end, peak, last, strays, delay, right=True)
        result.append(replace(access, right=not faults(access, vdd, vdd_wl)))
    return result


def faults(access, vdd, vdd_wl=None):
    """What is wrong with one access, in words; empty when it is right."""
    vdd_wl = vdd if vdd_wl is None else vdd_wl
    found = []
    if access.peak <= HIGH * vdd_wl:
        found.append(f"WL{access.address} peaks at {access.peak:.3f} V, not above {HIGH * vdd_wl:.3f} V")
    if access.last >= LOW * vdd:
        found.append(f"WL{access.address} is still at {access.last:.3f} V at {access.end * 1e9:.3f} ns")
    for row, level in sorted(access.strays.items()):
        found.append(f"WL{row} reaches {level:.3f} V, not below {LOW * vdd:.3f} V")
    return found


def wrong_rows(access_list):
    """Addresses whose access is wrong."""
    return [access.address for access in access_list if not access.right]


def worst_delay(access_list):
    """(address, delay) of the slowest WLEN rise to addressed WL rise; every address must have one."""
    if not access_list:
        raise DecoderError("no accesses to take the worst of")
    untimed = [access.address for access in access_list if access.delay is None]
    if untimed:
        raise DecoderError("the addressed WL does not rise through half of VDD_WL after WLEN for address "
                           + ", ".join(str(address) for address in untimed))
    slowest = max(access_list, key=lambda access: access.delay)
    return slowest.address, slowest.delay
