#!/usr/bin/env python3
"""Figures of the macro benches, from the raw file that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import patterns, rawfile  # noqa: E402
from measure.waveforms import (MeasureError, crossings, energy, first_crossing, last_crossing, plateau,  # noqa: E402
                                value_at)

NS = 1e-9
SETTLE_NS = 0.5


class Build:
    """Names of the hot region's nets, which differ between the 6T and the 8T build."""

    def __init__(self, eight_t=False):
        self.eight_t = eight_t

    def hot_wordline(self, row, write):
        if not self.eight_t:
            return f"x1.xhot.wl{row}"
        return f"x1.xhot.{'wwl' if write else 'rwl'}{row}"

    def hot_wordlines(self):
        """Every hot wordline with the rail it is held to: (name, True if VDDW on hot writes only, write line)."""
        if not self.eight_t:
            return [(f"x1.xhot.wl{row}", False) for row in patterns.HOT_WORDS]
        return ([(f"x1.xhot.rwl{row}", False) for row in patterns.HOT_WORDS] +
                [(f"x1.xhot.wwl{row}", True) for row in patterns.HOT_WORDS])

    def hot_bitlines(self, column):
        if not self.eight_t:
            return [f"x1.hbl{column}", f"x1.hblb{column}"]
        return [f"x1.hrbl{column}", f"x1.hwbl{column}", f"x1.hwblb{column}"]

    def hot_precharge(self, write):
        return "x1.wpre_b_h" if self.eight_t and write else "x1.pre_b_h"


SIX_T = Build()
EIGHT_T = Build(eight_t=True)


class Waves:
    def __init__(self, waves):
        self.waves = waves
        self.time = rawfile.vector(waves, "time")

    def __getitem__(self, name):
        return rawfile.vector(self.waves, name)


def clock_fall(waves, index, vdd):
    start = patterns.rise_ns(index) * NS
    return first_crossing(waves.time, waves["clk"], vdd / 2, "fall", start, start + patterns.PERIOD_NS * NS)


def next_clock_rise(waves, index, fall, vdd):
    """The rising clock edge that ends cycle 'index', found after its fall."""
    nominal = patterns.rise_ns(index + 1) * NS
    return first_crossing(waves.time, waves["clk"], vdd / 2, "rise", fall, nominal + 2 * NS)


def q_word(waves, when, vdd):
    word = 0
    for bit in range(patterns.WIDTH):
        if value_at(waves.time, waves[f"q{bit}"], when) > vdd / 2:
            word |= 1 << bit
    return word


def read_errors(waves, cycles, vdd):
    """Wrong bits over every read, with Q sampled just before the next rising edge."""
    errors = 0
    for index, word in patterns.expected_reads(cycles).items():
        when = patterns.rise_ns(index + 1) * NS - SETTLE_NS * NS
        errors += bin(q_word(waves, when, vdd) ^ word).count("1")
    return errors


def settle_time(waves, index, word, vdd):
    """Clock fall of read 'index' and the time its last changing Q bit crosses 50%, which is the fall itself
    when Q already holds the word."""
    fall = clock_fall(waves, index, vdd)
    stop = patterns.rise_ns(index + 1) * NS
    before = q_word(waves, fall, vdd)
    latest = fall
    for bit in range(patterns.WIDTH):
        if not (before ^ word) >> bit & 1:
            continue
        crossed = last_crossing(waves.time, waves[f"q{bit}"], vdd / 2, fall, stop)
        latest = max(latest, crossed if crossed is not None else float("inf"))
    return fall, latest, before


def access_times(waves, cycles, vdd):
    """Clock fall to the last Q bit crossing 50%, for each measured read, split by region."""
    hot, cold = [], []
    for index, word in patterns.expected_reads(cycles).items():
        cycle = cycles[index]
        if not cycle.measured:
            continue
        fall, latest, before = settle_time(waves, index, word, vdd)
        if before == word:
            raise MeasureError(f"cycle {index}: Q does not change, so no access time can be taken")
        (hot if cycle.hot else cold).append((latest - fall) / NS)
    if not hot or not cold:
        raise MeasureError("the sequence needs measured reads in both regions")
    return max(hot), max(cold)


