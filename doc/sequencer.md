# Sequencer

The sequencer (`rtl/quesp_sequencer.sv`) is the macro's only synchronous logic. Each rising CLK edge with CE high
registers the address and raises the flags of that cycle: ACC_H or ACC_C for the region, WR for a write, RAIL_W
for a hot write, and SEL_H or SEL_C for a read. Four one-hot flops hold the kind of access (RAIL_W, SEL_H, SEL_C
and a cold-write flop), and ACC_H, ACC_C and WR are ORs of them, so eight flops clock every cycle, four of them the
address register's. An OR can dip for a moment after the rising edge when one access kind follows another, and the
timing block acts on the flags only in the low phase. The data register loads only on writes, behind the kit's
clock gate. RST_N clears the flags and the data register at once and the address register at the next rising edge,
so a reset never moves the address under an open row.

The macro benches simulate each of the sequencer's kit cells as Magic extracts it from the kit's layout, with its
junction areas and in-cell capacitance (`signoff/sequencer_cells.toml`, typed out by `scripts/gen_benches.py`),
since the kit's SPICE netlists carry W and L alone. Each net of the sequencer has a wire estimate, the kit
Liberty's default wire-load length for its fanout at 0.1 fF/um (2.3 fF for a fanout of one, 12.6 fF on CLK and
16.8 fF on the gated data clock).

Three command benches in `signoff/quesp.toml` check it, each run once (`no_corners`), since none of them depends on
a SPICE corner.

| Bench | Runs | Figure | Limit |
|---|---|---|---|
| `logic_bench` | Icarus, the macro model with the sequencer's RTL inside, over the cases in `tests/cases/logic/` | failures | 0 |
| `logic_reset` | Icarus, the RTL and the synthesised netlist side by side | unknown_outputs, reset_errors | 0, 0 (and a listed case) |
| `logic_flow` | The stock OpenROAD flow on sky130hd at 50 MHz, then its own figures | violations, and the setup and hold slacks at slow and fast | 0, at least 0 ns |

`make logic-bench`, `make logic-reset` and `make logic-flow` run the same commands by hand.

## Model bench

`tb/logic_bench.sv` drives commands into `quesp_model` and checks, cycle by cycle:

- every read against a scoreboard of the words written in the case, at the rising edge that ends the read;
- that RAIL_W is high in hot writes only, never moves while a wordline is high, and has settled before the falling
  edge that starts the hot write's wordline;
- that SEL_H and SEL_C match the region of each read and are both low in writes and idle cycles;
- that Q moves only in read cycles, and DR only in write cycles (and under reset);
- that each access raises exactly one wordline, the addressed one, in the low phase, and that idle cycles raise none.

A case is a text file with one command a line. Blank lines and lines starting with `#` are skipped, and a line that
does not parse stops the bench with an error, so it gives no figure.

| Command | Cycle |
|---|---|
| `write 5 A5C3` | CE and WE high, word 5, data in hex |
| `read 5` | CE high, WE low, D unknown |
| `idle` | CE low |
| `idle 1 2 DEAD` | CE low, with WE, A and D set, to show that they are ignored |
| `reset` | RST_N low from the high phase of an idle cycle over the next rising edge, so it never cuts an access |
| `random 500 1` | 500 random commands from seed 1, reading only words already written in the case |

Each case starts with a reset and an empty scoreboard. `tests/cases/logic/cases.txt` lists the cases in the order
they run:

| Case | What it covers |
|---|---|
| `hot_and_cold` | Complementary data in neighbouring rows of each region, then hot write, read, write, read of one word |
| `region_edges` | Words 3 and 4, 0 and 15, reads alternating between the regions |
| `all_words` | Every word with its own data, read back in the other order |
| `back_to_back` | RAIL_W held over two hot writes and dropped for a cold write; reads right after writes of the same word |
| `q_holds` | Q over writes, idle cycles and idle cycles with WE, A and D moving |
| `reset` | Resets between accesses keep the array and Q |
| `random` | 1000 random commands |

A case that fails stays in `cases.txt`. Its failures then fail the logic_bench row, and the case is named in that
row's entry in `signoff/pending`. No case fails at present.

The bench runs on the real-number model, `model/quesp_model.sv`, with the fixed delays and energies of
`tests/cases/model_params.txt` through `+params`, so it checks the sequencer's logic and the model's cycle, not the
macro's timing at a corner.

## Reset test

