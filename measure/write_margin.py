#!/usr/bin/env python3
"""Bitline write-trip voltage of a 6T cell from a slow bitline ramp."""

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.runfolder import load_wrdata, post  # noqa: E402


def load_ramp(path):
    """Return (time, bitline, q, qb) from the deck's wrdata file."""
    return load_wrdata(path, 3, "transient")


def write_trip(time, bitline, q, qb):
    """Bitline voltage at which Q first falls through QB, in volts."""
    time = np.asarray(time, dtype=float)
    bitline = np.asarray(bitline, dtype=float)
    difference = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if not (time.shape == bitline.shape == difference.shape) or time.size < 2:
        raise ValueError("signals must be equal-length arrays of at least two points")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise monotonically")
    if difference[0] <= 0:
        raise ValueError("the cell does not start holding a 1")

    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        raise ValueError("the cell never flipped")
    after = below[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def main():
    return post("write_margin", "write_trip.txt", lambda path: {"wm_mv": write_trip(*load_ramp(path)) * 1000})


if __name__ == "__main__":
    sys.exit(main())
