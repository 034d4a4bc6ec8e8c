#!/usr/bin/env python3
"""Split, sense and multiplexer delays, bitline kick and cell dip of the sense_column bench."""

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.runfolder import post  # noqa: E402

NS = 1e-9

# Clock falls of the bench's reads: (time, region, wordline, stored value, read cell's Q and QB). A hot cell's
# storage nodes are its ports, a cold cell's are inside it.
READS = [
    (5 * NS, "h", "wl_h0", 1, ("xcell_h0_q", "xcell_h0_qb")),
    (15 * NS, "c", "wl_c4", 0, ("xcell_c4.q", "xcell_c4.qb")),
    (25 * NS, "c", "wl_c5", 1, ("xcell_c5.q", "xcell_c5.qb")),
    (35 * NS, "h", "wl_h1", 0, ("xcell_h1_q", "xcell_h1_qb")),
]
SETTLE = 4.8 * NS

SIGNALS = ["vdd", "vddh", "go_h", "go_c", "wl_h0", "wl_h1", "wl_c4", "wl_c5",
           "bl_h", "blb_h", "bl_c", "blb_c", "sae_h", "sae_c", "d_h", "db_h",
           "d_c", "db_c", "sensed_h", "sensed_c", "rx_h", "rx_c", "pre_b_h", "pre_b_c", "q"]
SIGNALS += [node for *_, storage in READS for node in storage]


class MeasureError(Exception):
    pass


