import numpy as np
import pytest

from measure import macro, patterns
from measure.waveforms import MeasureError

VDD, VHOT = 1.8, 1.4
NS = 1e-9
STEP = 0.01 * NS


def edge(time, at, low, high, rising=True):
    """Step with a 100 ps ramp at time 'at'."""
    ramp = np.clip((time - at) / (0.1 * NS), 0, 1)
    return low + (high - low) * (ramp if rising else 1 - ramp)


class Synthetic(macro.Waves):
    def __init__(self, cycles, hot_delay, cold_delay, wrong_bit=None, split_mv=150.0, wl_level=None,
                 wlen_end=2.0):
        self.time = np.arange(0, patterns.rise_ns(len(cycles)) * NS + 2 * NS, STEP)
        t = self.time
        self.data = {}
        clk = np.zeros_like(t)
        for index in range(len(cycles) + 1):
            clk = np.maximum(clk, edge(t, patterns.rise_ns(index) * NS, 0, VDD) *
                             edge(t, patterns.fall_ns(index) * NS, 0, 1, rising=False))
        self.data["clk"] = clk
        expected = patterns.expected_reads(cycles)
        word = np.full(t.size, patterns.INITIAL_Q, dtype=np.int64)
        wlen = np.zeros_like(t)
        sae = {"h": np.zeros_like(t), "c": np.zeros_like(t)}
        bitlines = {}
        lines = {f"x1.xhot.wl{r}": np.zeros_like(t) for r in range(4)}
        lines.update({f"x1.cwl{r}": np.zeros_like(t) for r in range(12)})
        precharge = {"h": np.zeros_like(t), "c": np.zeros_like(t)}
        for prefix, rail in (("h", VHOT), ("c", VDD)):
            for column in (0, 15):
                bitlines[f"x1.{prefix}bl{column}"] = np.full(t.size, rail)
                bitlines[f"x1.{prefix}blb{column}"] = np.full(t.size, rail)
        for index, cycle in enumerate(cycles):
            if cycle.op == "idle":
                continue
            fall = patterns.fall_ns(index) * NS
            inside = (t >= fall + 0.3 * NS) & (t < fall + wlen_end * NS)
            wlen[inside] = VDD
            prefix = "h" if cycle.hot else "c"
            precharge[prefix][(t >= fall + 0.1 * NS) & (t < patterns.rise_ns(index + 1) * NS)] = \
                VHOT if cycle.hot else VDD
            if cycle.hot:
                level = (VDD if cycle.op == "write" else VHOT) if wl_level is None else wl_level
                lines[f"x1.xhot.wl{cycle.address}"][inside] = level
            else:
                lines[f"x1.cwl{cycle.address - 4}"][inside] = VDD
            if cycle.op == "read":
                prefix = "h" if cycle.hot else "c"
                rail = VHOT if cycle.hot else VDD
                sae[prefix][(t >= fall + 1.0 * NS) & (t < patterns.rise_ns(index + 1) * NS)] = rail
                window = (t >= fall + 0.5 * NS) & (t < patterns.rise_ns(index + 1) * NS)
                for column in (0, 15):
                    bitlines[f"x1.{prefix}blb{column}"][window] = rail - split_mv / 1e3
                value = expected[index]
                if wrong_bit is not None and index == wrong_bit[0]:
                    value ^= 1 << wrong_bit[1]
                delay = hot_delay if cycle.hot else cold_delay
                word[t >= fall + delay * NS] = value
        for bit in range(patterns.WIDTH):
            self.data[f"q{bit}"] = np.convolve(((word >> bit) & 1) * VDD, np.ones(10) / 10, "same")
        self.data["x1.wlen"] = wlen
        self.data["x1.sae_h"], self.data["x1.sae_c"] = sae["h"], sae["c"]
        self.data["x1.pre_b_h"], self.data["x1.pre_b_c"] = precharge["h"], precharge["c"]
        self.data.update(bitlines)
        self.data.update(lines)

    def __getitem__(self, name):
        return self.data[name]


