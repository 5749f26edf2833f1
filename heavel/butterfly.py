"""Static noise margin from the two voltage transfer curves of a bitcell's butterfly.

We rotate both curves by 45 degrees. Along u = x - y both falling curves are single-valued,
so the diagonal of the largest square that fits in a lobe is the largest gap in x + y
between the curves at one u, and its side is half that gap.
"""

from dataclasses import dataclass

import numpy as np

MIN_POINTS = 21
SPAN = 0.02  # of the supply: how close a sweep must come to each rail
GRID = 4001


class ButterflyError(ValueError):
    """The curves can't form a butterfly."""


@dataclass(frozen=True)
class Margin:
    """Both lobes of a butterfly in V; a lobe that does not exist is zero or negative."""

    q_low: float  # the lobe that holds Q = 0, QB = VDD
    q_high: float  # the lobe that holds Q = VDD, QB = 0

    @property
    def snm(self):
        return min(self.q_low, self.q_high)


def _curve(name, forced, output, vdd):
    forced = np.asarray(forced, dtype=float)
    output = np.asarray(output, dtype=float)
    if forced.ndim != 1 or output.ndim != 1:
        raise ButterflyError(f"{name}: a curve is two flat lists of voltages")
    if len(forced) != len(output):
        raise ButterflyError(f"{name}: {len(forced)} swept values against {len(output)} outputs")
    if len(forced) < MIN_POINTS:
        raise ButterflyError(f"{name}: {len(forced)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(output))):
        raise ButterflyError(f"{name}: holds NaN or infinite values")
    if np.any(np.diff(forced) <= 0):
        raise ButterflyError(f"{name}: the swept node does not rise step by step")
    if forced[0] > SPAN * vdd or forced[-1] < (1 - SPAN) * vdd:
        raise ButterflyError(f"{name}: the sweep runs from {forced[0]:.4g} to {forced[-1]:.4g} V and does not span the supply of {vdd:g} V")
    if output[-1] >= output[0]:
        raise ButterflyError(f"{name}: the curve rises from {output[0]:.4g} to {output[-1]:.4g} V; an inverter's curve falls")
    # a rise steeper than the sweep would fold the curve back along x - y
    if np.any(np.diff(forced - output) <= 0):
        raise ButterflyError(f"{name}: the curve rises somewhere as fast as the sweep; an inverter's curve falls")
    return forced, output


def margins(forced_q, qb, forced_qb, q, vdd):
    """Both lobes of the butterfly of QB against a swept Q and Q against a swept QB, in V."""
    if not vdd > 0:
        raise ButterflyError(f"supply of {vdd} V")
    x_a, y_a = _curve("Q swept", forced_q, qb, vdd)
    y_b, x_b = _curve("QB swept", forced_qb, q, vdd)

    # rotated: u rises along curve a and falls along curve b
    u_a, w_a = x_a - y_a, x_a + y_a
    u_b, w_b = (x_b - y_b)[::-1], (x_b + y_b)[::-1]
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise ButterflyError("the two curves share no stretch of the rotated axis")
    u = np.linspace(low, high, GRID)
    gap = np.interp(u, u_a, w_a) - np.interp(u, u_b, w_b)

    # Beyond each stable point the curves leave a sliver that is no lobe. A lobe of Q = 0 is a
    # stretch where curve a lies above b that starts at the range's end or at a stable point with
    # Q low and QB high; a lobe of Q = VDD lies below and ends at the range's end or at a
    # stable point with Q high and QB low. A monostable pair has no such stretch for its lost
    # state, and its lobe is then 0.
    x, y = 0.5 * (np.interp(u, u_a, w_a) + u), 0.5 * (np.interp(u, u_a, w_a) - u)
    q_low = (x < 0.5 * vdd) & (y > 0.5 * vdd)
    q_high = (x > 0.5 * vdd) & (y < 0.5 * vdd)
    lobes = [0.0, 0.0]
    for first, last in _runs(gap > 0):
        if not np.any(gap[:first] < 0) or q_low[first]:
            lobes[0] = max(lobes[0], 0.5 * float(gap[first:last].max()))
    for first, last in _runs(gap < 0):
        if not np.any(gap[last:] > 0) or q_high[last]:
            lobes[1] = max(lobes[1], 0.5 * float(-gap[first:last].min()))
    return Margin(q_low=lobes[0], q_high=lobes[1])


def _runs(mask):
    """(first, end) index pairs of each stretch where mask holds, end exclusive."""
    edges = np.flatnonzero(np.diff(np.concatenate(([0], mask.astype(int), [0]))))
    return list(zip(edges[0::2], edges[1::2]))


def snm(forced_q, qb, forced_qb, q, vdd):
    """The lesser lobe, in V."""
    return margins(forced_q, qb, forced_qb, q, vdd).snm
