import shutil

import numpy as np
import pytest

from measure import patterns
from measure.rawfile import RawError
from measure.waveforms import MeasureError
from model import characterise, trace
from model.characterise import CharacteriseError

NS = 1e-9
STEP = 0.005 * NS
VDD, VHOT = 1.8, 1.4
CASES = characterise.ROOT / "tests" / "cases"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# netlist helpers

NETLIST = """
.subckt hot_subarray ROW_B0 RAIL_W BL0
+ BLB0 VDDH VDDW VSS
X1 wl0 ROW_B0 vwl VDDW sky130_fd_pr__pfet_01v8 w=8 l=0.15
Cw1 wl0 VSS 20f
Cw2 wl0 BL0 2e-15
Cw3 BL0 VSS 1.5f
.ends
.subckt sense_amp_hot SAE BL BLB D DB VPWR VSS
XMtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMin X_BL BL TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25
XMreset OUT SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
.subckt timing CLK Y VDD VSS
XC1 CLK Y VDD VSS gate_inv
.ends
"""


def test_spice_numbers():
    assert characterise.spice_number("20f") == pytest.approx(20e-15)
    assert characterise.spice_number("2e-15") == pytest.approx(2e-15)
    assert characterise.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        characterise.spice_number("fast")


def test_net_capacitance_counts_both_nets():
    cells = characterise.subcircuits(NETLIST)
    assert cells["hot_subarray"][0] == ["row_b0", "rail_w", "bl0", "blb0", "vddh", "vddw", "vss"]
    totals = characterise.net_capacitance(cells, "hot_subarray")
    assert totals["wl0"] == pytest.approx(22e-15)
    assert totals["bl0"] == pytest.approx(3.5e-15)
    assert totals["vss"] == pytest.approx(21.5e-15)


def test_net_capacitance_refuses_missing_or_garbled():
    cells = characterise.subcircuits(NETLIST)
    with pytest.raises(CharacteriseError):
        characterise.net_capacitance(cells, "cold_array")
    garbled = characterise.subcircuits(NETLIST.replace("Cw3 BL0 VSS 1.5f", "Cw3 BL0 VSS big"))
    with pytest.raises(CharacteriseError):
        characterise.net_capacitance(garbled, "hot_subarray")


def test_input_load_keeps_gated_devices_on_their_bulk():
    cells = characterise.subcircuits(NETLIST)
    text = characterise.input_load(cells, "sense_amp_hot", ["sae"])
    lines = text.splitlines()
    assert lines[0] == ".subckt sense_amp_hot_load sae bl blb d db vpwr vss"
    assert "XMtail vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" in lines
    assert "XMreset vpwr sae vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in lines
    assert not any(line.startswith("XMin") for line in lines)


def test_input_load_refuses_hierarchy_and_unknown_ports():
    cells = characterise.subcircuits(NETLIST)
    with pytest.raises(CharacteriseError):
        characterise.input_load(cells, "timing", ["clk"])
    with pytest.raises(CharacteriseError):
        characterise.input_load(cells, "sense_amp_hot", ["go"])


SUBARRAY_8T = """
.subckt hot_subarray_8t ROW_B0 ROW_OFF0 RAIL_W WBL0 WBL1 WBLB0 WBLB1 RBL0 RBL1 VDDH VDDW VSS
XRAIL RAIL_W RAIL_W_B VDDW VSS gate_inv
XDRV0 ROW_B0 ROW_OFF0 RAIL_W_B WWL0 RWL0 VDDH VDDW VSS wl_driver_8t
XC0_0 WBL0 WBLB0 RBL0 WWL0 RWL0 XC0_0_Q XC0_0_QB VDDH VSS bitcell_hot_8t
XC0_1 WBL1 WBLB1 RBL1 WWL0 RWL0 XC0_1_Q XC0_1_QB VDDH VSS bitcell_hot_8t
XC1_1 WBL1 WBLB1 RBL1 WWL1 RWL1 XC1_1_Q XC1_1_QB VDDH VSS bitcell_hot_8t
CRWL0 RWL0 VSS 27.3f
CWWL0_RWL0 WWL0 RWL0 7.55f
CRBL0 RBL0 VSS 1.8f
CRBL1 RBL1 VSS 1.8f
CRAIL RAIL_W VSS 3f
.ends
.subckt bitcell_hot_8t WBL WBLB RBL WWL RWL Q QB VDDH VSS
XMread_access RBL RWL READ VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends
.subckt rbl_sense PRE_B SAE RBL D DB VPWR VSS
XMpre_line MID PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV RBL LOW_B VPWR VSS rbl_inverter
.ends
"""
SUPPLIES_8T = {"vddh": "VDDH", "vddw": "VDDW", "vss": "0"}


