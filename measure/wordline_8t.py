#!/usr/bin/env python3
"""Edges, plateaus and peaks of the 8T wordlines in the wordline_8t bench."""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import rawfile  # noqa: E402
from measure.waveforms import MeasureError, first_crossing, plateau  # noqa: E402

NS = 1e-9
ROWS = 4

# row 0's pulses in the deck, and how long after each closes its lines are still watched
READ_NS = (2.0, 4.0)
WRITE_NS = (17.0, 19.0)
AFTER_CLOSE_NS = 2.0


def rising_edge(time, line, rail, start):
    """10% to 90% rise time and the 50% crossing of a line rising to its rail."""
    low = first_crossing(time, line, 0.1 * rail, "rise", start)
    middle = first_crossing(time, line, 0.5 * rail, "rise", start)
    high = first_crossing(time, line, 0.9 * rail, "rise", start)
    return high - low, middle


def pulse(waves, vdd, span):
    """The row's opening and closing (ROW_B through half of vdd) inside a pulse of the deck."""
    time, row_b = waves["time"], waves["row_b0"]
    opened = first_crossing(time, row_b, vdd / 2, "fall", (span[0] - 0.5) * NS, (span[1] + 0.5) * NS)
    closed = first_crossing(time, row_b, vdd / 2, "rise", opened, (span[1] + 1.0) * NS)
    return opened, closed


def highest(waves, names, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    return max(float(waves[name][inside].max()) for name in names)


def figures(waves, vdd, vhot):
    time = waves["time"]
    read_lines = [f"xdut.rwl{row}" for row in range(ROWS)]
    write_lines = [f"xdut.wwl{row}" for row in range(ROWS)]
    result = {}

    # read
    opened, closed = pulse(waves, vdd, READ_NS)
    rise, middle = rising_edge(time, waves["xdut.rwl0"], vhot, opened - 0.2 * NS)
    result["rwl_rise_ns"] = rise / NS
    result["rwl_ns"] = (middle - opened) / NS
    level = plateau(time, waves["xdut.rwl0"], opened, closed)
    result["rwl_read_error_mv"] = abs(level - vhot) * 1e3
    off_fall = first_crossing(time, waves["row_off0"], vdd / 2, "fall", opened - 0.5 * NS)
    off_rise = first_crossing(time, waves["row_off0"], vdd / 2, "rise", off_fall)
    result["row_off_lag_ps"] = (off_fall - opened) / 1e-12
    result["row_off_lead_ps"] = (closed - off_rise) / 1e-12
    read_window = (opened, closed + AFTER_CLOSE_NS * NS)
    rwl_read_peak = highest(waves, read_lines, *read_window) - vhot
    wwl_read = highest(waves, write_lines, *read_window)
    result["wwl_read_mv"] = wwl_read * 1e3

    # write
    opened, closed = pulse(waves, vdd, WRITE_NS)
    rise, middle = rising_edge(time, waves["xdut.wwl0"], vdd, opened - 0.2 * NS)
    result["wwl_rise_ns"] = rise / NS
    result["wwl_ns"] = (middle - opened) / NS
    level = plateau(time, waves["xdut.wwl0"], opened, closed)
    result["wwl_write_drop_mv"] = (vdd - level) * 1e3
    write_window = (opened, closed + AFTER_CLOSE_NS * NS)
    rwl_write_peak = highest(waves, read_lines, *write_window) - vhot
    wwl_write_peak = highest(waves, write_lines, *write_window) - vdd

    result["rwl_peak_mv"] = max(rwl_read_peak, rwl_write_peak) * 1e3
    result["wwl_peak_mv"] = max(wwl_read, wwl_write_peak) * 1e3
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vhot = float(os.environ["SIGNOFF_VHOT"])
    except (KeyError, ValueError) as error:
        sys.exit(f"wordline_8t.py: run environment incomplete ({error})")
    try:
        raw = rawfile.read(folder / "tran.raw")
        names = ["time", "row_b0", "row_off0"] + [f"xdut.{kind}{row}" for kind in ("rwl", "wwl") for row in range(ROWS)]
        waves = {name: np.asarray(rawfile.vector(raw, name), dtype=float) for name in names}
        result = figures(waves, vdd, vhot)
    except (MeasureError, rawfile.RawError) as error:
        sys.exit(f"wordline_8t.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