def test_access_times_known_delays():
    waves = Synthetic(patterns.READ_ACCESS, hot_delay=2.6, cold_delay=2.2)
    hot, cold = macro.access_times(waves, patterns.READ_ACCESS, VDD)
    assert hot == pytest.approx(2.6 - 0.05, abs=0.02)
    assert cold == pytest.approx(2.2 - 0.05, abs=0.02)


def test_access_times_keep_regions_apart_both_orders():
    one = Synthetic(patterns.READ_ACCESS, hot_delay=1.5, cold_delay=3.0)
    two = Synthetic(patterns.READ_ACCESS, hot_delay=3.0, cold_delay=1.5)
    hot_one, cold_one = macro.access_times(one, patterns.READ_ACCESS, VDD)
    hot_two, cold_two = macro.access_times(two, patterns.READ_ACCESS, VDD)
    assert hot_one < cold_one and hot_two > cold_two
    assert hot_one == pytest.approx(cold_two, abs=0.02)


def test_q_holds_between_reads():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    assert macro.q_crossings_between_reads(waves, patterns.READ_ACCESS, VDD) == 0


def q_glitch(waves, bit, start_ns, width_ns):
    """Q bit flipped for a while and back."""
    inside = (waves.time >= start_ns * NS) & (waves.time < (start_ns + width_ns) * NS)
    waves.data[f"q{bit}"] = np.where(inside, VDD - waves.data[f"q{bit}"], waves.data[f"q{bit}"])


def test_q_glitch_in_a_write_counts_both_edges():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0)
    write = next(index for index, cycle in enumerate(cycles) if cycle.op == "write" and index > 2)
    q_glitch(waves, 5, patterns.fall_ns(write) + 1.0, 0.5)
    assert macro.q_crossings_between_reads(waves, cycles, VDD) == 2


def test_q_glitch_in_a_repeated_read_counts():
    cycles = patterns.READ_ACCESS
    repeated = next(index for index in range(1, len(cycles)) if cycles[index].op == "read" and
                    cycles[index - 1].op == "read" and cycles[index].address == cycles[index - 1].address)
    waves = Synthetic(cycles, 2.0, 2.0)
    q_glitch(waves, 0, patterns.fall_ns(repeated) + 1.0, 0.3)
    assert macro.q_crossings_between_reads(waves, cycles, VDD) == 2


def test_q_settling_inside_the_access_does_not_count():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0)
    first = min(patterns.expected_reads(cycles))
    # a bit that changes crosses three times before it settles; only its last crossing ends the access
    q_glitch(waves, 3, patterns.fall_ns(first) + 2.3, 0.2)
    assert macro.q_crossings_between_reads(waves, cycles, VDD) == 0


def test_q_hold_needs_two_reads():
    cycles = [patterns.write(1, 0x1234), patterns.read(1)]
    waves = Synthetic(cycles, 2.0, 2.0)
    with pytest.raises(MeasureError):
        macro.q_crossings_between_reads(waves, cycles, VDD)


def test_errors_counts_a_wrong_bit():
    clean = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    assert macro.read_errors(clean, patterns.READ_ACCESS, VDD) == 0
    broken = Synthetic(patterns.READ_ACCESS, 2.0, 2.0, wrong_bit=(7, 3))
    assert macro.read_errors(broken, patterns.READ_ACCESS, VDD) == 1


def test_wordline_levels_and_margin():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    drop, deviation = macro.wordline_levels(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert drop == pytest.approx(0.0, abs=1e-6)
    assert deviation == pytest.approx(0.0, abs=1e-6)
    assert macro.wordline_margin(waves, patterns.READ_ACCESS, VDD) == pytest.approx(8.0, abs=0.15)


def test_wordline_stuck_at_read_rail_shows_on_writes():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0, wl_level=VHOT)
    drop, deviation = macro.wordline_levels(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert drop == pytest.approx(400.0, abs=1.0)
    assert deviation == pytest.approx(0.0, abs=1e-6)


def test_wordline_enable_past_the_edge_fails():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0, wlen_end=11.0)
    with pytest.raises(MeasureError):
        macro.wordline_margin(waves, patterns.READ_ACCESS, VDD)


