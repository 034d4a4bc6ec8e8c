import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import sense  # noqa: E402

NS = 1e-9
VDD, VHOT = 1.8, 1.4
EDGE = 0.05 * NS


def ramp(time, middle, low, high):
    """A straight edge of EDGE length whose 50% point is at `middle`."""
    share = np.clip((time - middle) / EDGE + 0.5, 0.0, 1.0)
    return low + (high - low) * share


def waves_for(reads):
    """Synthetic bench waveforms, one dict of delays (ns) a read in READS order."""
    time = np.arange(0, 46 * NS, 1e-12)
    waves = {name: np.zeros_like(time) for name in sense.SIGNALS}
    waves["time"] = time
    waves["vdd"][:] = VDD
    waves["vddh"][:] = VHOT
    for region, rail in (("h", VHOT), ("c", VDD)):
        waves["bl_" + region][:] = rail
        waves["blb_" + region][:] = rail
        waves["rx_" + region][:] = VDD
    q_level = 0.0
    q = np.zeros_like(time)
    for (start, region, wordline, value, storage), delays in zip(sense.READS, reads):
        rail = VHOT if region == "h" else VDD
        end = start + 5 * NS
        go = start + 0.4 * NS
        wl = go + delays["wl"] * NS
        sae = go + delays["sae"] * NS
        out = sae + delays["d"] * NS
        q_edge = out + delays["mux"] * NS
        window = (time >= start) & (time < end)
        go_fall = end
        sae_fall = go_fall + delays.get("reset", 0.15) * NS
        pulse = lambda rise, fall, high: ramp(time, rise, 0, high) - ramp(time, fall, 0, high)
        waves["go_" + region] += pulse(go, go_fall, VDD)
        waves[wordline] += np.where(window, ramp(time, wl, 0, rail), 0)
        waves["sae_" + region] += pulse(sae, sae_fall, rail)
        waves["pre_b_" + region] += np.where(window, ramp(time, start + delays.get("pre", 0.2) * NS, 0, rail), 0)
        # the falling bitline loses delays["rate"] V/ns from the wordline on, down to ground
        falling = "blb_" if value else "bl_"
        drop = np.clip((time - wl) / NS * delays["rate"], 0, rail)
        waves[falling + region] -= np.where(window, drop, 0)
        # the high bitline and the read cell's high node sag while SAE is up, until the wordline falls
        high = "bl_" if value else "blb_"
        wl_fall = start + 3 * NS
        waves[wordline] = np.where(time > wl_fall, ramp(time, wl_fall, rail, 0), waves[wordline])
        sag = ramp(time, sae + delays.get("sag_at", 0.05) * NS, 0, 1) - ramp(time, wl_fall + 0.2 * NS, 0, 1)
        waves[high + region] -= np.where(window, delays.get("kick", 0.0) * sag, 0)
        high_node, low_node = storage[::1 if value else -1]
        waves[high_node] = rail - delays.get("dip", 0.0) * sag
        waves[low_node] = np.zeros_like(time)
        winner = ("d_" if value != delays.get("flip", False) else "db_") + region
        waves[winner] += np.where(window, ramp(time, out, 0, rail), 0)
        waves["sensed_" + region] += np.where(window, ramp(time, out + 0.1 * NS, 0, rail), 0)
        waves["rx_" + region] = np.where(window & (time > out + 0.2 * NS), 0.01, waves["rx_" + region])
        new_level = VDD if value else 0.0
        q = np.where(time >= start, ramp(time, q_edge, q_level, new_level), q)
        q_level = new_level
    waves["q"] = q
    return waves


def delays(wl=0.5, sae=0.7, d=0.2, mux=0.3, rate=1.0, **extra):
    return dict(wl=wl, sae=sae, d=d, mux=mux, rate=rate, **extra)


def figures_of(reads):
    waves = waves_for(reads)
    sense.check_waveforms(waves)
    return sense.summarise([sense.measure_read(waves, *read) for read in sense.READS])