def test_input_load_passes_over_a_subcircuit_that_no_input_reaches():
    cells = characterise.subcircuits(SUBARRAY_8T)
    lines = characterise.input_load(cells, "rbl_sense", ["pre_b"]).splitlines()
    assert lines[1:] == ["XMpre_line vpwr pre_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15", ".ends"]
    with pytest.raises(CharacteriseError):
        characterise.input_load(cells, "rbl_sense", ["rbl"])


def test_subarray_8t_keeps_the_whole_columns_and_the_accessed_row():
    cells = characterise.subcircuits(SUBARRAY_8T)
    outside = characterise.subarray_8t_outside(cells, SUPPLIES_8T, (0,))
    assert outside["wbl0"] == "HWBL0" and outside["rbl1"] is None and outside["row_b0"] == "ROW_B0"
    lines, stored = characterise.subarray_8t_lines(cells, outside, "VDDH_COL", "VDDH_LOAD")
    assert "XHRAIL RAIL_W HRAIL_W_B VDDW 0 gate_inv" in lines
    assert "XHDRV0 ROW_B0 ROW_OFF0 HRAIL_W_B HWWL0 HRWL0 VDDH VDDW 0 wl_driver_8t" in lines
    assert "XHC0_0 HWBL0 HWBLB0 HRBL0 HWWL0 HRWL0 HXC0_0_Q HXC0_0_QB VDDH_COL 0 bitcell_hot_8t" in lines
    assert "XHC0_1 0 0 0 HWWL0 HRWL0 0 0 VDDH_LOAD 0 bitcell_hot_8t_load" in lines
    assert not any(line.startswith("XHC1_1") for line in lines)
    assert "CHWWL0_RWL0 HWWL0 HRWL0 7.55f" in lines
    assert "CHRBL0 HRBL0 0 1.8f" in lines
    assert not any(line.startswith("CHRBL1") for line in lines)
    assert stored == [(0, 0, "HXC0_0_Q", "HXC0_0_QB")]


def test_subarray_8t_refuses_what_the_slice_cannot_place():
    cells = characterise.subcircuits(SUBARRAY_8T.replace("CRAIL RAIL_W VSS 3f", "RW RAIL_W VSS 10"))
    outside = characterise.subarray_8t_outside(cells, SUPPLIES_8T, (0,))
    with pytest.raises(CharacteriseError):
        characterise.subarray_8t_lines(cells, outside, "VDDH_COL", "VDDH_LOAD")
    with pytest.raises(CharacteriseError):
        characterise.subarray_8t_outside(characterise.subcircuits(NETLIST), SUPPLIES_8T, (0,))


def test_rail_select_8t_takes_what_rail_w_drives():
    cells = characterise.subcircuits(SUBARRAY_8T)
    outside = characterise.subarray_8t_outside(cells, {"vddh": "VDDH_LOAD", "vddw": "VDD_LOAD", "vss": "0"}, ())
    assert characterise.rail_select_8t_lines(cells, outside) == ["XHRAIL RAIL_W HRAIL_W_B VDD_LOAD 0 gate_inv",
                                                                 "CHRAIL RAIL_W 0 3f"]


# slice read stages

def ramp(time, at, low, high, width=0.1 * NS):
    """Linear edge whose midpoint is at 'at'."""
    return low + (high - low) * np.clip((time - at + width / 2) / width, 0, 1)