def test_sense_split():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0, split_mv=120.0)
    hot, cold = macro.sense_split(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert hot == pytest.approx(120.0, abs=0.5)
    assert cold == pytest.approx(120.0, abs=0.5)


def test_hot_split_reads_the_hot_region_alone():
    waves = Synthetic(patterns.HOT_SPLIT, 2.0, 2.0, split_mv=140.0)
    result = macro.figures("hot_split", waves, VDD, VHOT)
    assert result["split_hot_mv"] == pytest.approx(140.0, abs=0.5)
    assert result["errors"] == 0
    with pytest.raises(MeasureError):
        macro.sense_split(waves, patterns.HOT_SPLIT, VDD, VHOT)


def test_unchanged_q_cannot_be_timed():
    cycles = [patterns.idle(), patterns.write(1, patterns.INITIAL_Q), patterns.read(1), patterns.idle()]
    waves = Synthetic(cycles, 2.0, 2.0)
    with pytest.raises(MeasureError):
        macro.access_times(waves, cycles, VDD)


def test_energy_per_read_and_power():
    cycles = patterns.READ_ENERGY
    waves = Synthetic(cycles, 2.0, 2.0)
    current = np.zeros_like(waves.time)
    hot_current = np.zeros_like(waves.time)
    for index, cycle in enumerate(cycles):
        inside = (waves.time >= patterns.rise_ns(index) * NS) & (waves.time < patterns.rise_ns(index + 1) * NS)
        if cycle.op == "read" and cycle.hot:
            hot_current[inside] = -10e-6
        if cycle.op == "read" and not cycle.hot:
            current[inside] = -40e-6
    waves.data.update({"i(vvdd)": np.zeros_like(current), "i(vvddw)": np.zeros_like(current),
                       "i(vvddc)": current, "i(vvddh)": hot_current})
    hot_array, _ = macro.region_energy(waves, cycles, VDD, VHOT, True)
    cold_array, _ = macro.region_energy(waves, cycles, VDD, VHOT, False)
    assert hot_array == pytest.approx(10e-6 * VHOT * 20 * NS, rel=0.01)
    assert cold_array == pytest.approx(40e-6 * VDD * 20 * NS, rel=0.01)
    assert hot_array / cold_array == pytest.approx(0.194, abs=0.002)


def plain_waves(time, data):
    waves = macro.Waves.__new__(macro.Waves)
    waves.time = time
    waves.waves = data
    waves.__class__ = type("Plain", (macro.Waves,), {"__getitem__": lambda self, name: self.waves[name]})
    return waves


def test_standby_currents_shares_and_cycle_energy():
    cycles = patterns.STANDBY
    time = np.linspace(0, patterns.rise_ns(len(cycles)) * NS, 2001)
    first = patterns.rise_ns(len(cycles) - patterns.STANDBY_MEASURED) * NS
    # a large current before the measured cycles must not count
    early = np.where(time < first - NS, -1e-3, 0.0)
    waves = plain_waves(time, {"i(vvdd)": early - 2e-6, "i(vvddc)": np.full(time.size, -1e-6),
                               "i(vvddh)": np.full(time.size, -3e-6), "i(vvddw)": np.zeros(time.size)})
    result = macro.standby(waves, cycles, VDD, VHOT)
    assert result["vdd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result["vddc_ua"] == pytest.approx(1.0, rel=1e-3)
    assert result["vddh_ua"] == pytest.approx(3.0, rel=1e-3)
    total = 2e-6 * VDD + 1e-6 * VDD + 3e-6 * VHOT
    assert result["hot_share_pct"] == pytest.approx(100 * 3e-6 * VHOT / total, rel=1e-3)
    assert result["cold_share_pct"] == pytest.approx(100 * 1e-6 * VDD / total, rel=1e-3)
    assert result["cycle_fj"] == pytest.approx(total * 20 * NS * 1e15, rel=1e-3)


def test_standby_without_power_fails():
    cycles = patterns.STANDBY
    time = np.linspace(0, patterns.rise_ns(len(cycles)) * NS, 201)
    waves = plain_waves(time, {f"i({pin})": np.zeros(time.size) for pin in ("vvdd", "vvddc", "vvddh", "vvddw")})
    with pytest.raises(MeasureError):
        macro.standby(waves, cycles, VDD, VHOT)


def test_missing_vector_fails():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    del waves.data["x1.sae_h"]
    with pytest.raises(KeyError):
        macro.sense_split(waves, patterns.READ_ACCESS, VDD, VHOT)


def test_powerup_figures_sign_and_scale():
    time = np.linspace(0, 300 * NS, 301)
    wordline = np.where(time > 200 * NS, 1.2, 0.0)
    data = {"i(vvddw)": np.where(time > 100 * NS, 5e-6, -1e-6)}
    data.update({f"x1.xhot.wl{row}": wordline * (row == 2) for row in range(4)})
    result = macro.powerup(plain_waves(time, data))
    assert result["vddw_reverse_ua"] == pytest.approx(5.0)
    assert result["hot_wl_max_mv"] == pytest.approx(1200.0)


def test_precharge_lead():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    hot, cold = macro.precharge_lead(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert hot == pytest.approx(0.2, abs=0.02)
    assert cold == pytest.approx(0.2, abs=0.02)
    late = waves.data["x1.pre_b_h"].copy()
    waves.data["x1.pre_b_h"] = np.roll(late, int(0.4 * NS / STEP))
    hot, cold = macro.precharge_lead(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert hot == pytest.approx(-0.2, abs=0.02)
    assert cold == pytest.approx(0.2, abs=0.02)


class ResetWaves(macro.Waves):
    """Read-back words of the reset sequence, with the reset pulse, the cut row's wordline and VWL."""

    def __init__(self, words, vwl_after=VHOT, reset=True, wordline_end_ns=4.0, stray=0.0):
        cycles = patterns.RESET_MID_WRITE
        self.time = np.arange(0, patterns.rise_ns(len(cycles)) * NS + 2 * NS, STEP)
        t = self.time
        index = patterns.RESET_CYCLE
        fall = patterns.fall_ns(index) * NS
        start, stop = patterns.reset_pulse_ns()
        rst = edge(t, 2.0 * NS, 0, VDD)
        if reset:
            rst = rst * edge(t, start * NS, 0, 1, rising=False) + edge(t, stop * NS, 0, VDD)
            rst = np.minimum(rst, VDD)
        wordline = edge(t, fall + 0.3 * NS, 0, VDD) * edge(t, fall + wordline_end_ns * NS, 0, 1, rising=False)
        vwl = np.full(t.size, VHOT)
        vwl[(t >= patterns.rise_ns(index) * NS) & (t < start * NS)] = VDD
        vwl[(t >= start * NS) & (t < patterns.rise_ns(index + 1) * NS)] = vwl_after
        q = np.full(t.size, patterns.INITIAL_Q, dtype=np.int64)
        for read_index, cycle in enumerate(cycles):
            if cycle.op == "read":
                q[t >= patterns.fall_ns(read_index) * NS + 2 * NS] = words[cycle.address]
        self.data = {f"x1.xhot.wl{row}": np.zeros_like(t) for row in patterns.HOT_WORDS}
        self.data.update({"rst_n": rst, "x1.xhot.vwl": vwl, f"x1.xhot.wl{patterns.RESET_WORD}": wordline})
        self.data["x1.xhot.wl0"] = edge(t, start * NS + 0.2 * NS, 0, stray) * \
            edge(t, start * NS + 0.5 * NS, 0, 1, rising=False)
        for bit in range(patterns.WIDTH):
            self.data[f"q{bit}"] = ((q >> bit) & 1) * VDD

    def __getitem__(self, name):
        return self.data[name]


def reset_words(**changes):
    words = macro.words_before(patterns.RESET_MID_WRITE, patterns.RESET_CYCLE)
    words[patterns.RESET_WORD] = patterns.RESET_NEW
    words.update({int(key[1:]): value for key, value in changes.items()})
    return words


def test_reset_clean_write_completes():
    waves = ResetWaves(reset_words())
    result = macro.reset_mid_write(waves, patterns.RESET_MID_WRITE, VDD, VHOT)
    assert result["disturbed_bits"] == 0
    assert result["written_new_bits"] == 16
    assert result["vwl_after_reset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["reset_after_wordline_ns"] == pytest.approx(1.45, abs=0.05)
    assert result["stray_wordline_mv"] == pytest.approx(0.0, abs=1e-6)


def test_reset_stray_wordline_peak():
    waves = ResetWaves(reset_words(), stray=1.5)
    assert macro.reset_mid_write(waves, patterns.RESET_MID_WRITE, VDD, VHOT)["stray_wordline_mv"] == \
        pytest.approx(1500.0, abs=1.0)


def test_reset_counts_disturbed_bits_in_other_words_only():
    old, new = patterns.RESET_OLD, patterns.RESET_NEW
    waves = ResetWaves(reset_words(w0=0x3C3C ^ 0x0003, w10=0x6996 ^ 0x8000, **{f"w{patterns.RESET_WORD}": old}))
    result = macro.reset_mid_write(waves, patterns.RESET_MID_WRITE, VDD, VHOT)
    assert result["disturbed_bits"] == 3
    assert result["written_new_bits"] == 0
    mixed = ResetWaves(reset_words(**{f"w{patterns.RESET_WORD}": (new & 0xFF00) | (old & 0x00FF)}))
    assert macro.reset_mid_write(mixed, patterns.RESET_MID_WRITE, VDD, VHOT)["written_new_bits"] == 8


def test_reset_vwl_offset_either_side():
    high = ResetWaves(reset_words(), vwl_after=VDD)
    low = ResetWaves(reset_words(), vwl_after=VHOT - 0.05)
    assert macro.reset_mid_write(high, patterns.RESET_MID_WRITE, VDD, VHOT)["vwl_after_reset_mv"] == \
        pytest.approx(400.0, abs=0.5)
    assert macro.reset_mid_write(low, patterns.RESET_MID_WRITE, VDD, VHOT)["vwl_after_reset_mv"] == \
        pytest.approx(50.0, abs=0.5)


def test_reset_must_land_inside_the_pulse():
    with pytest.raises(MeasureError):
        macro.reset_mid_write(ResetWaves(reset_words(), reset=False), patterns.RESET_MID_WRITE, VDD, VHOT)
    with pytest.raises(MeasureError):
        macro.reset_mid_write(ResetWaves(reset_words(), wordline_end_ns=0.8), patterns.RESET_MID_WRITE, VDD, VHOT)


def test_reset_missing_vector_fails():
    waves = ResetWaves(reset_words())
    del waves.data["x1.xhot.vwl"]
    with pytest.raises(KeyError):
        macro.reset_mid_write(waves, patterns.RESET_MID_WRITE, VDD, VHOT)


def test_initial_words_flip_on_first_write():
    words = patterns.initial_words(patterns.READ_ACCESS)
    assert words[1] == 0xAAAA and words[2] == 0x5555 and words[0] == 0x5555
    assert words[15] == 0 and len(words) == 16


def test_rail_overshoot_known_bump():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    t = waves.time
    rail = np.full(t.size, VHOT)
    rail[(t > 30 * NS) & (t < 50 * NS)] = VDD
    bump = (t > 50 * NS) & (t < 50.1 * NS)
    rail[bump] = VDD + 0.12
    waves.data["x1.xhot.vwl"] = rail
    assert macro.rail_overshoot(waves, VDD) == pytest.approx(120.0, abs=0.5)


def test_rail_overshoot_below_the_rail_is_negative():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    waves.data["x1.xhot.vwl"] = np.full(waves.time.size, VHOT)
    assert macro.rail_overshoot(waves, VDD) == pytest.approx(-400.0, abs=0.5)


def test_rail_overshoot_ignores_the_reset_phase():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    rail = np.full(waves.time.size, VDD)
    rail[waves.time < 1 * NS] = VDD + 0.5
    waves.data["x1.xhot.vwl"] = rail
    assert macro.rail_overshoot(waves, VDD) == pytest.approx(0.0, abs=0.5)


def test_bitline_undershoot_after_a_write():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    index = next(i for i, cycle in enumerate(patterns.READ_ACCESS) if cycle.op == "write" and cycle.hot)
    fall = patterns.fall_ns(index) * NS
    line = waves.data["x1.hbl15"]
    line[(waves.time > fall + 4 * NS) & (waves.time < fall + 9 * NS)] = -0.25
    assert macro.bitline_undershoot(waves, patterns.READ_ACCESS, VDD) == pytest.approx(250.0, abs=0.5)


def test_bitline_undershoot_ignores_the_time_before_the_first_access():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    waves.data["x1.cblb0"][waves.time < 5 * NS] = -0.5
    # no bitline goes below VSS in an access, so the deepest level is the least read level, above VSS
    assert macro.bitline_undershoot(waves, patterns.READ_ACCESS, VDD) < 0


def access_index(cycles, op, hot):
    return next(index for index, cycle in enumerate(cycles) if cycle.op == op and cycle.hot == hot)


def wordline_bump(waves, line, at_ns, height, width_ns=0.1):
    inside = (waves.time >= at_ns * NS) & (waves.time < (at_ns + width_ns) * NS)
    waves.data[line] = np.where(inside, waves.data[line] + height, waves.data[line])


def test_wordline_peak_clean_pulses_sit_on_their_rails():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    result = macro.wordline_peak(waves, patterns.READ_ACCESS, VDD, VHOT)
    assert set(result) == {"wordline_peak_mv", "hot_read_wl_peak_mv", "hot_write_wl_peak_mv", "cold_wl_peak_mv"}
    for value in result.values():
        assert value == pytest.approx(0.0, abs=1e-6)


def test_wordline_peak_catches_the_kick_at_the_end_of_a_hot_read():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0)
    read = access_index(cycles, "read", hot=True)
    wordline_bump(waves, macro.wordline_name(cycles[read]), patterns.fall_ns(read) + 1.95, 0.1)
    result = macro.wordline_peak(waves, cycles, VDD, VHOT)
    assert result["wordline_peak_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["hot_read_wl_peak_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["hot_write_wl_peak_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wordline_peak_holds_a_hot_read_to_vddh():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0, wl_level=VDD)
    result = macro.wordline_peak(waves, cycles, VDD, VHOT)
    assert result["hot_read_wl_peak_mv"] == pytest.approx(400.0, abs=0.5)
    assert result["hot_write_wl_peak_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wordline_peak_watches_the_time_after_the_pulse():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0)
    write = access_index(cycles, "write", hot=False)
    line = macro.wordline_name(cycles[write])
    wordline_bump(waves, line, patterns.rise_ns(write + 1) - 1.0, VDD + 0.05)
    assert macro.wordline_peak(waves, cycles, VDD, VHOT)["cold_wl_peak_mv"] == pytest.approx(50.0, abs=0.5)


def test_wordline_peak_covers_unselected_rows():
    cycles = patterns.READ_ACCESS
    waves = Synthetic(cycles, 2.0, 2.0)
    read = access_index(cycles, "read", hot=True)
    wordline_bump(waves, "x1.cwl11", patterns.fall_ns(read) + 1.0, VDD + 0.02)
    result = macro.wordline_peak(waves, cycles, VDD, VHOT)
    assert result["hot_read_wl_peak_mv"] == pytest.approx(20.0, abs=0.5)


def test_wordline_peak_ignores_the_reset_phase():
    waves = Synthetic(patterns.READ_ACCESS, 2.0, 2.0)
    wordline_bump(waves, "x1.xhot.wl0", 1.0, VDD + 0.5)
    assert macro.wordline_peak(waves, patterns.READ_ACCESS, VDD, VHOT)["wordline_peak_mv"] == \
        pytest.approx(0.0, abs=1e-6)
