# QUESP

QUESP is a 16-word by 16-bit synchronous scratchpad SRAM hard macro on SKY130, designed at transistor level.
Words 0 to 3 form a hot region of nfet_01v8_lvt 6T cells on a 1.4 V rail (VDDH) with short bitlines and their own
precharge and sense amplifiers. Words 4 to 15 form a cold region of nfet_01v8 6T cells on 1.8 V (VDDC) with
full-length bitlines. The hot wordline driver takes its supply from two PMOS rail switches with n-wells on VDDW, so
a hot read drives the wordline to VDDH and a hot write lifts it to VDDW. The main figure is the energy of a hot read
against a cold one, drawn from each region's array pins.

The sign-off tool of this project is `signoff`, which must be installed on the machine. It runs the benches at every
corner and judges each figure against the specification's limits. Only a last line of **SIGNOFF PASS** means that
the macro is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`,
which CI prints, so the design is not signed off while that list has rows.

## Block diagram

```
            CLK RST_N CE WE A[3:0] D[15:0]
                        |
                 quesp_sequencer (sky130_fd_sc_hd cells, VDD)
   AR[3:0]  DR[15:0]  ACC_H ACC_C WR  RAIL_W        SEL_H SEL_C
      |        |          |               |               |
 predecoder    |       timing (VDD) --WLEN--> predecoder   |
 row_decoder   |     PRE_REQ_H/C GO_H/C WEN_H/C            |
   |  ROW_B/ROW_OFF[3:0]|                 |                |
   |   +-----------------------------+    |                |
   |   | hot_subarray (VDDH, VDDW)   |<-- RAIL_W           |
   |   |  hot_rail_switch -> VWL     |                     |
   |   |  4 x wl_driver_dual         |                     |
   |   |  4 x 16 bitcell_hot         |                     |
   |   +-----------------------------+                     |
   |      16 x precharge, sense_amp_hot, write_driver      |
   |      region_control_hot (VDDH)  -- D_H, DB_H -------> output_mux x 16 (VDD) --> Q[15:0]
   |                                                       |
   |  ROW_B[15:4] -> 12 x wl_driver (VDDC)                 |
   |      cold_array: 12 x 16 bitcell_cold (VDDC)          |
   |      16 x precharge, sense_amp, write_driver          |
   +--    region_control_cold (VDDC) -- D_C, DB_C -------> +
```

The 8T build (`quesp_8t`) changes only the hot region, and its pins, sequencer, decoder, timing, cold region and
output multiplexers are those above:

```
   ROW_B/ROW_OFF[3:0]  RAIL_W
        |                |
   +------------------------------------------+
   | hot_subarray_8t (VDDH, VDDW)             |
   |  4 x wl_driver_8t: RWL on VDDH,          |
   |                    WWL on VDDW (RAIL_W)  |
   |  4 x 16 bitcell_hot_8t                   |
   +------------------------------------------+
      WBL/WBLB: 16 x precharge (WPRE_B), write_driver
      RBL:      16 x rbl_sense (rbl_inverter, set-reset latch)
      region_control_hot_8t (VDDH) with replica_column -- SAE
                                   -- D_H, DB_H --> output_mux x 16