def slice_waves(times, index=4):
    """Waves of the slice's hot read in cycle index, with the stage edges at the given times after CLK falls."""
    total = patterns.rise_ns(len(characterise.SLICE)) * NS
    time = np.arange(0, total, STEP)
    fall = patterns.fall_ns(index) * NS
    clock = np.zeros_like(time)
    for cycle in range(len(characterise.SLICE) + 1):
        clock = np.maximum(clock, ramp(time, patterns.rise_ns(cycle) * NS, 0, VDD) *
                           ramp(time, patterns.fall_ns(cycle) * NS, 1, 0))
    at = {name: fall + value * NS for name, value in times.items()}
    waves = {"time": time, "clk": clock,
             "wlen": ramp(time, at["wlen"], 0, VDD),
             "row_b0": ramp(time, at["row"], VDD, 0),
             "hwl0": ramp(time, at["wordline"], 0, VHOT) * ramp(time, at["wordline_off"], 1, 0),
             "sae_h": ramp(time, at["sae"], 0, VHOT)}
    for column in characterise.REAL_COLUMNS:
        one = (characterise.HOT_WORD >> column) & 1
        # the low bitline falls 1 V/ns from the wordline, so it is 100 mV down at the split time
        falling = VHOT - np.clip((time - (at[f"ready{column}"] - 0.1 * NS)) / NS, 0, 1)
        high = np.full_like(time, VHOT)
        waves[f"hbl{column}"], waves[f"hblb{column}"] = (high, falling) if one else (falling, high)
        rising = ramp(time, at[f"data{column}"], 0, VHOT)
        waves[f"dh{column}"], waves[f"dbh{column}"] = (rising, np.zeros_like(time)) if one else \
            (np.zeros_like(time), rising)
        q_before = (patterns.INITIAL_Q >> column) & 1
        waves[f"q{column}"] = ramp(time, at[f"q{column}"], VDD * q_before, VDD * one)
    return characterise.Waves(waves)


TIMES = {"wlen": 0.40, "row": 0.60, "wordline": 0.70, "wordline_off": 2.2, "sae": 0.90,
         "ready0": 0.80, "ready1": 0.85, "data0": 1.05, "data1": 1.10, "q0": 1.30, "q1": 1.45}


def test_read_stages_known_delays():
    stages = characterise.read_stages(slice_waves(TIMES), 4, VDD, VHOT)
    expected = {"clock_to_wlen": 0.40, "decoder": 0.20, "wordline": 0.10, "split": 0.15, "sense_timer": 0.50,
                "sense_amp": 0.20, "output": 0.35, "read_pulse": 1.50, "access": 1.45}
    for name, value in expected.items():
        assert stages[name] / NS == pytest.approx(value, abs=0.01), name


def test_read_stages_take_the_slower_column_in_both_orders():
    swapped = dict(TIMES, q0=1.60)
    stages = characterise.read_stages(slice_waves(swapped), 4, VDD, VHOT)
    assert stages["access"] / NS == pytest.approx(1.60, abs=0.01)
    assert stages["split"] / NS == pytest.approx(0.10, abs=0.01)
    assert stages["sense_amp"] / NS == pytest.approx(0.15, abs=0.01)
    assert stages["output"] / NS == pytest.approx(0.55, abs=0.01)


def test_read_stages_time_the_amplifier_from_its_enable():
    late = dict(TIMES, ready0=1.00, ready1=1.00, data0=1.25, data1=1.25)
    stages = characterise.read_stages(slice_waves(late), 4, VDD, VHOT)
    assert stages["sense_amp"] / NS == pytest.approx(0.35, abs=0.01)
    assert stages["split"] / NS == pytest.approx(0.30, abs=0.01)


def test_read_stages_refuse_a_wrong_word():
    waves = slice_waves(TIMES)
    waves.waves["q0"] = np.full_like(waves.time, 0.0)
    with pytest.raises(MeasureError):
        characterise.read_stages(waves, 4, VDD, VHOT)


def test_read_stages_refuse_a_missing_signal():
    waves = slice_waves(TIMES)
    del waves.waves["sae_h"]
    with pytest.raises(RawError):
        characterise.read_stages(waves, 4, VDD, VHOT)


def slice_waves_8t(times, index=4):
    """The 8T form of slice_waves: a read wordline, and one read bitline a column that falls 1 V/ns from
    ready - 0.1 ns on a column whose cell holds 0, against a sense threshold 0.1 V below VHOT."""
    waves = slice_waves(times, index).waves
    time = waves["time"]
    waves["hrwl0"] = waves.pop("hwl0")
    waves["vm_h"] = np.full_like(time, VHOT - 0.1)
    for column in characterise.REAL_COLUMNS:
        del waves[f"hbl{column}"], waves[f"hblb{column}"]
        one = (characterise.HOT_WORD >> column) & 1
        falling = VHOT - np.clip((time - (times[f"ready{column}"] * NS + patterns.fall_ns(index) * NS
                                          - 0.1 * NS)) / NS, 0, 1)
        waves[f"hrbl{column}"] = np.full_like(time, VHOT) if one else falling
    return characterise.Waves(waves)