def test_known_delays():
    reads = [delays(sae=0.8, d=0.25, mux=0.3), delays(sae=0.6, d=0.15, mux=0.28),
             delays(sae=0.6, d=0.15, mux=0.28), delays(sae=0.8, d=0.25, mux=0.3)]
    figures = figures_of(reads)
    assert figures["errors"] == 0
    assert figures["hot_sae_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["cold_sae_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["hot_wl_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["hot_wl_to_sae_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["hot_d_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["cold_mux_ns"] == pytest.approx(0.28, abs=2e-3)
    assert figures["hot_q_ns"] == pytest.approx(0.3 + 0.25 + 0.3, abs=2e-3)
    # hot is 0.3 ns slower from GO to D, so the difference is positive
    assert figures["path_hot_minus_cold_ns"] == pytest.approx(0.3, abs=3e-3)
    assert figures["mux_hot_minus_cold_ns"] == pytest.approx(0.02, abs=3e-3)
    assert figures["hot_sensed_ns"] == pytest.approx(0.35, abs=2e-3)
    assert figures["hot_sensed_rx_mv"] == pytest.approx(10, abs=0.5)
    assert figures["hot_reset_ns"] == pytest.approx(0.15, abs=2e-3)
    # the precharge turns off 0.2 ns after the clock fall and the wordline crosses at 0.9 ns
    assert figures["hot_precharge_off_ns"] == pytest.approx(0.7, abs=2e-3)


def test_split_at_sense_enable():
    # 1 V/ns for 0.2 ns after the wordline crosses, with the ramp's own half edge before it
    reads = [delays(wl=0.5, sae=0.7, rate=1.0)] * 4
    figures = figures_of(reads)
    assert figures["split_mv"] == pytest.approx(200, abs=2)
    assert figures["hot_split_mv"] == pytest.approx(200, abs=2)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_of_two_hot_reads(order):
    first, last = order
    reads = [delays(sae=0.4 + first, rate=2.0), delays(), delays(), delays(sae=0.4 + last, rate=2.0)]
    figures = figures_of(reads)
    assert figures["hot_sae_ns"] == pytest.approx(1.2, abs=2e-3)
    assert figures["hot_split_mv"] == pytest.approx(2000 * (0.4 + min(order) - 0.5), abs=4)


@pytest.mark.parametrize("hot_rise,cold_rise,hot_fall,cold_fall,expected", [
    (0.30, 0.25, 0.20, 0.35, 0.05),
    (0.20, 0.35, 0.30, 0.25, 0.05),
])
def test_multiplexer_difference_edge_by_edge(hot_rise, cold_rise, hot_fall, cold_fall, expected):
    # reads in order: hot 1 (rise), cold 0 (fall), cold 1 (rise), hot 0 (fall)
    reads = [delays(mux=hot_rise), delays(mux=cold_fall), delays(mux=cold_rise), delays(mux=hot_fall)]
    figures = figures_of(reads)
    assert figures["mux_hot_minus_cold_ns"] == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_latest_precharge_release_is_kept(order):
    reads = [delays(), delays(pre=order[0]), delays(pre=order[1]), delays()]
    figures = figures_of(reads)
    assert figures["cold_precharge_off_ns"] == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("order", [(0.1, 0.4), (0.4, 0.1)])
def test_slowest_reset_is_kept(order):
    reads = [delays(), delays(reset=order[0]), delays(reset=order[1]), delays()]
    figures = figures_of(reads)
    assert figures["cold_reset_ns"] == pytest.approx(0.4, abs=2e-3)


def test_wrong_value_counts_as_error():
    reads = [delays(), delays(), delays(flip=True), delays()]
    figures = figures_of(reads)
    assert figures["errors"] == 1
    assert figures["cold_sae_ns"] == pytest.approx(0.7, abs=2e-3)


def test_kick_and_dip():
    reads = [delays(kick=0.30, dip=0.012), delays(kick=0.08, dip=0.004),
             delays(kick=0.05, dip=0.002), delays(kick=0.12, dip=0.020)]
    figures = figures_of(reads)
    assert figures["hot_kick_mv"] == pytest.approx(300, abs=2)
    assert figures["cold_kick_mv"] == pytest.approx(80, abs=2)
    assert figures["hot_cell_dip_mv"] == pytest.approx(20, abs=0.5)
    assert figures["cold_cell_dip_mv"] == pytest.approx(4, abs=0.5)


@pytest.mark.parametrize("order", [(0.06, 0.25), (0.25, 0.06)])
def test_largest_kick_is_kept(order):
    reads = [delays(kick=order[0]), delays(), delays(), delays(kick=order[1])]
    figures = figures_of(reads)
    assert figures["hot_kick_mv"] == pytest.approx(250, abs=2)
    assert figures["cold_kick_mv"] == pytest.approx(0, abs=1)


def test_sag_before_sense_enable_is_not_a_kick():
    # the high bitline sags 0.4 ns before SAE rises, so from SAE on it only holds its lowered level
    reads = [delays(kick=0.2, sag_at=-0.4), delays(), delays(), delays()]
    figures = figures_of(reads)
    assert figures["hot_kick_mv"] == pytest.approx(0, abs=1)


def test_sag_after_wordline_falls_is_not_a_kick():
    # SAE crosses 1.1 ns after the clock fall and the wordline falls at 3 ns, so this sag starts after it
    reads = [delays(kick=0.2, dip=0.03, sag_at=1.93), delays(), delays(), delays()]
    figures = figures_of(reads)
    assert figures["hot_kick_mv"] == pytest.approx(0, abs=1)
    assert figures["hot_cell_dip_mv"] == pytest.approx(0, abs=0.5)


def test_missing_storage_node_raises():
    waves = waves_for([delays()] * 4)
    del waves["xcell_c5.qb"]
    with pytest.raises(sense.MeasureError):
        sense.check_waveforms(waves)


def test_missing_signal_raises():
    waves = waves_for([delays()] * 4)
    del waves["sae_h"]
    with pytest.raises(sense.MeasureError):
        sense.check_waveforms(waves)


@pytest.mark.parametrize("case", ["sense_column_garbled.txt", "sense_column_short.txt",
                                  "sense_column_unnamed.txt"])
def test_bad_files_raise(case):
    with pytest.raises(sense.MeasureError):
        waves = sense.load_waveforms(os.path.join(HERE, "cases", case))
        sense.check_waveforms(waves)


def test_missing_file_fails_without_figures(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "measure", "sense.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