def q_crossings_between_reads(waves, cycles, vdd):
    """Crossings of half the supply by any Q bit from each read's access time (its clock fall, when Q keeps its
    word) to the next read's clock fall."""
    reads = patterns.expected_reads(cycles)
    order = sorted(reads)
    if len(order) < 2:
        raise MeasureError("the sequence needs two reads to hold Q between them")
    count = 0
    for this, following in zip(order, order[1:]):
        _, settled, _ = settle_time(waves, this, reads[this], vdd)
        end = clock_fall(waves, following, vdd)
        for bit in range(patterns.WIDTH):
            for edge in ("rise", "fall"):
                count += crossings(waves.time, waves[f"q{bit}"], vdd / 2, edge, settled + 1e-13, end).size
    return count


def wordline_name(cycle, build=SIX_T):
    if cycle.hot:
        return build.hot_wordline(cycle.address, cycle.op == "write")
    return f"x1.cwl{cycle.address - len(patterns.HOT_WORDS)}"


def wordline_levels(waves, cycles, vdd, vhot, build=SIX_T):
    """Plateau of the selected hot wordline on hot writes and hot reads (the 8T build: WWL and RWL)."""
    write_drop, read_deviation = None, None
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle" or not cycle.hot:
            continue
        fall = patterns.fall_ns(index) * NS
        level = plateau(waves.time, waves[wordline_name(cycle, build)], fall, fall + patterns.PERIOD_NS / 2 * NS)
        if cycle.op == "write":
            drop = (vdd - level) * 1e3
            write_drop = drop if write_drop is None else max(write_drop, drop)
        else:
            deviation = abs(level - vhot) * 1e3
            read_deviation = deviation if read_deviation is None else max(read_deviation, deviation)
    if write_drop is None or read_deviation is None:
        raise MeasureError("the sequence needs hot writes and hot reads")
    return write_drop, read_deviation


def wordline_margin(waves, cycles, vdd):
    """Least time from the wordline enable falling to the next rising clock edge."""
    margin = None
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        fall = clock_fall(waves, index, vdd)
        next_rise = next_clock_rise(waves, index, fall, vdd)
        ends = last_crossing(waves.time, waves["x1.wlen"], vdd / 2, fall, next_rise)
        if ends is None or value_at(waves.time, waves["x1.wlen"], next_rise) > vdd / 2:
            raise MeasureError(f"cycle {index}: the wordline enable is still high at the next rising edge")
        value = (next_rise - ends) / NS
        margin = value if margin is None else min(margin, value)
    if margin is None:
        raise MeasureError("the sequence has no access")
    return margin


def rail_overshoot(waves, vdd):
    """Highest excursion of the hot wordline rail above VDDW, after reset is released."""
    start = patterns.FIRST_RISE_NS * NS
    mask = waves.time >= start
    if not mask.any():
        raise MeasureError("the run ends before the first rising edge")
    return (float(waves["x1.xhot.vwl"][mask].max()) - vdd) * 1e3


WORDLINE_KINDS = ("hot_read", "hot_write", "cold")
COLD_ROWS = 12


def wordline_kind(cycle):
    if not cycle.hot:
        return "cold"
    return "hot_write" if cycle.op == "write" else "hot_read"