def test_read_stages_8t_time_the_read_bitline_from_the_read_wordline():
    stages = characterise.read_stages(slice_waves_8t(TIMES), 4, VDD, VHOT, eight_t=True)
    # column 1 holds 0 (0x5555), so its read bitline is the one that falls
    assert "split" not in stages
    assert stages["rbl_fall"] / NS == pytest.approx(0.15, abs=0.01)
    assert stages["wordline"] / NS == pytest.approx(0.10, abs=0.01)
    assert stages["access"] / NS == pytest.approx(1.45, abs=0.01)


def test_read_stages_8t_refuse_a_read_bitline_that_never_falls():
    waves = slice_waves_8t(TIMES)
    waves.waves["hrbl1"] = np.full_like(waves.time, VHOT)
    with pytest.raises(MeasureError):
        characterise.read_stages(waves, 4, VDD, VHOT, eight_t=True)


# energies

def supply_waves(currents):
    """Constant current drawn from each supply (ngspice's sign: negative when the source delivers)."""
    total = patterns.rise_ns(len(characterise.SLICE)) * NS
    time = np.arange(0, total, 0.1 * NS)
    waves = {"time": time}
    for source, (amperes_idle, amperes_access) in currents.items():
        current = np.full_like(time, -amperes_idle)
        access = (time >= patterns.rise_ns(4) * NS) & (time < patterns.rise_ns(5) * NS)
        current[access] = -amperes_access
        waves[f"i({source})"] = current
    return characterise.Waves(waves)


def test_access_energy_less_idle():
    waves = supply_waves({"vvdd": (1e-6, 11e-6)})
    volts = {"vvdd": VDD}
    idle = characterise.window_energy(waves, ["vvdd"], volts, characterise.IDLE_CYCLE, 1)["vvdd"]
    assert idle == pytest.approx(VDD * 1e-6 * 20 * NS, rel=1e-3)
    access = characterise.access_energy(waves, ["vvdd"], volts, 4)["vvdd"]
    assert access == pytest.approx(VDD * (10e-6 * 20 * NS + 1e-6 * 20 * NS), rel=1e-3)


def test_combined_energies_scale_the_columns():
    parts = {"vvdd": 1.0, "vvddh": 2.0, "vvddw": 3.0, "vvddc": 5.0, "vcolh": 7.0, "vcolc": 11.0, "vcold": 13.0}
    hot_array, hot_all = characterise.combine(parts, 17.0, True)
    cold_array, cold_all = characterise.combine(parts, 17.0, False)
    assert hot_array == pytest.approx(2.0 + 3.0 + 8 * 7.0)
    assert cold_array == pytest.approx(5.0 + 8 * 11.0)
    assert hot_all == cold_all == pytest.approx(1 + 2 + 3 + 5 + 8 * (7 + 11 + 13) + 17)


def test_error_pct():
    assert characterise.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert characterise.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        characterise.error_pct(1.0, 0.0)


# transistor read

def macro_waves(cycles, delay_ns, wrong_bit=None):
    total = patterns.rise_ns(len(cycles)) * NS + 2 * NS
    time = np.arange(0, total, 0.01 * NS)
    clock = np.zeros_like(time)
    for cycle in range(len(cycles) + 1):
        clock = np.maximum(clock, ramp(time, patterns.rise_ns(cycle) * NS, 0, VDD) *
                           ramp(time, patterns.fall_ns(cycle) * NS, 1, 0))
    waves = {"time": time, "clk": clock}
    word = patterns.expected_reads(cycles)[1]
    for bit in range(patterns.WIDTH):
        before = (patterns.INITIAL_Q >> bit) & 1
        after = (word >> bit) & 1
        if wrong_bit == bit:
            after = before
        waves[f"q{bit}"] = ramp(time, patterns.fall_ns(1) * NS + (delay_ns + 0.01 * bit) * NS,
                                VDD * before, VDD * after)
    return characterise.Waves(waves)


def test_transistor_access_takes_the_last_bit():
    waves = macro_waves(characterise.TRANSISTOR, 1.20)
    access = characterise.transistor_access(waves, characterise.TRANSISTOR, 1, VDD)
    assert access / NS == pytest.approx(1.35, abs=0.01)