```

## Results

Every figure below comes from the sign-off run of `signoff/quesp.toml` on a clean clone of commit 8a8c2b8 on
2026-12-26 (`make signoff-quesp`, four jobs), which ended SIGNOFF OPEN: the one row that failed, the project's 180
uW active power row, is on the pending list. The macro benches simulate the extracted hot subarray, the sequencer's
kit cells as extracted from the kit's layouts, and the schematic of every other block, starting from a stored state
with no operating point; the block and cell benches simulate schematics; the model bench characterises schematic
slices with the extracted hot wiring and compares them with a transistor read of the macro with the hot subarray
extracted. The worst value over the corners that each row names is given. `doc/datasheet.md` has every figure at
every corner, and the corner crossings note the five crossings run outside CI.

The 8T build's column comes from the sign-off run of its configuration on 7c005c0 (`make signoff-quesp-8t`, three
jobs on four cores beside the 6T run, outside CI). It ended SIGNOFF FAIL, because its active power (206.6 uW against
200 uW) was not on the pending list yet. A second run on 1e7db8f, with that row on the list, ended SIGNOFF OPEN with
the same active power and energy ratio: every row and fault that failed is on the pending list. Its figures come from the schematic with wire loads estimated from the drawn 6T
subarray, since the 8T subarray is not drawn yet. Its read-port rows hold every one of 200 samples at every corner,
and at ss_cold with VDDH at 1.47 V, to SAE after RBL's threshold crossing (least 66.5 ps, ff_hot), and its RBL lies
at least 577 mV below the sense threshold at SAE on a discharging column and 638 mV above it on a held one. The
datasheet's section on the 8T build has the rest.

| Figure | Limit | Worst | Where | 8T build |
|---|---|---|---|---|
| Hot read access, clock fall to Q at 10 fF | at most 4 ns (project row 2.5 ns, stretch 3 ns) | 1.969 ns | ss_cold | 2.110 ns (ss_cold) |
| Cold read access | at most 4 ns (project row 2.5 ns) | 1.930 ns | ss_cold | 1.931 ns (ss_cold) |
| Hot access less cold access | at most 0.3 ns | 0.206 ns | sf_cold | 0.283 ns (sf_cold) |
| Hot access less cold access at ss, 0 C, 1.98 V, VDDH 1.33 V (project row) | at most 0.3 ns | 0.278 ns | ss_cold, vdd 1.98 V | 0.362 ns (one run on 8a8c2b8), missed, pending |
| Wrong bits, read_access (both regions, both values) | 0 | 0 | every corner | 0 (every corner) |
| Wrong bits, march over all sixteen words | 0 | 0 | tt | 0 (tt) |
| Q crossing half the supply between reads (project row) | 0 | 0 | every corner | 0 (every corner) |
| Hot cell read SNM at 1.33 V, mean less 5 sigma of 200 samples | at least 80 mV | 194.8 mV | sf_cold | 378.2 mV (sf_cold), the 8T cell's hold SNM with RWL at 1.33 V |
| Hot cell write trip at 1.62 V wordline and 1.47 V rail, mean less 5 sigma of 200 samples | at least 200 mV | 559.3 mV | fs_hot | 552.3 mV (fs_hot) |
| Hot-to-cold read energy, array pins | at most 0.6 | 0.517 | tt | 0.649 (tt), missed, pending |
| Hot-to-cold read energy, all supplies | stretch, at most 0.8 | 0.789 | tt | 0.892 (tt), stretch missed |
| Hot read energy from the hot array pins (project row) | at most 1000 fJ | 986.9 fJ | tt | 1238.2 fJ (tt), missed, pending |
| Active power at 50 MHz, sequencer included (alternating hot and cold writes and reads, each write inverting its word; the datasheet gives the traffic) | at most 200 uW (project row 180 uW) | 197.8 uW, project row missed, pending | tt | 206.6 uW (tt), both rows missed, pending |
| Real-number model against transistors, hot access | at most 10% | 0.77% | fs_hot | 1.54% (ss_cold) |
| Model read energy against the transistor run, hot and cold (project row) | at most 10% | 4.0% | tt | 4.6% (tt) |
| Least bitline split at SAE, hot and cold | at least 100 mV and five offset sigmas (project rows) | 354.4 mV and 791.3 mV | ss_cold |  |
| Least hot split at SAE with VDDH at 1.47 V (project row) | at least 100 mV | 366.3 mV | ss_cold |  |
| Every wordline above its rail (project row) | at most 30 mV | 27.2 mV | ff_hot | 27.2 mV (ff_hot, a cold wordline) |
| Bitline below VSS in an access, until the precharge has restored it | at most 100 mV (project row) | 76.9 mV | sf_cold | 48.1 mV (sf_cold) |
| VWL above VDDW | at most 50 mV (project row) | 12.1 mV | ss_cold |  |
| WLEN low ahead of the next rising edge | at least 2 ns (project row) | 4.89 ns | ss_cold | 4.89 ns |
| Reset in a hot write: bits changed in other words | 0 (project row) | 0 | ff_hot |  |
| Current into VDDW in a legal power-up | at most 100 uA (project row) | 7.6 uA | ss_cold |  |
| Current into VDDW with VDDH first (outside the supply rule) | stretch, printed | 25.2 mA | ff_hot |  |
| Logic bench failures (model with the sequencer's RTL) | 0 | 0 | | 0 |
| Unknown outputs after reset, RTL and netlist in Icarus | 0 | 0 | | 0 |
| Routing violations, stock OpenROAD flow | 0 | 0 | | 0 |
| Setup slack, slow and fast Liberty, 5% derate | at least 0 | 8.17 and 9.30 ns | | 8.17 and 9.30 ns |
| Hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.428 and 0.229 ns | | 0.428 and 0.229 ns |

The drawn hot subarray has its own configuration, `signoff/hot_subarray.toml`, which ends SIGNOFF PASS with DRC,
LVS, its bitline split row and the layout fault (`doc/hot_subarray_layout.md`, 1400 um2). All four planted faults
are caught. `doc/model.md` and `doc/sequencer.md` describe the model and the logic, and the energy breakdown note
gives each block group's share of a read and a write.

## Pins

| Pin | Direction | Level | Function |  |
|---|---|---|---|
| CLK | input | 1.8 V | The rising edge registers the command, the access runs in the low phase |  |
| RST_N | input | 1.8 V | Reset, active low: clears the access flags at once and the address register at the next rising edge |
| CE | input | 1.8 V | Access enable, registered |
| WE | input | 1.8 V | 1 writes, 0 reads, registered |
| A[3:0] | input | 1.8 V | Word address, 0 to 3 hot, 4 to 15 cold |
| D[15:0] | input | 1.8 V | Write data, registered on writes only |
| Q[15:0] | output | 1.8 V | Read data, held until the next read, 10 fF each |
| VDD | supply | 1.8 V | Sequencer, timing, decoder, write drivers, output multiplexers |
| VDDC | supply | 1.8 V | Cold array, its precharge, sense amplifiers, control and wordline drivers |
| VDDH | supply | 1.4 V | Hot array, its precharge, sense amplifiers and control, the read wordline rail |
| VDDW | supply | 1.8 V | Hot write wordline rail and the n-wells of the rail switches and hot drivers |
| VSS | ground | 0 V | |

VDD and VDDW must never be more than 0.3 V below VDDH, at power-up, in operation and at power-down, and RST_N must be
held low until all supplies are up. The `powerup_reverse` bench shows why: with VDDH ramped first, the hot wordlines
rise and several milliamps flow into VDDW. An access that a reset cuts short leaves its word undefined. The datasheet
(`doc/datasheet.md`) gives the cycle and the timing.

## Set-up and tests

The machine needs ngspice, Yosys (with read_slang built in), Icarus Verilog, the SKY130 PDK in `$PDK_ROOT/sky130A`,
Python 3 with numpy and pytest (and matplotlib for `make plots`), GNU make, a Python with the klayout module (`$PYTHON_EXE`, for the layout), Magic and
netgen (which signoff runs on the layout, and Magic on the sequencer's kit cells), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (for the
sequencer's flow), and `signoff`. Two commands do the rest:

| Command | What it does |
|---|---|
| `make` | Types out the arrays, the top netlist and the macro decks, synthesises the sequencer to kit cells and writes its SPICE view, draws the hot subarray, then runs one read at tt |
| `make test` | Checks that the generated views are current, runs the pytest suite, and runs `signoff run` on `signoff/hot_subarray.toml` and `signoff/quesp.toml`, every bench and corner |
| `make signoff-quesp-8t` | Runs `signoff run` on `signoff/quesp_8t.toml`, the 8T build, every bench and corner, outside CI for now (about 21 minutes with seven jobs on eight cores) |
| `make logic-bench`, `make logic-reset`, `make logic-flow` | Run the sequencer's model bench, its reset test and its stock OpenROAD flow on their own, as signoff does |
| `make crossings` | Runs each block's shortest bench at the five corner crossings, outside CI, and writes the corner crossings note (28 minutes with three jobs on 2026-12-26, beside other runs) |
| `make standby` | Holds the macro idle with the clock running at tt and ff_hot, outside CI, and prints each supply pin's current (the datasheet's standby table) |
| `make model-trace` | Runs the model bench at tt, then replays a seeded 1000-access trace through the model against a cold-only macro, outside CI (`doc/model.md`) |

`.ci/run` installs the Debian and Python packages, prints `signoff/pending` and calls `make test`.

## Run time

| Machine | Commit | Wall time | CPU time | Macro jobs | Verdict |
|---|---|---|---|---|---|
| 2 cores (`taskset -c 0,1`) | e342787 | 4175 s (69.6 minutes) | 8197 s | 2 | SIGNOFF PASS hot_subarray, SIGNOFF OPEN quesp |
| 2 cores (`taskset -c 0,1`) | 800dc91 | 4246 s (70.8 minutes) | 8313 s | 2 | SIGNOFF PASS hot_subarray, SIGNOFF OPEN quesp |
| 8 cores, 24 GB | 6d00adc | 1800 s (30.0 minutes) | 11574 s | 7 | SIGNOFF PASS hot_subarray, SIGNOFF OPEN quesp |
| 8 cores, 24 GB | 5ded221 | 1637 s (27.3 minutes) | 10617 s | 7 | SIGNOFF PASS hot_subarray, SIGNOFF OPEN quesp |
| 8 cores, 24 GB | c1504c8 | 1553 s (25.9 minutes) | 10052 s | 7 | SIGNOFF PASS hot_subarray, SIGNOFF OPEN quesp |
| 8 cores, 24 GB | c706935 | 1148 s (19.1 minutes) | 7397 s | 7 | SIGNOFF PASS on both configurations |
| 8 cores, 24 GB | 50888ae | 1192 s (19.9 minutes) | 7722 s | 7 | SIGNOFF PASS on both configurations |
| 2 cores (`taskset -c 0,1`) | 50888ae | 4212 s (70.2 minutes) | 8269 s | 2 | SIGNOFF PASS on both configurations |
| 8 cores, 24 GB | 8292676 | 1185 s (19.8 minutes) | 7704 s | 7 | SIGNOFF PASS on both configurations |
| 2 cores (`taskset -c 0,1`) | 8292676 | 3820 s (63.7 minutes) | 7467 s | 2 | SIGNOFF PASS on both configurations |

Each is a whole `.ci/run` call on a clean clone with an empty HOME, as printed by the script itself, and CI holds
the 6T build only. The runs on 6d00adc, 5ded221, e342787, 800dc91 and c1504c8 had nothing else beside them; the one on 5ded221 ran in
/tmp, beside no copy of the shared lock, so its lock check was not applicable. The run on e342787
holds one more macro run than those before it, read_access at ss_cold with the 1.8 V supply at 1.98 V. After
e342787 nothing that CI simulates changed: only documents, the pending list's text, and the corner crossings
script, which runs outside CI, with its unit test. Between c1504c8 and 800dc91 only the note on
the sequencer's junctions changed. After 800dc91 only comments and text changed: the timing block's comment on its
write timer, that note, the pending list's text, the 8T build's run in the datasheet, and this section. On 50888ae the two-core run had the 8T
build's sign-off (four jobs on cores 2 to 7) beside it for its first 38 minutes, which shares its memory bandwidth
but none of its cores. On 8292676 it had the corner crossings, the energy breakdown, the standby and the model trace
runs beside it. The 8T build's own sign-off (`make signoff-quesp-8t JOBS=7` on 1e7db8f, nothing beside it) took
1485 s of wall time and 9239 s of CPU on eight cores, where the 6T build's CI run took 10052 s of CPU on eight
cores and 8313 s on two. Scaled the same way, the 8T build would add about 65 minutes on two cores, so with both
builds CI would take about 135 minutes there, over the 100 minutes that it may take; the 8T build stays outside CI
(`signoff/pending`), and the simulation cost note has the figures.

The macro runs are the bulk of the CPU. In the 8-core run on c1504c8 a `read_access` run took 475 to 521 s with
seven jobs sharing the machine (340 to 376 s on c706935), the march 727 s, `reset_mid_write` 426 s and the five
model runs 926 s together. The 2000 cell samples took 1165 s and the 1000 offset samples 1407 s. The two-core runs
spent about the same CPU time before and after the sequencer's kit cells were extracted (8269 s on 50888ae, 8313 s
on 800dc91), so the 8-core run's longer times come mostly from the machine, which varies from run to run (below). The OpenROAD flow takes about 90 s, the logic bench and reset test
under a second. One full-macro ngspice run peaks at 2.9 GiB, so `.ci/run` gives the macro as many jobs as the free
memory allows at 3.2 GiB each, and no more than the cores.

The macro decks start from a stored state with no operating point (the macro operating point failure note). Since
the run on 1a5f851 (1746 s on eight cores, 5779 s on two, 11,360 s of CPU) the raised-rail split row has its own
four-cycle bench in place of a whole `read_access` run, the offset search takes seven bisection steps, and the
macro and model decks run with device bypass. The simulation cost note (`doc/simulation_cost.md`) gives each
bench's CPU time before and after, one bench at one corner at a time, and what each change moved. The same runs
are not equally fast from one CI run to the next on these machines: an 8-core run on ee92d0a took 1249 s where the
next, on 1a5f851, took 1746 s, with every bench 26 to 35% slower, the unchanged cell samples too.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One hand-written SPICE block a file. `hot_subarray.spice`, `cold_array.spice` and `quesp.spice` are typed out by `scripts/gen_netlists.py` |
| `rtl/` | The sequencer in SystemVerilog, its Yosys script and make rules |
| `flow/` | The sequencer's settings for the stock OpenROAD flow, its constraints, and the script that runs it and prints its figures |
| `layout/` | The klayout.db script that draws the hot subarray, and the script of its picture |
| `bench/` | ngspice decks. The macro decks are typed out by `scripts/gen_benches.py` from the command sequences in `measure/patterns.py` |
| `measure/` | Python measurements that read the decks' saved waveforms |
| `model/` | The real-number SystemVerilog model, the characteriser that its bench runs, and the trace replay |
| `signoff/` | The configurations of the macro and of the drawn hot subarray, the locked limits and corners, the pending list, and `sequencer_cells.toml`, which `scripts/gen_benches.py` types out: the sequencer's kit cells, extracted from the kit's layouts in every deck |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tb/` | Icarus testbenches: the sequencer's own, the logic bench, the reset test and the model's replay bench |
| `doc/` | Datasheet, hot subarray layout, the model, the sequencer's benches and flow, design review table, and notes on design failures in `doc/failures/` |

`signoff/pending` holds the 6T build's project row of 180 uW active power (197.8 uW, the specification's 200 uW is
met) and the 8T build's open items: its sign-off outside CI, its subarray not drawn, its read energy ratio, its
active power against both the specification's 200 uW and the project's 180 uW, its hot read energy project row,
its hot minus cold at ss, 0 C, 1.98 V and VDDH 1.33 V, and its two faults not caught. Every other row of the specification and of the project is met in the 6T build.
Five stretch rows stay printed and missed: the
reverse power-up's current and wordline, the sense amplifiers' kick on the high bitline in each region, and
reset_known_inputs, a listed case of the sequencer's reset test.