def wordline_peak(waves, cycles, vdd, vhot, build=SIX_T):
    """Highest excursion of any wordline above its rail, in mV, overall and by the kind of access.

    Each access is watched from its clock fall to the next access's clock fall (or the end of the run), which
    covers its wordline pulse and the fall after it. The 6T hot wordlines are held to VDDW in a hot write and to
    VDDH otherwise. The 8T read wordlines are held to VDDH and its write wordlines to VDDW in every access. The
    cold ones are held to VDDC.
    """
    accesses = [index for index, cycle in enumerate(cycles) if cycle.op != "idle"]
    if not accesses:
        raise MeasureError("the sequence has no access")
    falls = [clock_fall(waves, index, vdd) for index in accesses]
    cold_lines = [f"x1.cwl{row}" for row in range(COLD_ROWS)]
    peaks = {}
    for position, index in enumerate(accesses):
        cycle = cycles[index]
        start = falls[position]
        stop = falls[position + 1] if position + 1 < len(accesses) else waves.time[-1]
        window = (waves.time >= start) & (waves.time <= stop)
        hot_write = cycle.hot and cycle.op == "write"
        rails = [(line, vdd if write_line or (hot_write and not build.eight_t) else vhot)
                 for line, write_line in build.hot_wordlines()]
        highest = max(max(float(waves[line][window].max()) - rail for line, rail in rails),
                      max(float(waves[line][window].max()) - vdd for line in cold_lines))
        kind = wordline_kind(cycle)
        peaks[kind] = max(peaks.get(kind, highest), highest)
    result = {f"{kind}_wl_peak_mv": peaks[kind] * 1e3 for kind in WORDLINE_KINDS if kind in peaks}
    result["wordline_peak_mv"] = max(peaks.values()) * 1e3
    return result


def bitline_undershoot(waves, cycles, vdd, build=SIX_T):
    """Deepest level below VSS of the accessed region's saved bitlines (columns 0 and 15), in mV.

    Each access is watched from its clock fall to the next cycle's clock fall (or the end of the run). The
    precharge's gate edge at the rising edge pulls a low bitline below VSS before the precharge restores it, so
    the window runs on past that edge. A bitline below VSS turns on the access devices of the unselected cells
    on it and forward-biases its junctions.
    """
    deepest = None
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        fall = clock_fall(waves, index, vdd)
        next_rise = next_clock_rise(waves, index, fall, vdd)
        stop = min(next_rise + patterns.PERIOD_NS / 2 * NS, float(waves.time[-1]))
        window = (waves.time >= fall) & (waves.time <= stop)
        for column in (0, 15):
            lines = (build.hot_bitlines(column) if cycle.hot else [f"x1.cbl{column}", f"x1.cblb{column}"])
            for line in lines:
                value = -float(waves[line][window].min()) * 1e3
                deepest = value if deepest is None else max(deepest, value)
    if deepest is None:
        raise MeasureError("the sequence has no access")
    return deepest


def precharge_lead(waves, cycles, vdd, vhot, build=SIX_T):
    """Least time from the precharge turning off (PRE_B at 50%) to the selected wordline at 50%, by region."""
    leads = {True: [], False: []}
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        rail = vhot if cycle.hot else vdd
        fall = clock_fall(waves, index, vdd)
        stop = patterns.rise_ns(index + 1) * NS
        write = cycle.op == "write"
        line = waves[build.hot_precharge(write) if cycle.hot else "x1.pre_b_c"]
        released = first_crossing(waves.time, line, rail / 2, "rise", fall, stop)
        level = vdd if cycle.hot and write else rail
        raised = first_crossing(waves.time, waves[wordline_name(cycle, build)], level / 2, "rise", fall, stop)
        leads[cycle.hot].append((raised - released) / NS)
    if not leads[True] or not leads[False]:
        raise MeasureError("the sequence needs accesses in both regions")
    return min(leads[True]), min(leads[False])


def region_splits(waves, cycles, vdd, vhot, regions=("hot", "cold")):
    """Least bitline split at the sense enable's 50% point, columns 0 and 15, for each region that the cycles read."""
    splits = {"hot": [], "cold": []}
    for index, cycle in enumerate(cycles):
        region = "hot" if cycle.hot else "cold"
        if cycle.op != "read" or region not in regions:
            continue
        rail = vhot if cycle.hot else vdd
        prefix = "h" if cycle.hot else "c"
        fall = clock_fall(waves, index, vdd)
        enable = waves[f"x1.sae_{region[0]}"]
        when = first_crossing(waves.time, enable, rail / 2, "rise", fall, patterns.rise_ns(index + 1) * NS)
        for column in (0, 15):
            true = value_at(waves.time, waves[f"x1.{prefix}bl{column}"], when)
            comp = value_at(waves.time, waves[f"x1.{prefix}blb{column}"], when)
            splits[region].append(abs(true - comp) * 1e3)
    return {region: min(values) for region, values in splits.items() if values}