def test_transistor_access_refuses_a_wrong_word():
    waves = macro_waves(characterise.TRANSISTOR, 1.20, wrong_bit=3)
    with pytest.raises(MeasureError):
        characterise.transistor_access(waves, characterise.TRANSISTOR, 1, VDD)


# the model in Icarus

@pytest.fixture(scope="module")
def model_program(tmp_path_factory):
    return characterise.compile_model(tmp_path_factory.mktemp("model"))


def replay(program, tmp_path, params, cycles):
    commands = tmp_path / "commands.txt"
    commands.write_text(characterise.command_lines(cycles))
    return characterise.run_model(program, params, commands)


@needs_icarus
def test_model_access_and_energy_known_answer(model_program, tmp_path):
    reads, totals = replay(model_program, tmp_path, CASES / "model_params.txt", characterise.MODEL_RUN)
    result = characterise.model_reads(reads, characterise.MODEL_RUN)
    # hot: the timer (0.4 + 0.5) fires after the split (0.4 + 0.2 + 0.1 + 0.05), then 0.2 + 0.3
    # cold: 0.4 + 0.35, then 0.15 + 0.25, the split at 0.68
    assert result["hot"] == pytest.approx((1.40, 0.15), abs=1e-6)
    assert result["cold"] == pytest.approx((1.15, 0.07), abs=1e-6)
    assert totals["energy_array_j"] == pytest.approx(7.0e-12, rel=1e-6)
    assert totals["energy_all_j"] == pytest.approx(15.0e-12, rel=1e-6)


@needs_icarus
def test_model_access_follows_a_slow_split(model_program, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "model_params.txt").read_text().replace("split_hot 5.0e-11", "split_hot 1.0e-9"))
    reads, _ = replay(model_program, tmp_path, params, characterise.MODEL_RUN)
    hot, margin = characterise.model_reads(reads, characterise.MODEL_RUN)["hot"]
    assert hot == pytest.approx(0.7 + 1.0 + 0.2 + 0.3, abs=1e-6)
    assert margin == pytest.approx(0.9 - 1.7, abs=1e-6)


@needs_icarus
def test_model_run_refuses_an_unknown_word(model_program, tmp_path):
    cycles = [patterns.write(1, 0x5555), patterns.read(2)]
    with pytest.raises(CharacteriseError):
        replay(model_program, tmp_path, CASES / "model_params.txt", cycles)


@needs_icarus
@pytest.mark.parametrize("case", ["model_params_missing.txt", "model_params_garbled.txt", "no_such_file.txt"])
def test_model_refuses_bad_parameter_files(model_program, tmp_path, case):
    with pytest.raises(CharacteriseError):
        replay(model_program, tmp_path, CASES / case, characterise.MODEL_RUN)


@needs_icarus
def test_model_8t_waits_for_the_read_bitline(model_program, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "model_params.txt").read_text().replace("split_hot 5.0e-11", "rbl_fall_hot 3.0e-10"))
    reads, _ = replay(model_program, tmp_path, params, characterise.MODEL_RUN)
    result = characterise.model_reads(reads, characterise.MODEL_RUN)
    # the read bitline crosses at 0.7 + 0.3, after the enable at 0.9; the cold read is as before
    assert result["hot"] == pytest.approx((1.0 + 0.2 + 0.3, 0.9 - 1.0), abs=1e-6)
    assert result["cold"] == pytest.approx((1.15, 0.07), abs=1e-6)


@needs_icarus
def test_model_refuses_both_hot_sense_forms(model_program, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "model_params.txt").read_text() + "rbl_fall_hot 3.0e-10\n")
    with pytest.raises(CharacteriseError):
        replay(model_program, tmp_path, params, characterise.MODEL_RUN)


# trace

def test_trace_is_seeded_and_hot_share_holds():
    first, second = trace.make_trace(), trace.make_trace()
    assert first == second
    hot = sum(cycle.hot for cycle in first) / len(first)
    assert 0.76 < hot < 0.84
    assert all(not cycle.hot for cycle in trace.cold_only(first))
    assert [cycle.op for cycle in trace.cold_only(first)] == [cycle.op for cycle in first]
    patterns.expected_reads(first)


def test_saving():
    assert trace.saving_pct(40.0, 100.0) == pytest.approx(60.0)
    assert trace.saving_pct(120.0, 100.0) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        trace.saving_pct(1.0, 0.0)
