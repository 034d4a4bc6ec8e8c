#!/usr/bin/env python3
"""Bitline write-trip voltage of a 6T cell from a slow bitline ramp."""

import os
import sys

import numpy as np


def load_ramp(path):
    """Return (time, bitline, q, qb) from the deck's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 6:
        raise ValueError(f"{path}: expected six columns of a transient, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if not (np.allclose(data[:, 0], data[:, 2]) and np.allclose(data[:, 0], data[:, 4])):
        raise ValueError(f"{path}: the signals are not on one time axis")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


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
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "write_trip.txt")
    try:
        trip = write_trip(*load_ramp(path))
    except (OSError, ValueError) as error:
        print(f"write_margin: {error}", file=sys.stderr)
        return 1
    print(f"wm_mv = {trip * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