def read_bitline_margins(waves, cycles, vdd, vhot):
    """Least margin of the 8T read bitlines against the sense stage's threshold at the sense enable's 50% point,
    columns 0 and 15, in mV: (on a column that discharges, threshold less RBL; on a held one, RBL less threshold).

    The threshold is the node vm_h, a copy of the sense stage's RBL inverter in the deck with its input tied to its
    output, which tracks the corner and the rail."""
    reads = patterns.expected_reads(cycles)
    low, high = [], []
    for index, word in reads.items():
        cycle = cycles[index]
        if not cycle.hot:
            continue
        fall = clock_fall(waves, index, vdd)
        when = first_crossing(waves.time, waves["x1.sae_h"], vhot / 2, "rise", fall, patterns.rise_ns(index + 1) * NS)
        threshold = value_at(waves.time, waves["vm_h"], when)
        for column in (0, 15):
            level = value_at(waves.time, waves[f"x1.hrbl{column}"], when)
            if (word >> column) & 1:
                high.append((level - threshold) * 1e3)
            else:
                low.append((threshold - level) * 1e3)
    if not low or not high:
        raise MeasureError("the hot reads need both data values in columns 0 and 15")
    return min(low), min(high)


def sense_split(waves, cycles, vdd, vhot):
    """Least hot and least cold bitline split at the sense enable."""
    splits = region_splits(waves, cycles, vdd, vhot)
    if len(splits) < 2:
        raise MeasureError("the sequence needs reads in both regions")
    return splits["hot"], splits["cold"]


def region_energy(waves, cycles, vdd, vhot, hot):
    """Energy per read from the region's array pins and from all pins, over reads that follow a read there."""
    array, total, count = 0.0, 0.0, 0
    supplies = {"vvdd": vdd, "vvddc": vdd, "vvddw": vdd, "vvddh": vhot}
    array_pins = ("vvddh", "vvddw") if hot else ("vvddc",)
    for index, cycle in enumerate(cycles):
        if cycle.op != "read" or cycle.hot != hot or not cycle.measured:
            continue
        start, stop = patterns.rise_ns(index) * NS, patterns.rise_ns(index + 1) * NS
        for pin, volts in supplies.items():
            value = energy(waves.time, waves[f"i({pin})"], volts, start, stop)
            total += value
            if pin in array_pins:
                array += value
        count += 1
    if count == 0:
        raise MeasureError("no measured reads in the region")
    return array / count, total / count


def active_power(waves, cycles, vdd, vhot):
    supplies = {"vvdd": vdd, "vvddc": vdd, "vvddw": vdd, "vvddh": vhot}
    start = patterns.rise_ns(patterns.POWER_FIRST) * NS
    stop = patterns.rise_ns(len(cycles)) * NS
    total = sum(energy(waves.time, waves[f"i({pin})"], volts, start, stop) for pin, volts in supplies.items())
    return total / (stop - start)


def standby(waves, cycles, vdd, vhot):
    """Average current of each supply pin over the last idle cycles, each region's share of the power, and the
    energy of one idle cycle."""
    supplies = {"vdd": vdd, "vddc": vdd, "vddh": vhot, "vddw": vdd}
    start = patterns.rise_ns(len(cycles) - patterns.STANDBY_MEASURED) * NS
    stop = patterns.rise_ns(len(cycles)) * NS
    energies = {pin: energy(waves.time, waves[f"i(v{pin})"], volts, start, stop) for pin, volts in supplies.items()}
    total = sum(energies.values())
    if total <= 0:
        raise MeasureError("the supplies deliver no power in the idle cycles")
    result = {f"{pin}_ua": energies[pin] / volts / (stop - start) * 1e6 for pin, volts in supplies.items()}
    result.update(hot_share_pct=100 * (energies["vddh"] + energies["vddw"]) / total,
                  cold_share_pct=100 * energies["vddc"] / total,
                  cycle_fj=total / patterns.STANDBY_MEASURED * 1e15)
    return result


