#!/usr/bin/env python3
"""Read static noise margin of a 6T cell from its butterfly curves."""

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.runfolder import load_wrdata, post  # noqa: E402


def load_butterfly(path):
    """Return (sweep, qb_of_q, q_of_qb) from the deck's wrdata file."""
    return load_wrdata(path, 2, "DC sweep")


def _on_diagonals(x, y, grid):
    # Along a line of slope +1, a falling curve is crossed once, so each curve
    # becomes a function w = x + y of the diagonal coordinate v = y - x.
    v = y - x
    w = x + y
    order = np.argsort(v)
    return np.interp(grid, v[order], w[order], left=np.nan, right=np.nan)


def lobe_margins(sweep, qb_of_q, q_of_qb, points=4001):
    """Side of the largest square in each lobe, in volts, as (lobe Q low, lobe Q high)."""
    sweep = np.asarray(sweep, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)
    if not (sweep.shape == qb_of_q.shape == q_of_qb.shape) or sweep.size < 10:
        raise ValueError("curves must be equal-length arrays of at least 10 points")
    if not np.all(np.diff(sweep) > 0):
        raise ValueError("sweep must rise monotonically")

    # first curve in the (Q, QB) plane is (sweep, qb_of_q), the second (q_of_qb, sweep)
    first_v = qb_of_q - sweep
    second_v = sweep - q_of_qb
    low = max(first_v.min(), second_v.min())
    high = min(first_v.max(), second_v.max())
    if not high > low:
        raise ValueError("curves share no diagonal range")
    grid = np.linspace(low, high, points)
    gap = _on_diagonals(sweep, qb_of_q, grid) - _on_diagonals(q_of_qb, sweep, grid)
    keep = np.isfinite(gap)
    gap = gap[keep]
    if gap.size < 3:
        raise ValueError("curves share no diagonal range")

    # Runs of one sign along the diagonal coordinate, zeros joining the run before
    sign = np.sign(gap)
    for index in range(1, sign.size):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    runs = []
    start = 0
    for index in range(1, sign.size + 1):
        if index == sign.size or sign[index] != sign[start]:
            runs.append((sign[start], float(np.max(np.abs(gap[start:index]))) / 2.0))
            start = index

    # The Q-high lobe is a run where the gap is negative, and the Q-low lobe a
    # positive run above it on the diagonal. A monostable cell has no such pair
    # and no margin. When the two curves nearly overlap near the metastable
    # point they can cross three times there, so the lobes need not be
    # neighbouring runs, and tiny extra runs can appear near the stable points.
    best = (0.0, 0.0)
    for index, below in enumerate(runs):
        if below[0] >= 0:
            continue
        for above in runs[index + 1:]:
            if above[0] > 0 and min(above[1], below[1]) > min(best):
                best = (above[1], below[1])
    return best


def butterfly_snm(sweep, qb_of_q, q_of_qb):
    """Smaller lobe of the butterfly, in volts."""
    return min(lobe_margins(sweep, qb_of_q, q_of_qb))


def main():
    return post("snm", "butterfly.txt", lambda path: {"snm_mv": butterfly_snm(*load_butterfly(path)) * 1000})


if __name__ == "__main__":
    sys.exit(main())
