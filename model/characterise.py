#!/usr/bin/env python3
"""Characterise the real-number model at one corner and compare its hot access with a transistor read."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import macro, patterns, rawfile  # noqa: E402
from measure.waveforms import MeasureError, energy, first_crossing, last_crossing  # noqa: E402
from scripts import gen_benches, gen_netlists  # noqa: E402

NS = 1e-9
WIDTH = patterns.WIDTH
HOT_ROWS = gen_netlists.HOT_ROWS
COLD_ROWS = gen_netlists.COLD_ROWS
SEQUENCER = ROOT / "build/gen/quesp_sequencer.spice"
MODEL_SOURCES = [ROOT / "tb/model_replay.sv", ROOT / "model/quesp_model.sv", ROOT / "rtl/quesp_sequencer.sv"]
KIT_VERILOG = ["primitives.v", "sky130_fd_sc_hd.v"]

# The model's sense amplifier resolves only once the bitlines are this far apart: the project's least split at the
# sense enable, five offset sigmas. The slice has no mismatch, so its amplifier can resolve on less.
SPLIT_V = 0.1

# The slice keeps two whole columns in each region, holding opposite values, so one read times both data
# values. The other fourteen columns are loads on the shared lines and on the accessed rows' wordlines.
REAL_COLUMNS = (0, 1)
HOT_ROW = 0
COLD_ROW = 4
HOT_WORD = 0x5555
COLD_WORD = 0xAAAA

# Each access is followed by an idle cycle, so its restore at the next rising edge falls in its own two-cycle
# window; cycle 1 gives the energy of an idle cycle. Q starts at 0xAAAA (patterns.INITIAL_Q), so both reads flip
# both whole columns.
SLICE = [patterns.idle(), patterns.idle(),
         patterns.write(HOT_ROW, HOT_WORD), patterns.idle(), patterns.read(HOT_ROW), patterns.idle(),
         patterns.write(COLD_ROW, COLD_WORD), patterns.idle(), patterns.read(COLD_ROW), patterns.idle()]
IDLE_CYCLE = 1
SEQUENCER_DELAY_NS = 0.3

# Transistor run: a hot write and a hot read of its complement. At tt it goes on to a steady hot read (one
# that follows a read of its region, as read_energy takes them) and a steady cold read.
TRANSISTOR = [patterns.write(1, 0x5555), patterns.read(1)]
TRANSISTOR_TT = TRANSISTOR + [patterns.read(1, False), patterns.read(5, False), patterns.read(5, False)]
STEADY_HOT_CYCLE = 2
STEADY_COLD_CYCLE = 4
# The model runs the same hot write and read, then a cold pair, which only the model times.
MODEL_RUN = TRANSISTOR + [patterns.write(5, 0xAAAA), patterns.read(5)]

SLICE_SUPPLIES = {
    "vvdd": ("VDD", "vdd"), "vvddh": ("VDDH", "vhot"), "vvddw": ("VDDW", "vdd"), "vvddc": ("VDDC", "vdd"),
    "vcolh": ("VDDH_COL", "vhot"), "vcolc": ("VDDC_COL", "vdd"), "vcold": ("VDD_COL", "vdd"),
    "vloadh": ("VDDH_LOAD", "vhot"), "vloadc": ("VDDC_LOAD", "vdd"), "vloadd": ("VDD_LOAD", "vdd"),
    "vbuf": ("VBUF", "vdd"),
}
SLICE_MEASURED = ["vvdd", "vvddh", "vvddw", "vvddc", "vcolh", "vcolc", "vcold"]
ARRAY_SHARED = {True: ["vvddh", "vvddw"], False: ["vvddc"]}
ARRAY_COLUMN = {True: ["vcolh"], False: ["vcolc"]}
COLUMN_SCALE = WIDTH / len(REAL_COLUMNS)
SUBARRAY_8T = "hot_subarray_8t"
CELL_8T = "bitcell_hot_8t"

SEQUENCER_SUPPLIES = {"vvdd": ("VDD", "vdd"), "vloadd": ("VDD_LOAD", "vdd"), "vloadh": ("VDDH_LOAD", "vhot"),
                      "vbuf": ("VBUF", "vdd")}

# inputs of each block that the load columns present to the shared lines
LOAD_INPUTS = {"bitcell_hot": ["wl"], "bitcell_cold": ["wl"], "precharge": ["pre_b"], "sense_amp_hot": ["sae"],
               "sense_amp": ["sae"], "write_driver": ["wen", "din"], "output_mux": ["sel_h", "sel_c"]}
LOAD_INPUTS_8T = {"bitcell_hot_8t": ["wwl", "rwl"], "bitcell_cold": ["wl"], "precharge": ["pre_b"],
                  "rbl_sense": ["pre_b", "sae"], "sense_amp": ["sae"], "write_driver": ["wen", "din"],
                  "output_mux": ["sel_h", "sel_c"]}

PARAMETERS = [
    "clock_to_wlen", "decoder", "wordline_hot", "wordline_cold", "split_hot", "split_cold",
    "sense_timer_hot", "sense_timer_cold", "sense_amp_hot", "sense_amp_cold", "output_hot", "output_cold",
    "read_pulse_hot", "read_pulse_cold", "write_pulse_hot", "write_pulse_cold",
    "read_hot_array", "read_hot_all", "read_cold_array", "read_cold_all",
    "write_hot_array", "write_hot_all", "write_cold_array", "write_cold_all", "idle_all",
]
# The 8T hot region has one read bitline a column and no split: its stage waits for RBL to fall through the
# threshold of its skewed inverter.
PARAMETERS_8T = ["rbl_fall_hot" if name == "split_hot" else name for name in PARAMETERS]


class CharacteriseError(RuntimeError):
    pass


# netlists

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SUFFIXES.get(suffix[:1], 1.0) if suffix else value


def subcircuits(netlist_text):
    """Ports and body lines of every subcircuit, by lower-case name; the first definition wins, as in ngspice."""
    result = {}
    name = None
    for line in gen_benches.joined_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            body = [] if name not in result else None
            if body is not None:
                result[name] = ([port.lower() for port in words[2:]], body)
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None and body is not None:
            body.append(line.split("$")[0].strip())
    return result


def net_capacitance(cells, name):
    """Total capacitance on each net of one subcircuit in farads, each capacitor counted on both of its nets."""
    if name not in cells:
        raise CharacteriseError(f"no subcircuit {name} in the netlist")
    totals = defaultdict(float)
    for line in cells[name][1]:
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) < 4:
                raise CharacteriseError(f"{name}: capacitor line {line!r} is short")
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise CharacteriseError(f"{name}: {error}") from error
            totals[words[1].lower()] += value
            totals[words[2].lower()] += value
    return totals


def hot_loads(cells):
    """Wiring capacitance of the hot subarray's nets, from the netlist that the macro decks simulate.

    The drawn subarray's extraction carries it; the schematic carries none, and then neither does the slice.
    """
    totals = net_capacitance(cells, "hot_subarray")
    return {
        "wordline": [totals[f"wl{row}"] for row in range(HOT_ROWS)],
        "bitline": [totals[f"bl{column}"] for column in range(WIDTH)],
        "bitline_b": [totals[f"blb{column}"] for column in range(WIDTH)],
        "rail": totals["vwl"],
        "row_select": [totals[f"row_b{row}"] for row in range(HOT_ROWS)],
        "row_off": [totals[f"row_off{row}"] for row in range(HOT_ROWS)],
        "rail_select": totals["rail_w"],
    }


def input_load(cells, name, inputs):
    """A subcircuit named NAME_load with NAME's ports that keeps only the transistors gated by one of the given
    inputs, each with its drain and source on its bulk: the gate load that the block puts on those lines. A
    subcircuit inside the block may stay out only if none of those inputs reaches it."""
    if name not in cells:
        raise CharacteriseError(f"no subcircuit {name} in the netlist")
    ports, body = cells[name]
    missing = set(inputs) - set(ports)
    if missing:
        raise CharacteriseError(f"{name} has no port {', '.join(sorted(missing))}")
    lines = [f".subckt {name}_load {' '.join(ports)}"]
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6 or not words[5].lower().startswith("sky130_fd_pr__"):
            if set(inputs) & {word.lower() for word in words[1:]}:
                raise CharacteriseError(f"{name}: {words[0]} is not a kit transistor, so no input load is made")
            continue
        _, gate, _, bulk = (word.lower() for word in words[1:5])
        if gate in inputs:
            lines.append(" ".join([words[0], bulk, gate, bulk, bulk] + words[5:]))
    lines.append(".ends")
    return "\n".join(lines)


def top_wire_estimates(top="quesp"):
    """The top netlist's wire estimates, by net."""
    estimates = {}
    for line in (ROOT / f"netlist/{top}.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] == "C" and words[2] == "VSS":
            estimates[words[1]] = words[3]
    return estimates


# decks

def bus(name, width):
    return " ".join(f"{name}{i}" for i in range(width - 1, -1, -1))


def supply_lines(supplies):
    return [f"{source.upper()} {net} 0 {{{value}}}" for source, (net, value) in supplies.items()]


def clock():
    half = patterns.PERIOD_NS / 2 - patterns.EDGE_NS
    return [f"VSCLK SCLK 0 PULSE(0 {{vdd}} {patterns.FIRST_RISE_NS:g}n {patterns.EDGE_NS:g}n "
            f"{patterns.EDGE_NS:g}n {half:g}n {patterns.PERIOD_NS:g}n)",
            "XBCLK SCLK 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_4"]


def reset():
    return [f"VSRST SRST 0 {gen_benches.reset_source(None)}", "XBRST SRST 0 0 VBUF VBUF RST_N sky130_fd_sc_hd__buf_2"]


def sequencer_outputs(cycles):
    """Steps of the sequencer's outputs as its RTL sets them at each rising edge: (time_ns, level) lists."""
    names = ["ACC_H", "ACC_C", "WR", "RAIL_W", "SEL_H", "SEL_C"] + [f"AR{i}" for i in range(4)] + \
        [f"DR{column}" for column in REAL_COLUMNS]
    steps = {name: [(0.0, 0)] for name in names}
    address, data = 0, 0
    for index, cycle in enumerate(cycles):
        time_ns = patterns.rise_ns(index) + SEQUENCER_DELAY_NS
        access, write = cycle.op != "idle", cycle.op == "write"
        if access:
            address = cycle.address
        if write:
            data = cycle.data
        hot = address in patterns.HOT_WORDS
        levels = {"ACC_H": access and hot, "ACC_C": access and not hot, "WR": write, "RAIL_W": write and hot,
                  "SEL_H": cycle.op == "read" and hot, "SEL_C": cycle.op == "read" and not hot}
        levels.update({f"AR{i}": (address >> i) & 1 for i in range(4)})
        levels.update({f"DR{column}": (data >> column) & 1 for column in REAL_COLUMNS})
        for name in names:
            steps[name].append((time_ns, int(bool(levels[name]))))
    return steps


def subarray_8t_outside(cells, supplies, columns):
    """The slice's net for each port of the 8T hot subarray: the given columns' bitlines with an H before them,
    no net for the other columns' bitlines, the supplies as given, and the row and select lines as they are."""
    if SUBARRAY_8T not in cells:
        raise CharacteriseError(f"no subcircuit {SUBARRAY_8T} in the netlist")
    outside = {}
    for port in cells[SUBARRAY_8T][0]:
        bitline = re.fullmatch(r"(?:wbl|wblb|rbl)(\d+)", port)
        if bitline:
            outside[port] = f"H{port.upper()}" if int(bitline.group(1)) in columns else None
        else:
            outside[port] = supplies.get(port, port.upper())
    return outside


def subarray_8t_lines(cells, outside, cell_supply, load_supply):
    """The 8T hot subarray in the slice, from its netlist: the row drivers and write select as they are, the
    cells of the columns that outside keeps on cell_supply, the accessed row's other cells as gate loads on
    load_supply, and every capacitor between nets that the slice keeps. Inner nets get an H before them.
    Returns the lines and each whole cell's (row, column, q, qb)."""
    if CELL_8T not in cells:
        raise CharacteriseError(f"no subcircuit {CELL_8T} in the netlist")
    cell_pins = cells[CELL_8T][0]
    lines, stored = [], []

    def net(name):
        return outside[name] if name in outside else f"H{name.upper()}"

    for line in cells[SUBARRAY_8T][1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            nets = [net(word.lower()) for word in words[1:3]]
            if None not in nets:
                lines.append(" ".join([f"CH{words[0][1:]}"] + nets + words[3:]))
            continue
        if kind != "X":
            raise CharacteriseError(f"{SUBARRAY_8T}: the slice takes only instances and capacitors, not {line!r}")
        block, nets = words[-1].lower(), [word.lower() for word in words[1:-1]]
        if block != CELL_8T:
            mapped = [net(name) for name in nets]
            if None in mapped:
                raise CharacteriseError(f"{SUBARRAY_8T}: {words[0]} reaches a bitline that the slice leaves out")
            lines.append(" ".join([f"XH{words[0][1:]}"] + mapped + [words[-1]]))
            continue
        pins = dict(zip(cell_pins, nets))
        row = re.fullmatch(r"rwl(\d+)", pins.get("rwl", ""))
        column = re.fullmatch(r"wbl(\d+)", pins.get("wbl", ""))
        if len(nets) != len(cell_pins) or not row or not column:
            raise CharacteriseError(f"{SUBARRAY_8T}: {words[0]} is not a cell on RWL<row> and WBL<column>")
        row, column = int(row.group(1)), int(column.group(1))
        if outside.get(pins["wbl"]) is not None:
            mapped = [cell_supply if pin == "vddh" else net(name) for pin, name in zip(cell_pins, nets)]
            lines.append(" ".join([f"XH{words[0][1:]}"] + mapped + [CELL_8T]))
            stored.append((row, column, net(pins["q"]), net(pins["qb"])))
        elif row == HOT_ROW:
            mapped = [net(name) if pin in ("wwl", "rwl") else load_supply if pin == "vddh" else "0"
                      for pin, name in zip(cell_pins, nets)]
            lines.append(" ".join([f"XH{words[0][1:]}"] + mapped + [f"{CELL_8T}_load"]))
    return lines, stored


def rail_select_8t_lines(cells, outside):
    """The 8T hot subarray's instances on RAIL_W and its capacitors from RAIL_W, as the sequencer's load."""
    lines = []
    for line in cells[SUBARRAY_8T][1]:
        words = line.split()
        nets = [word.lower() for word in words[1:-1]]
        if not words or "rail_w" not in nets:
            continue
        mapped = [outside.get(name, f"H{name.upper()}") for name in nets]
        name = f"{words[0][0]}H{words[0][1:]}"
        lines.append(" ".join([name] + mapped + [words[-1]]))
    return lines


def slice_deck(header, netlist, cells, stop_ns, eight_t=False):
    """One slice of the macro: timing and decoder, each region's wordline drivers and control, two whole
    columns on their own supplies and fourteen load columns, fed as the sequencer would feed them."""
    if eight_t:
        outside = subarray_8t_outside(cells, {"vddh": "VDDH", "vddw": "VDDW", "vss": "0"}, REAL_COLUMNS)
        subarray, stored = subarray_8t_lines(cells, outside, "VDDH_COL", "VDDH_LOAD")
    else:
        loads = hot_loads(cells)
    lines = ["QUESP model characterisation, one slice of each region",
             f".include {header}", f".include {netlist}", ""]
    load_inputs = LOAD_INPUTS_8T if eight_t else LOAD_INPUTS
    lines += [input_load(cells, block, inputs) for block, inputs in load_inputs.items()]
    # Gear at trtol 3, as the macro's energy decks: against trtol 1 it moved their energies by under 1%
    # and the first hot read's Q by 10 ps. Device bypass as in the macro decks.
    lines += ["", "* matrix solver and integration", ".option klu method=gear trtol=3 bypass=1", "",
              "* supplies: shared blocks, the two whole columns, and the load columns"]
    lines += supply_lines(SLICE_SUPPLIES)

    lines += ["", "* clock, and the sequencer's outputs, through kit buffers"]
    lines += clock()
    for name, steps in sequencer_outputs(SLICE).items():
        lines.append(f"VS{name} S{name} 0 {gen_benches.pwl(steps)}")
        lines.append(f"XB{name} S{name} 0 0 VBUF VBUF {name} sky130_fd_sc_hd__buf_2")

    rows = " ".join(f"ROW_B{row}" for row in range(HOT_ROWS + COLD_ROWS))
    rows += " " + " ".join(f"ROW_OFF{row}" for row in range(HOT_ROWS))
    lines += ["", "* timing and decoder",
              "XTIM CLK ACC_H ACC_C WR SENSED_H SENSED_C PRE_REQ_H PRE_REQ_C WLEN WEN_H WEN_C GO_H GO_C VDD 0 timing",
              "XPRE AR3 AR2 AR1 AR0 WLEN PA_B0 PA_B1 PA_B2 PA_B3 PB_B0 PB_B1 PB_B2 PB_B3 VDD 0 predecoder",
              f"XROW PA_B0 PA_B1 PA_B2 PA_B3 PB_B0 PB_B1 PB_B2 PB_B3 {rows} VDD 0 row_decoder"]

    if eight_t:
        # The sense threshold is a copy of the read sense stage's skewed inverter with its input on its output,
        # as in the 8T macro decks.
        lines += ["", "* hot subarray from its netlist: row drivers, write select, the whole columns' cells, the",
                  "* accessed row's other cells as loads, and its wires"] + subarray
        lines += ["XHCTL PRE_REQ_H GO_H WEN_H DH0 DBH0 PRE_B_H WPRE_B_H SAE_H SENSED_H VDD VDDH 0 "
                  "region_control_hot_8t", "XVM_H VM_H VM_H VDDH_LOAD 0 rbl_inverter",
                  "", "* cold wordline drivers and control"]
    else:
        lines += ["", "* hot rail switch, wordline drivers and control, from their schematics",
                  "XRAIL RAIL_W VWL VDDH VDDW 0 hot_rail_switch"]
        lines += [f"XDRV{row} ROW_B{row} ROW_OFF{row} HWL{row} VWL VDDW 0 wl_driver_dual" for row in range(HOT_ROWS)]
        lines += ["XHCTL PRE_REQ_H GO_H DH0 DBH0 PRE_B_H SAE_H SENSED_H VDDH 0 region_control_hot",
                  "", "* cold wordline drivers and control"]
    lines += [f"XCDRV{row} ROW_B{row + HOT_ROWS} CWL{row} VDDC 0 wl_driver" for row in range(COLD_ROWS)]
    lines += ["XCCTL PRE_REQ_C GO_C DC0 DBC0 PRE_B_C SAE_C SENSED_C VDDC 0 region_control_cold"]

    lines += ["", "* whole columns"]
    for column in REAL_COLUMNS:
        if eight_t:
            lines += [f"XHPRE{column} WPRE_B_H HWBL{column} HWBLB{column} VDDH_COL precharge",
                      f"XHRS{column} PRE_B_H SAE_H HRBL{column} DH{column} DBH{column} VDDH_COL 0 rbl_sense",
                      f"XHWD{column} WEN_H DR{column} HWBL{column} HWBLB{column} VDD_COL 0 write_driver"]
        else:
            lines += [f"XH{row}_{column} HBL{column} HBLB{column} HWL{row} XH{row}_{column}_Q XH{row}_{column}_QB "
                      "VDDH_COL 0 bitcell_hot" for row in range(HOT_ROWS)]
            lines += [f"XHPRE{column} PRE_B_H HBL{column} HBLB{column} VDDH_COL precharge",
                      f"XHSA{column} SAE_H HBL{column} HBLB{column} DH{column} DBH{column} VDDH_COL 0 sense_amp_hot",
                      f"XHWD{column} WEN_H DR{column} HBL{column} HBLB{column} VDD_COL 0 write_driver"]
        lines += [f"XC{row}_{column} CBL{column} CBLB{column} CWL{row} VDDC_COL 0 bitcell_cold"
                  for row in range(COLD_ROWS)]
        lines += [f"XCPRE{column} PRE_B_C CBL{column} CBLB{column} VDDC_COL precharge",
                  f"XCSA{column} SAE_C CBL{column} CBLB{column} DC{column} DBC{column} VDDC_COL 0 sense_amp",
                  f"XCWD{column} WEN_C DR{column} CBL{column} CBLB{column} VDD_COL 0 write_driver",
                  f"XMUX{column} SEL_H SEL_C DH{column} DBH{column} DC{column} DBC{column} Q{column} VDD_COL 0 "
                  "output_mux",
                  f"CQ{column} Q{column} 0 10f"]
        if not eight_t:
            lines += [f"CHBL{column} HBL{column} 0 {loads['bitline'][column]:.4g}",
                      f"CHBLB{column} HBLB{column} 0 {loads['bitline_b'][column]:.4g}"]

    lines += ["", "* load columns: the accessed rows' cells and every block's input devices on the shared lines"]
    for column in range(WIDTH):
        if column in REAL_COLUMNS:
            continue
        if eight_t:
            lines += [f"XHPRE{column} WPRE_B_H VDDH_LOAD VDDH_LOAD VDDH_LOAD precharge_load",
                      f"XHRS{column} PRE_B_H SAE_H 0 0 0 VDDH_LOAD 0 rbl_sense_load"]
        else:
            lines += [f"XH{HOT_ROW}_{column} 0 0 HWL{HOT_ROW} 0 0 VDDH_LOAD 0 bitcell_hot_load"]
        lines += [f"XC{COLD_ROW - HOT_ROWS}_{column} 0 0 CWL{COLD_ROW - HOT_ROWS} VDDC_LOAD 0 bitcell_cold_load"]
        if not eight_t:
            lines += [f"XHPRE{column} PRE_B_H VDDH_LOAD VDDH_LOAD VDDH_LOAD precharge_load",
                      f"XHSA{column} SAE_H 0 0 0 0 VDDH_LOAD 0 sense_amp_hot_load"]
        lines += [f"XHWD{column} WEN_H 0 0 0 VDD_LOAD 0 write_driver_load",
                  f"XCPRE{column} PRE_B_C VDDC_LOAD VDDC_LOAD VDDC_LOAD precharge_load",
                  f"XCSA{column} SAE_C 0 0 0 0 VDDC_LOAD 0 sense_amp_load",
                  f"XCWD{column} WEN_C 0 0 0 VDD_LOAD 0 write_driver_load",
                  f"XMUX{column} SEL_H SEL_C 0 0 0 0 0 VDD_LOAD 0 output_mux_load"]

    if not eight_t:
        lines += ["", "* hot subarray wiring, from the netlist that the macro decks simulate",
                  f"CVWL VWL 0 {loads['rail']:.4g}", f"CRAIL_W_HOT RAIL_W 0 {loads['rail_select']:.4g}"]
        for row in range(HOT_ROWS):
            lines.append(f"CHWL{row} HWL{row} 0 {loads['wordline'][row]:.4g}")
            lines.append(f"CROW_B{row}_HOT ROW_B{row} 0 {loads['row_select'][row]:.4g}")
            lines.append(f"CROW_OFF{row}_HOT ROW_OFF{row} 0 {loads['row_off'][row]:.4g}")

    lines += ["", "* cold array and top-level wire estimates, as in the macro's netlists"]
    cold_wordline = gen_netlists.COLUMNS * gen_netlists.CELL_WIDTH_UM * gen_netlists.FF_PER_UM
    cold_bitline = COLD_ROWS * gen_netlists.CELL_HEIGHT_UM * gen_netlists.FF_PER_UM
    lines += [f"CCWL{row} CWL{row} 0 {cold_wordline:.3g}f" for row in range(COLD_ROWS)]
    for column in REAL_COLUMNS:
        lines += [f"CCBL{column} CBL{column} 0 {cold_bitline:.3g}f",
                  f"CCBLB{column} CBLB{column} 0 {cold_bitline:.3g}f"]
    present = {"PRE_B_H", "SAE_H", "WEN_H", "PRE_B_C", "SAE_C", "WEN_C", "SEL_H", "SEL_C", "WLEN", "GO_H",
               "GO_C", "PRE_REQ_H", "PRE_REQ_C", "SENSED_H", "SENSED_C", "RAIL_W"}
    if eight_t:
        present.add("WPRE_B_H")
    present |= {f"PA_B{i}" for i in range(4)} | {f"PB_B{i}" for i in range(4)}
    present |= {f"ROW_B{row}" for row in range(HOT_ROWS + COLD_ROWS)}
    present |= {f"ROW_OFF{row}" for row in range(HOT_ROWS)}
    for column in REAL_COLUMNS:
        present |= {f"DH{column}", f"DBH{column}", f"DC{column}", f"DBC{column}"}
    estimates = top_wire_estimates("quesp_8t" if eight_t else "quesp")
    lines += [f"CTOP_{net} {net} 0 {value}" for net, value in estimates.items() if net in present]

    # Every cell starts from a stored bit. A cell left to the operating point can settle at its balance point,
    # where both halves conduct, and stay there until a disturbance tips it.
    lines += ["", "* starting state: Q at 0xAAAA, the accessed cells at the complement of their first write, the",
              "* other cells at 0"]
    ics = []
    for column in REAL_COLUMNS:
        high = (patterns.INITIAL_Q >> column) & 1
        ics += [f"v(xmux{column}.comp_n)={'{vdd}' if high else 0}", f"v(xmux{column}.true_n)={0 if high else '{vdd}'}"]
        # a hot cell's storage nodes are its ports, a cold cell's are inside it
        regions = [("xc{row}_{column}.", COLD_ROWS, COLD_ROW - HOT_ROWS, COLD_WORD, "{vdd}")]
        if not eight_t:
            regions.insert(0, ("xh{row}_{column}_", HOT_ROWS, HOT_ROW, HOT_WORD, "{vhot}"))
        for cell, rows, accessed, word, rail in regions:
            for row in range(rows):
                one = row == accessed and not (word >> column) & 1
                prefix = cell.format(row=row, column=column)
                ics += [f"v({prefix}q)={rail if one else 0}", f"v({prefix}qb)={0 if one else rail}"]
    if eight_t:
        for row, column, q, qb in stored:
            one = row == HOT_ROW and not (HOT_WORD >> column) & 1
            ics += [f"v({q.lower()})={'{vhot}' if one else 0}", f"v({qb.lower()})={0 if one else '{vhot}'}"]
    lines += [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
    if eight_t:
        nodesets = ["v(wlen)=0", "v(sae_h)=0", "v(sae_c)=0", "v(pre_b_h)=0", "v(wpre_b_h)=0", "v(pre_b_c)=0",
                    "v(pre_req_h)={vdd}", "v(pre_req_c)={vdd}"]
    else:
        nodesets = ["v(vwl)={vhot}", "v(wlen)=0", "v(sae_h)=0", "v(sae_c)=0", "v(pre_b_h)=0", "v(pre_b_c)=0",
                    "v(pre_req_h)={vdd}", "v(pre_req_c)={vdd}"]
    nodesets += [f"v(row_b{row})={{vdd}}" for row in range(HOT_ROWS + COLD_ROWS)]
    lines += [".nodeset " + " ".join(nodesets[i:i + 8]) for i in range(0, len(nodesets), 8)]

    if eight_t:
        saves = ["clk", "wlen", f"row_b{HOT_ROW}", f"row_b{COLD_ROW}", f"hrwl{HOT_ROW}", f"hwwl{HOT_ROW}",
                 f"cwl{COLD_ROW - HOT_ROWS}", "sae_h", "sae_c", "vm_h"]
        hot_columns = ["hrbl{column}"]
    else:
        saves = ["clk", "wlen", f"row_b{HOT_ROW}", f"row_b{COLD_ROW}", f"hwl{HOT_ROW}", f"cwl{COLD_ROW - HOT_ROWS}",
                 "sae_h", "sae_c"]
        hot_columns = ["hbl{column}", "hblb{column}"]
    for column in REAL_COLUMNS:
        saves += [name.format(column=column) for name in hot_columns]
        saves += [f"cbl{column}", f"cblb{column}", f"dh{column}", f"dbh{column}", f"dc{column}", f"dbc{column}",
                  f"q{column}"]
    saves += [f"i({source})" for source in SLICE_MEASURED]
    lines += ["", ".control", "set filetype=binary", "save " + " ".join(saves),
              f"tran {gen_benches.TSTEP_NS:g}n {stop_ns:g}n", "write slice.raw", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def sequencer_deck(header, netlist, cells, stop_ns, eight_t=False):
    """The synthesised sequencer fed at the macro's pins, its outputs loaded with the blocks that they drive."""
    lines = ["QUESP model characterisation, the sequencer and its loads",
             f".include {header}", f".include {netlist}", f".include {SEQUENCER}", ""]
    lines += [input_load(cells, block, LOAD_INPUTS[block]) for block in ("write_driver", "output_mux")]
    # Gear at the default truncation error: the sequencer's energies moved by at most 2.2% (write) against
    # trtol 3, in three quarters of the time.
    lines += ["", "* matrix solver and integration", ".option klu method=gear bypass=1", "", "* supplies"]
    lines += supply_lines(SEQUENCER_SUPPLIES)
    lines += ["", "* clock, reset and commands through kit buffers"] + clock() + reset()
    for pin, steps in gen_benches.input_levels(SLICE).items():
        lines.append(f"VS{pin} S{pin} 0 {gen_benches.pwl(steps)}")
        lines.append(f"XB{pin} S{pin} 0 0 VBUF VBUF {pin} sky130_fd_sc_hd__buf_2")
    lines += ["", "* sequencer",
              f"XSEQ CLK RST_N CE WE {bus('A', 4)} {bus('D', WIDTH)} {bus('AR', 4)} {bus('DR', WIDTH)} "
              "ACC_H ACC_C WR RAIL_W SEL_H SEL_C VDD 0 quesp_sequencer"]
    # The timing block's clock input is held high, so its access inputs load the flops and nothing else moves.
    lines += ["", "* loads, on their own supplies",
              "XTIM VDD_LOAD ACC_H ACC_C WR 0 0 pre_req_h pre_req_c wlen wen_h wen_c go_h go_c VDD_LOAD 0 timing",
              "XPRE AR3 AR2 AR1 AR0 0 pa_b0 pa_b1 pa_b2 pa_b3 pb_b0 pb_b1 pb_b2 pb_b3 VDD_LOAD 0 predecoder"]
    if eight_t:
        outside = subarray_8t_outside(cells, {"vddh": "VDDH_LOAD", "vddw": "VDD_LOAD", "vss": "0"}, ())
        lines += rail_select_8t_lines(cells, outside)
    else:
        lines.append("XRAIL RAIL_W vwl VDDH_LOAD VDD_LOAD 0 hot_rail_switch")
    for column in range(WIDTH):
        lines += [f"XHWD{column} 0 DR{column} 0 0 VDD_LOAD 0 write_driver_load",
                  f"XCWD{column} 0 DR{column} 0 0 VDD_LOAD 0 write_driver_load",
                  f"XMUX{column} SEL_H SEL_C 0 0 0 0 0 VDD_LOAD 0 output_mux_load"]
    present = {"SEL_H", "SEL_C", "RAIL_W"} | {f"AR{i}" for i in range(4)} | {f"DR{c}" for c in range(WIDTH)}
    lines += ["", "* wire estimates, as in the top netlist"]
    estimates = top_wire_estimates("quesp_8t" if eight_t else "quesp")
    lines += [f"CTOP_{net} {net} 0 {value}" for net, value in estimates.items() if net in present]
    if not eight_t:
        lines += [f"CRAIL_W_HOT RAIL_W 0 {hot_loads(cells)['rail_select']:.4g}"]
    lines += [""] + ([] if eight_t else [".nodeset v(vwl)={vhot}", ""])
    lines += [".control", "set filetype=binary", "save clk i(vvdd)",
              f"tran {gen_benches.TSTEP_NS:g}n {stop_ns:g}n", "write sequencer.raw", "rusage time", ".endc", ".end",
              ""]
    return "\n".join(lines)


def macro_deck(header, netlist, cycles, eight_t=False):
    """The macro deck that gen_benches types out for these cycles, run outside signoff's deck runner. The kit
    cells come in signoff's netlist, extracted as in every deck, so the deck's own copies go, as signoff's runner
    drops them."""
    saves = ["clk"] + [f"q{bit}" for bit in range(WIDTH)]
    _, text = gen_benches.deck("model_macro", "QUESP model bench, transistor read", cycles, saves, eight_t=eight_t)
    kit_copies = f".include $ROOT/{gen_benches.SEQUENCER_CELLS.relative_to(ROOT)}\n"
    if kit_copies not in text:
        raise SystemExit("characterise.py: the macro deck has no include of the kit cells to take out")
    text = text.replace(kit_copies, "")
    title, rest = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    rest = rest.replace("write tran.raw", "write macro.raw\nrusage time")
    return "\n".join([title, f".include {header}", f".include {netlist}", rest])


# measurements

Waves = macro.Waves


def window_energy(waves, sources, volts, first, count):
    """Energy from each supply over count cycles from the rising edge of cycle first."""
    start = patterns.rise_ns(first) * NS
    stop = patterns.rise_ns(first + count) * NS
    return {source: energy(waves.time, waves[f"i({source})"], volts[source], start, stop) for source in sources}


def access_energy(waves, sources, volts, index):
    """Energy of the access in cycle index: its cycle and the idle one after it, less an idle cycle."""
    both = window_energy(waves, sources, volts, index, 2)
    idle = window_energy(waves, sources, volts, IDLE_CYCLE, 1)
    return {source: both[source] - idle[source] for source in sources}


def read_stages(waves, index, vdd, vhot, eight_t=False):
    """Stage delays of the slice's read in cycle index, from its slower whole column (the later Q).

    An 8T hot read has rbl_fall in place of the split: its read wordline at 50% to the later discharging read
    bitline through the sense threshold (vm_h)."""
    cycle = SLICE[index]
    region, level = ("h", vhot) if cycle.hot else ("c", vdd)
    read_port = eight_t and cycle.hot
    row = cycle.address if cycle.hot else cycle.address - HOT_ROWS
    time = waves.time
    fall = macro.clock_fall(waves, index, vdd)
    stop = patterns.rise_ns(index + 1) * NS
    wlen = first_crossing(time, waves["wlen"], vdd / 2, "rise", fall, stop)
    select = first_crossing(time, waves[f"row_b{cycle.address}"], vdd / 2, "fall", wlen, stop)
    wordline_name = f"hrwl{row}" if read_port else f"{region}wl{row}"
    wordline = first_crossing(time, waves[wordline_name], level / 2, "rise", select, stop)
    wordline_off = first_crossing(time, waves[wordline_name], level / 2, "fall", wordline, stop)
    enable = first_crossing(time, waves[f"sae_{region}"], level / 2, "rise", fall, stop)
    word = HOT_WORD if cycle.hot else COLD_WORD
    slowest = None
    falls = []
    for column in REAL_COLUMNS:
        one = (word >> column) & 1
        if read_port:
            if not one:
                below = waves[f"hrbl{column}"] - waves["vm_h"]
                falls.append(first_crossing(time, below, 0, "fall", wordline, stop))
        else:
            split = (waves[f"{region}bl{column}"] - waves[f"{region}blb{column}"]) * (1 if one else -1)
            ready = first_crossing(time, split, SPLIT_V, "rise", wlen, stop)
        output = waves[f"d{region}{column}" if one else f"db{region}{column}"]
        data = first_crossing(time, output, level / 2, "rise", fall, stop)
        q = last_crossing(time, waves[f"q{column}"], vdd / 2, fall, stop)
        settled = macro.value_at(time, waves[f"q{column}"], stop - macro.SETTLE_NS * NS) > vdd / 2
        if q is None or settled != bool(one):
            raise MeasureError(f"cycle {index}: column {column} does not read {one}")
        stages = {"clock_to_wlen": wlen - fall, "decoder": select - wlen, "wordline": wordline - select,
                  "sense_timer": enable - wlen, "sense_amp": data - enable,
                  "output": q - data, "read_pulse": wordline_off - wordline, "access": q - fall}
        if not read_port:
            stages["split"] = ready - wordline
        if slowest is None or stages["access"] > slowest["access"]:
            slowest = stages
    if read_port:
        if not falls:
            raise MeasureError(f"cycle {index}: no whole column reads a 0, so no read bitline falls")
        slowest["rbl_fall"] = max(falls) - wordline
    return slowest


def write_pulse(waves, index, vdd, eight_t=False):
    """Width of the written row's wordline at half the supply, which a hot write lifts its (write) wordline to."""
    cycle = SLICE[index]
    hot = f"hwwl{cycle.address}" if eight_t else f"hwl{cycle.address}"
    name = hot if cycle.hot else f"cwl{cycle.address - HOT_ROWS}"
    fall = macro.clock_fall(waves, index, vdd)
    stop = patterns.rise_ns(index + 1) * NS
    rise = first_crossing(waves.time, waves[name], vdd / 2, "rise", fall, stop)
    return first_crossing(waves.time, waves[name], vdd / 2, "fall", rise, stop) - rise


def combine(parts, sequencer, hot):
    """Energy of a whole access from the slice's supplies and the sequencer's: (region's array pins, all pins).

    The two whole columns stand for all sixteen, so their supplies count eight times.
    """
    columns = ["vcolh", "vcolc", "vcold"]
    shared = [source for source in SLICE_MEASURED if source not in columns]
    array = sum(parts[source] for source in ARRAY_SHARED[hot]) + \
        COLUMN_SCALE * sum(parts[source] for source in ARRAY_COLUMN[hot])
    total = sum(parts[source] for source in shared) + COLUMN_SCALE * sum(parts[source] for source in columns)
    return array, total + sequencer


def slice_parameters(waves, sequencer_waves, vdd, vhot, eight_t=False):
    """Every model parameter from the slice and the sequencer runs, in seconds and joules."""
    volts = {source: vdd if kind == "vdd" else vhot for source, (_, kind) in SLICE_SUPPLIES.items()}
    indices = {(cycle.op, cycle.hot): index for index, cycle in enumerate(SLICE) if cycle.op != "idle"}
    if sorted(indices) != [("read", False), ("read", True), ("write", False), ("write", True)]:
        raise MeasureError("the slice needs one read and one write in each region")

    hot = read_stages(waves, indices["read", True], vdd, vhot, eight_t)
    cold = read_stages(waves, indices["read", False], vdd, vhot)
    result = {"clock_to_wlen": max(hot["clock_to_wlen"], cold["clock_to_wlen"]),
              "decoder": max(hot["decoder"], cold["decoder"])}
    for name, stages in (("hot", hot), ("cold", cold)):
        for stage in ("wordline", "split", "rbl_fall", "sense_timer", "sense_amp", "output", "read_pulse"):
            if stage in stages:
                result[f"{stage}_{name}"] = stages[stage]
    result["write_pulse_hot"] = write_pulse(waves, indices["write", True], vdd, eight_t)
    result["write_pulse_cold"] = write_pulse(waves, indices["write", False], vdd)

    sequencer_volts = {"vvdd": vdd}
    for (op, is_hot), index in indices.items():
        parts = access_energy(waves, SLICE_MEASURED, volts, index)
        sequencer = access_energy(sequencer_waves, ["vvdd"], sequencer_volts, index)["vvdd"]
        name = f"{op}_{'hot' if is_hot else 'cold'}"
        result[f"{name}_array"], result[f"{name}_all"] = combine(parts, sequencer, is_hot)
    idle = window_energy(waves, SLICE_MEASURED, volts, IDLE_CYCLE, 1)
    sequencer = window_energy(sequencer_waves, ["vvdd"], sequencer_volts, IDLE_CYCLE, 1)["vvdd"]
    result["idle_all"] = combine(idle, sequencer, True)[1]
    return result


def write_parameters(path, parameters, names=PARAMETERS):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise CharacteriseError("parameters not characterised: " + ", ".join(missing))
    lines = [f"{name} {parameters[name]:.6e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def transistor_access(waves, cycles, index, vdd):
    """Clock fall to the last Q bit through half the supply, for the read in cycle index."""
    fall = macro.clock_fall(waves, index, vdd)
    stop = patterns.rise_ns(index + 1) * NS
    word = patterns.expected_reads(cycles[:index + 1])[index]
    before = macro.q_word(waves, fall, vdd)
    if before == word:
        raise MeasureError(f"cycle {index}: Q already holds the word read, so no access time can be taken")
    if macro.q_word(waves, stop - macro.SETTLE_NS * NS, vdd) != word:
        raise MeasureError(f"cycle {index}: the transistor read returns the wrong word")
    latest = fall
    for bit in range(WIDTH):
        if (before ^ word) >> bit & 1:
            crossed = last_crossing(waves.time, waves[f"q{bit}"], vdd / 2, fall, stop)
            if crossed is None:
                raise MeasureError(f"cycle {index}: Q{bit} never crosses half the supply")
            latest = max(latest, crossed)
    return latest - fall


def transistor_read_energy(waves, index, hot, vdd, vhot):
    """Energy of the read in cycle index from the region's array pins, rising edge to rising edge."""
    volts = {"vvddh": vhot, "vvddw": vdd, "vvddc": vdd}
    pins = ["vvddh", "vvddw"] if hot else ["vvddc"]
    return sum(window_energy(waves, pins, volts, index, 1).values())


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError(f"transistor figure {transistor:g} is not positive")
    return 100 * abs(model - transistor) / transistor


# runs

def run_spice(folder, name, text):
    """Write and simulate one deck; a failed run or a missing raw file stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                check=False)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"ngspice failed on {name}.sp, see {name}.log")
    return Waves(rawfile.read(folder / f"{name}.raw"))


def command_lines(cycles):
    return "".join(f"{cycle.op} {cycle.address} {cycle.data:04x}\n" for cycle in cycles)


def compile_model(folder):
    """Build the model and its replay bench with Icarus, against the kit's cell models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [str(path) for path in MODEL_SOURCES] + [str(kit / name) for name in KIT_VERILOG]
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(folder / "model.vvp")]
                            + sources, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise CharacteriseError("iverilog failed:\n" + result.stderr)
    return folder / "model.vvp"


def run_model(program, parameters, commands):
    """Replay a command file through the model: every read as (cycle, address, word, access_ns, margin_ns),
    and the totals."""
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}", f"+commands={commands}"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise CharacteriseError("the model run failed:\n" + result.stdout + result.stderr)
    reads, totals = [], {}
    for line in result.stdout.splitlines():
        words = line.split()
        try:
            if len(words) == 6 and words[0] == "read":
                reads.append((int(words[1]), int(words[2]), int(words[3], 16), float(words[4]), float(words[5])))
            elif len(words) == 3 and words[1] == "=":
                totals[words[0]] = float(words[2])
        except ValueError as error:
            raise CharacteriseError(f"the model printed {line!r}, which does not read as numbers") from error
    if "cycles" not in totals:
        raise CharacteriseError("the model run printed no totals:\n" + result.stdout)
    return reads, totals


def model_reads(reads, cycles):
    """Access time and sense margin of the model's last hot and last cold read, by region, checked against the
    words written."""
    expected = patterns.expected_reads(cycles)
    result = {}
    for cycle, address, word, access_ns, margin_ns in reads:
        if expected.get(cycle) != word:
            raise MeasureError(f"the model reads {word:04x} in cycle {cycle}, not {expected.get(cycle, 0):04x}")
        result["hot" if address in patterns.HOT_WORDS else "cold"] = (access_ns, margin_ns)
    if set(result) != {"hot", "cold"}:
        raise MeasureError("the model run needs a read in each region")
    return result


def main(argv):
    eight_t = "--8t" in argv[1:]
    if set(argv[1:]) - {"--8t"}:
        sys.exit("usage: characterise.py [--8t]")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vhot = float(os.environ["SIGNOFF_VHOT"])
    except (KeyError, ValueError) as error:
        sys.exit(f"characterise.py: run environment incomplete ({error})")

    try:
        cells = subcircuits(Path(netlist).read_text())
        stop_ns = patterns.rise_ns(len(SLICE)) + gen_benches.TAIL_NS
        blocks = run_spice(folder, "slice", slice_deck(header, netlist, cells, stop_ns, eight_t))
        sequencer = run_spice(folder, "sequencer", sequencer_deck(header, netlist, cells, stop_ns, eight_t))
        parameters = slice_parameters(blocks, sequencer, vdd, vhot, eight_t)
        write_parameters(folder / "quesp_model.params", parameters, PARAMETERS_8T if eight_t else PARAMETERS)

        (folder / "model_commands.txt").write_text(command_lines(MODEL_RUN))
        program = compile_model(folder)
        reads, _ = run_model(program, folder / "quesp_model.params", folder / "model_commands.txt")
        model = model_reads(reads, MODEL_RUN)

        cycles = TRANSISTOR_TT if corner == "tt" else TRANSISTOR
        transistors = run_spice(folder, "macro", macro_deck(header, netlist, cycles, eight_t))
        transistor_hot = transistor_access(transistors, cycles, 1, vdd) / NS
        figures = {"model_hot_ns": model["hot"][0], "model_cold_ns": model["cold"][0],
                   "transistor_hot_ns": transistor_hot,
                   "hot_access_error_pct": error_pct(model["hot"][0], transistor_hot),
                   "sense_margin_hot_ns": model["hot"][1], "sense_margin_cold_ns": model["cold"][1],
                   "model_read_hot_fj": parameters["read_hot_array"] * 1e15,
                   "model_read_cold_fj": parameters["read_cold_array"] * 1e15}
        if corner == "tt":
            hot = transistor_read_energy(transistors, STEADY_HOT_CYCLE, True, vdd, vhot)
            cold = transistor_read_energy(transistors, STEADY_COLD_CYCLE, False, vdd, vhot)
            figures.update(transistor_read_hot_fj=hot * 1e15, transistor_read_cold_fj=cold * 1e15,
                           read_energy_error_pct=max(error_pct(parameters["read_hot_array"], hot),
                                                     error_pct(parameters["read_cold_array"], cold)))
    except (CharacteriseError, ValueError, OSError) as error:
        sys.exit(f"characterise.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