def powerup(waves):
    """Current pushed back into the VDDW pin, and the highest hot wordline, while reset is held low."""
    reverse = float(waves["i(vvddw)"].max())
    wordline = max(float(waves[f"x1.xhot.wl{row}"].max()) for row in range(4))
    return {"vddw_reverse_ua": reverse * 1e6, "hot_wl_max_mv": wordline * 1e3}


POWERUP_BENCHES = ("powerup", "powerup_reverse")
VWL_SETTLE_NS = 3.0


def words_before(cycles, stop):
    """Contents of every written word after the writes of cycles[:stop]."""
    memory = {}
    for cycle in cycles[:stop]:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
    return memory


def reset_mid_write(waves, cycles, vdd, vhot):
    """Bits lost in other words, the hot wordline rail after reset, and how much of the cut word was written."""
    index = patterns.RESET_CYCLE
    cut = cycles[index]
    if cut.op != "write" or not cut.hot:
        raise MeasureError(f"cycle {index} must be a hot write")
    fall = patterns.fall_ns(index) * NS
    next_rise = patterns.rise_ns(index + 1) * NS
    asserted = first_crossing(waves.time, waves["rst_n"], vdd / 2, "fall", fall, next_rise)
    selected = waves[wordline_name(cut)]
    raised = first_crossing(waves.time, selected, vhot / 2, "rise", fall, next_rise)
    if value_at(waves.time, selected, asserted) < vhot / 2:
        raise MeasureError("RST_N falls outside the wordline pulse of the cut write")

    window = (waves.time >= fall) & (waves.time <= next_rise)
    others = [waves[f"x1.xhot.wl{row}"][window].max() for row in patterns.HOT_WORDS if row != cut.address]

    deviation = np.abs(waves["x1.xhot.vwl"] - vhot)
    after = (waves.time >= asserted + VWL_SETTLE_NS * NS) & (waves.time <= next_rise)
    if not np.any(after):
        raise MeasureError("no VWL samples between the settling time and the next rising edge")

    before = words_before(cycles, index)
    disturbed, written = 0, None
    for read_index, cycle in enumerate(cycles):
        if cycle.op != "read" or read_index <= index:
            continue
        word = q_word(waves, patterns.rise_ns(read_index + 1) * NS - SETTLE_NS * NS, vdd)
        if cycle.address == cut.address:
            written = patterns.WIDTH - bin(word ^ cut.data).count("1")
        elif cycle.address not in before:
            raise MeasureError(f"cycle {read_index} reads word {cycle.address}, which was never written")
        else:
            disturbed += bin(word ^ before[cycle.address]).count("1")
    if written is None:
        raise MeasureError("the sequence never reads back the cut word")
    return {"disturbed_bits": disturbed, "vwl_after_reset_mv": float(deviation[after].max()) * 1e3,
            "written_new_bits": written, "reset_after_wordline_ns": (asserted - raised) / NS,
            "stray_wordline_mv": float(max(others)) * 1e3}


def energy_figures(bench, waves, cycles, vdd, vhot):
    """Read energy of each region and their ratios, or the active power, alike in both builds."""
    if bench == "active_power":
        return {"power_uw": active_power(waves, cycles, vdd, vhot) * 1e6}
    hot_array, hot_all = region_energy(waves, cycles, vdd, vhot, True)
    cold_array, cold_all = region_energy(waves, cycles, vdd, vhot, False)
    return dict(hot_array_fj=hot_array * 1e15, cold_array_fj=cold_array * 1e15,
                hot_all_fj=hot_all * 1e15, cold_all_fj=cold_all * 1e15,
                ratio_array=hot_array / cold_array, ratio_all=hot_all / cold_all)