def load_waveforms(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names on the first line")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not match {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    names = [name[2:-1] if name.startswith("v(") else name for name in header]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def check_waveforms(waves):
    missing = [name for name in ["time"] + SIGNALS if name not in waves]
    if missing:
        raise MeasureError("missing signals: " + " ".join(missing))
    if not np.all(np.diff(waves["time"]) > 0):
        raise MeasureError("time does not rise monotonically")
    if waves["time"][-1] < READS[-1][0] + SETTLE:
        raise MeasureError("the run ends before the last read settles")


def crossing(time, values, level, after, rising=True):
    """First time after `after` that `values` crosses `level` in the given direction, or None."""
    start = np.searchsorted(time, after)
    t = time[start:]
    v = values[start:] - level
    if not rising:
        v = -v
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if hits.size == 0:
        return None
    i = hits[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def window_max(time, values, begin, end):
    mask = (time >= begin) & (time <= end)
    if not np.any(mask):
        raise MeasureError(f"no samples between {begin} and {end}")
    return float(np.max(values[mask]))


def window_min(time, values, begin, end):
    mask = (time >= begin) & (time <= end)
    if not np.any(mask):
        raise MeasureError(f"no samples between {begin} and {end}")
    return float(np.min(values[mask]))


def measure_read(waves, start, region, wordline, value, storage):
    """Times and levels of one read, or None for a read that gave the wrong value."""
    time = waves["time"]
    vdd = value_at(time, waves["vdd"], start)
    rail = value_at(time, waves["vddh"] if region == "h" else waves["vdd"], start)
    bl, blb = waves["bl_" + region], waves["blb_" + region]
    sae = waves["sae_" + region]
    true_out, false_out = (waves["d_" + region], waves["db_" + region])[::1 if value else -1]
    settled = start + SETTLE

    go = crossing(time, waves["go_" + region], vdd / 2, start)
    if go is None:
        raise MeasureError(f"GO never rises after {start / NS:.1f} ns")
    wl = crossing(time, waves[wordline], rail / 2, start)
    sae_rise = crossing(time, sae, rail / 2, go)
    if wl is None or sae_rise is None or sae_rise > settled:
        return None
    out_rise = crossing(time, true_out, rail / 2, sae_rise)
    wrong = window_max(time, false_out, sae_rise, settled) > rail / 2
    q_edge = crossing(time, waves["q"], vdd / 2, start, rising=bool(value))
    q_level = value_at(time, waves["q"], settled) > vdd / 2
    if out_rise is None or out_rise > settled or wrong or q_edge is None or q_level != bool(value):
        return None

    go_fall = crossing(time, waves["go_" + region], vdd / 2, settled, rising=False)
    sae_fall = crossing(time, sae, rail / 2, go_fall, rising=False) if go_fall is not None else None
    if sae_fall is None:
        return None
    precharge_off = crossing(time, waves["pre_b_" + region], rail / 2, start)
    sensed = crossing(time, waves["sensed_" + region], rail / 2, sae_rise)
    split = value_at(time, bl, sae_rise) - value_at(time, blb, sae_rise)

    # Kick and dip run from SAE leaving the ground (10%) until the wordline starts to fall (95%).
    # The falling wordline couples the cell's nodes down by itself, so that edge is left out.
    sae_start = crossing(time, sae, rail / 10, go)
    wl_fall = crossing(time, waves[wordline], 0.95 * rail, sae_rise, rising=False)
    if sae_start is None or wl_fall is None:
        return None
    high_bitline = bl if value else blb
    high_node = waves[storage[0] if value else storage[1]]
    kick = value_at(time, high_bitline, sae_start) - window_min(time, high_bitline, sae_start, wl_fall)
    dip = rail - window_min(time, high_node, sae_start, wl_fall)
    result = {
        "region": region,
        "value": value,
        "split_mv": 1e3 * split * (1 if value else -1),
        "wl_ns": (wl - go) / NS,
        "sae_ns": (sae_rise - go) / NS,
        "wl_to_sae_ns": (sae_rise - wl) / NS,
        "d_ns": (out_rise - sae_rise) / NS,
        "go_to_d_ns": (out_rise - go) / NS,
        "q_ns": (q_edge - wl) / NS,
        "mux_ns": (q_edge - out_rise) / NS,
        "reset_ns": (sae_fall - go_fall) / NS,
        "precharge_off_ns": (wl - precharge_off) / NS if precharge_off is not None else -np.inf,
        "precharge_mv": 1e3 * (rail - min(value_at(time, bl, start), value_at(time, blb, start))),
        "kick_mv": 1e3 * kick,
        "cell_dip_mv": 1e3 * dip,
    }
    if sensed is not None and sensed < settled:
        result["sensed_ns"] = (sensed - sae_rise) / NS
        result["sensed_rx_mv"] = 1e3 * window_max(time, waves["rx_" + region], sensed + 0.5 * NS, settled)
    return result


def worst(values, pick=max):
    return pick(values) if values else None


def summarise(reads):
    """Figures over the measured reads; a read that failed is None and counts as an error."""
    good = [read for read in reads if read is not None]
    figures = {"errors": len(reads) - len(good)}
    for region, name in (("h", "hot"), ("c", "cold")):
        mine = [read for read in good if read["region"] == region]
        for key in ("wl_ns", "sae_ns", "wl_to_sae_ns", "d_ns", "go_to_d_ns", "q_ns", "mux_ns",
                    "reset_ns", "sensed_ns", "sensed_rx_mv", "precharge_mv", "kick_mv", "cell_dip_mv"):
            figures[f"{name}_{key}"] = worst([read[key] for read in mine if key in read])
        figures[f"{name}_split_mv"] = worst([read["split_mv"] for read in mine], min)
        figures[f"{name}_precharge_off_ns"] = worst([read["precharge_off_ns"] for read in mine], min)
    figures["split_mv"] = worst([read["split_mv"] for read in good], min)

    hot_path, cold_path = figures["hot_go_to_d_ns"], figures["cold_go_to_d_ns"]
    if hot_path is not None and cold_path is not None:
        figures["path_hot_minus_cold_ns"] = hot_path - cold_path
    # multiplexer legs compared edge by edge, worst direction kept
    differences = []
    for value in (0, 1):
        hot = [read["mux_ns"] for read in good if read["region"] == "h" and read["value"] == value]
        cold = [read["mux_ns"] for read in good if read["region"] == "c" and read["value"] == value]
        if hot and cold:
            differences.append(max(hot) - max(cold))
    figures["mux_hot_minus_cold_ns"] = worst(differences)
    return {key: value for key, value in figures.items() if value is not None}


def figures(path):
    waves = load_waveforms(path)
    check_waveforms(waves)
    return summarise([measure_read(waves, *read) for read in READS])


def main():
    return post("sense", "sense_column.txt", figures, errors=(MeasureError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