`tb/logic_reset.sv` holds RST_N low from time zero, with no falling edge, while CE, WE, A and D are unknown and the
clock runs. After three rising edges every output of both views must be known and zero. The inputs then become
known, a cycle before RST_N rises, because an unknown CE at the first edge after the release would rightly give
unknown flags. The test runs a hot write and a cold read, and then cuts a hot write of word 1 with RST_N 3 ns after
the falling edge, with the inputs unknown again. Three nanoseconds later the flags and DR must be zero while AR still
holds 1, and after the next rising edge AR must be zero too. A read and a write after the second release close the
run.

unknown_outputs counts the output bits (26 a view) that were ever x or z at a check, over both views. reset_errors
counts checks where a known output differs from the reference. The netlist view is `build/gen/quesp_sequencer.v`
renamed to `quesp_sequencer_gates`, simulated with the kit's functional cell models and unit delays.

The test runs a second time with `+inputs_known`, where the inputs start at zero and stay known through the cut
write. This is a listed case with a stretch row (reset_known_inputs), and it misses. The RTL's flops reset on a
falling edge of RST_N, which a reset held from time zero never gives, and with CE low the clock gate never opens,
so the RTL's DR stays unknown (16 bits) until the first write. The netlist view clears it. With unknown inputs the
gate's output goes from 0 to unknown with the clock, which Icarus counts as a rising edge, and that is what clears
the RTL's DR in the main run.

## Flow

`flow/run.py` empties `build/flow`, runs the stock flow's `make` with `flow/config.mk`, and reads two files that the
flow leaves: `quesp_figures.rpt`, which `flow/figures.tcl` writes after the final report from the routed design and
its OpenRCX parasitics, and the detailed router's metrics. It exits non-zero with no figure when the flow fails or
any of them is missing or garbled. `tests/test_flow.py` covers the reading.

| Setting | Value |
|---|---|
| Platform | sky130hd, synthesis by the flow's own Yosys script with the slang front end |
| Die and core | 90 x 90 um and 70 x 70 um, placement density 0.4 (54 pins set the size, not the 44 cells) |
| Corners | `CORNERS = slow fast`, with ss_100C_1v60 and ff_n40C_1v95 Liberty from the PDK |
| Clock | 20 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 5% early and late on cells and nets |
| Inputs | buf_4 drivers, arriving 4.0 ns (max) and 0.5 ns (min) after the registers' mean clock arrival |
| Outputs | 10 fF, settled 10 ns after the rising edge, because the access starts at the falling edge |
| Repair | `HOLD_SLACK_MARGIN = 0.1`, `SKIP_CTS_REPAIR_TIMING = 1` and `flow/post_cts.tcl`, which reads the SDC again once the tree is built and repairs |

violations is the sum of the detailed router's DRC count, check_antennas, and the slew, capacitance and fanout
violations at both corners. The hold slack is the worst of hold and removal.

## Results

From the sign-off run of `signoff/quesp.toml` on commit 7c005c0 (`make signoff-quesp`, four jobs on four cores,
with the 8T build's sign-off on the other four). Run times are wall times.

| Figure | Limit | Value | From | Run time |
|---|---|---|---|---|
| logic_bench.failures | at most 0 | 0 (7 cases, 3089 checks) | the real-number model with the sequencer's RTL | under 1 s |
| logic_reset.unknown_outputs | at most 0 | 0 | RTL and synthesised netlist | under 1 s, with the netlist already synthesised |
| logic_reset.reset_errors | at most 0 (project row) | 0 | RTL and synthesised netlist | |
| logic_reset.known_inputs_unknown_outputs | stretch, at most 0 (listed case) | **16, missed** (the RTL's DR) | RTL and synthesised netlist | |
| logic_flow.violations | at most 0 | 0 | routed layout | 86 s |
| logic_flow.setup_slack_slow_ns | at least 0 | 8.168 ns | routed layout, OpenRCX parasitics | |
| logic_flow.setup_slack_fast_ns | at least 0 | 9.303 ns | routed layout, OpenRCX parasitics | |
| logic_flow.hold_slack_slow_ns | at least 0 | 0.428 ns | routed layout, OpenRCX parasitics | |
| logic_flow.hold_slack_fast_ns | at least 0 | 0.229 ns | routed layout, OpenRCX parasitics | |

Two earlier flow runs took 124 s with OpenROAD on every core and 79 s on two threads. The script now gives it two
(`NUM_CORES=2`).

With the planted fault `tests/faults/rail_w_on_reads.patch` applied to a copy, signoff's fault run of logic_bench
in the same sign-off run gave 793 failures.