def figures_8t(bench, waves, vdd, vhot):
    """The 8T build's figures: the hot read bitline's margins in place of the hot split, and no rail switch."""
    cycles = patterns.SEQUENCES[bench]
    result = {"errors": read_errors(waves, cycles, vdd)}
    if bench == "read_access":
        build = EIGHT_T
        hot, cold = access_times(waves, cycles, vdd)
        write_drop, read_deviation = wordline_levels(waves, cycles, vdd, vhot, build)
        splits = region_splits(waves, cycles, vdd, vhot, regions=("cold",))
        if "cold" not in splits:
            raise MeasureError("the sequence needs a cold read")
        margin_low, margin_high = read_bitline_margins(waves, cycles, vdd, vhot)
        result.update(hot_ns=hot, cold_ns=cold, hot_minus_cold_ns=hot - cold,
                      hot_wl_write_drop_mv=write_drop, hot_wl_read_error_mv=read_deviation,
                      wlen_margin_ns=wordline_margin(waves, cycles, vdd),
                      bitline_undershoot_mv=bitline_undershoot(waves, cycles, vdd, build),
                      split_cold_mv=splits["cold"], rbl_margin_low_mv=margin_low, rbl_margin_high_mv=margin_high,
                      q_crossings=q_crossings_between_reads(waves, cycles, vdd))
        result.update(wordline_peak(waves, cycles, vdd, vhot, build))
        lead_hot, lead_cold = precharge_lead(waves, cycles, vdd, vhot, build)
        result.update(precharge_lead_hot_ns=lead_hot, precharge_lead_cold_ns=lead_cold)
    elif bench in ("read_energy", "active_power"):
        result.update(energy_figures(bench, waves, cycles, vdd, vhot))
    elif bench != "march":
        raise MeasureError(f"the 8T build has no {bench} bench")
    return result


def figures(bench, waves, vdd, vhot):
    if bench in POWERUP_BENCHES:
        return powerup(waves)
    cycles = patterns.SEQUENCES[bench]
    if bench == "reset_mid_write":
        return reset_mid_write(waves, cycles, vdd, vhot)
    if bench == "standby":
        return standby(waves, cycles, vdd, vhot)
    result = {"errors": read_errors(waves, cycles, vdd)}
    if bench == "read_access":
        hot, cold = access_times(waves, cycles, vdd)
        write_drop, read_deviation = wordline_levels(waves, cycles, vdd, vhot)
        split_hot, split_cold = sense_split(waves, cycles, vdd, vhot)
        result.update(hot_ns=hot, cold_ns=cold, hot_minus_cold_ns=hot - cold,
                      hot_wl_write_drop_mv=write_drop, hot_wl_read_error_mv=read_deviation,
                      wlen_margin_ns=wordline_margin(waves, cycles, vdd),
                      vwl_overshoot_mv=rail_overshoot(waves, vdd),
                      bitline_undershoot_mv=bitline_undershoot(waves, cycles, vdd),
                      split_hot_mv=split_hot, split_cold_mv=split_cold,
                      q_crossings=q_crossings_between_reads(waves, cycles, vdd))
        result.update(wordline_peak(waves, cycles, vdd, vhot))
        lead_hot, lead_cold = precharge_lead(waves, cycles, vdd, vhot)
        result.update(precharge_lead_hot_ns=lead_hot, precharge_lead_cold_ns=lead_cold)
    elif bench == "hot_split":
        splits = region_splits(waves, cycles, vdd, vhot)
        if "hot" not in splits:
            raise MeasureError("the sequence needs a hot read")
        result["split_hot_mv"] = splits["hot"]
    elif bench in ("read_energy", "active_power"):
        result.update(energy_figures(bench, waves, cycles, vdd, vhot))
    return result


def main(argv):
    benches = list(patterns.SEQUENCES) + list(POWERUP_BENCHES)
    eight_t = "--8t" in argv[1:]
    argv = [word for word in argv if word != "--8t"]
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: macro.py {{{','.join(benches)}}} [--8t]")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vhot = float(os.environ["SIGNOFF_VHOT"])
    except (KeyError, ValueError) as error:
        sys.exit(f"macro.py: run environment incomplete ({error})")
    try:
        waves = Waves(rawfile.read(folder / "tran.raw"))
        result = (figures_8t if eight_t else figures)(argv[1], waves, vdd, vhot)
    except (MeasureError, rawfile.RawError) as error:
        sys.exit(f"macro.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
