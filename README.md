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
   |  ROW_B[3:0]        |                 |                |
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

## Results

All figures below come from the schematic (with junction areas and estimated wire loads), in the run of
`.ci/run` on a clean clone on 2026-12-24 (`signoff run signoff/quesp.toml -j 6`, verdict SIGNOFF OPEN). None comes
from an extracted layout, because that run came before the hot subarray was drawn. The macro decks now simulate its
extraction, and that full run has not been repeated yet. The worst value over the corners that each row names is
given. `doc/datasheet.md` has every figure at every corner.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Hot read access, clock fall to Q at 10 fF | at most 4 ns (stretch 3 ns, extracted) | 2.50 ns | ss_cold |
| Cold read access | at most 4 ns | 2.95 ns | ss_cold |
| Hot access less cold access | at most 0.3 ns | 0.14 ns | sf_cold |
| Wrong bits, read_access (both regions, both values) | 0 | 0 | every corner |
| Wrong bits, march over all sixteen words | 0 | 0 | tt |
| Hot cell read SNM at 1.33 V, mean less 5 sigma of 200 samples | at least 80 mV | 194.8 mV | sf_cold |
| Hot cell write trip at 1.62 V wordline and 1.47 V rail, mean less 5 sigma of 200 samples | at least 200 mV | 559.3 mV | fs_hot |
| Hot-to-cold read energy, array pins | at most 0.6 | 0.514 (1347 fJ against 2620 fJ a read) | tt |
| Hot-to-cold read energy, all supplies | stretch, at most 0.8 | 0.743 (3458 fJ against 4653 fJ a read) | tt |
| Active power at 50 MHz, sequencer included | at most 200 uW | 188.5 uW | tt |
| Hot wordline on writes, below vdd | at most 30 mV (project row) | 0.7 mV | ss_cold |
| Hot wordline on reads, away from vhot | at most 30 mV (project row) | 5.2 mV | sf_cold |
| WLEN low ahead of the next rising edge | at least 2 ns (project row) | 4.84 ns | ss_cold |
| Least bitline split at SAE, hot and cold | at least 100 mV and five offset sigmas (project rows) | 1190 mV and 1518 mV | sf_cold, ss_cold |
| Sense amplifier offset sigma, 200 samples at each corner, hot and cold | five sigmas below the least split (project goals) | 15.2 mV and 21.7 mV | ff_hot |
| Current into VDDW in a legal power-up | at most 100 uA (project row) | 4.8 uA | ss_cold |
| Current into VDDW with VDDH first (listed case, outside the supply rule) | stretch, printed | 9.2 mA | ff_hot |

The real-number model, the sequencer's own benches and flow, and three of the four planted faults are not built yet,
so their rows are open and the verdict is SIGNOFF OPEN, not PASS. The drawn hot subarray has its own configuration,
`signoff/hot_subarray.toml`, with DRC, LVS, its bitline split row and the layout fault
(`doc/hot_subarray_layout.md`).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | input | 1.8 V | The rising edge registers the command, the access runs in the low phase |
| RST_N | input | 1.8 V | Asynchronous reset, active low |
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
Python 3 with numpy and pytest, GNU make, a Python with the klayout module (`$PYTHON_EXE`, for the layout), Magic and
netgen (which signoff runs on the layout), and `signoff`. Two commands do the rest:

| Command | What it does |
|---|---|
| `make` | Types out the arrays, the top netlist and the macro decks, synthesises the sequencer to kit cells and writes its SPICE view, draws the hot subarray, then runs one read at tt |
| `make test` | Checks that the generated views are current, runs the pytest suite, and runs `signoff run` on `signoff/hot_subarray.toml` and `signoff/quesp.toml`, every bench and corner |

`.ci/run` installs the Debian and Python packages, prints `signoff/pending` and calls `make test`.

## Run time

The whole of `.ci/run` took 21 min 54 s of wall time on the 8-core, 24 GB machine (7,314 s of CPU). One full-macro
ngspice run (4,040 transistors, including the 836 of the synthesised sequencer) peaks at 2.99 GB of memory and takes
4 to 6 minutes for the 14-cycle `read_access`, and about 10 minutes for the 34-cycle march. `.ci/run` gives signoff
at most six cores, so at most six macro runs (about 18 GB) are in memory at once.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One hand-written SPICE block a file. `hot_subarray.spice`, `cold_array.spice` and `quesp.spice` are typed out by `scripts/gen_netlists.py` |
| `rtl/` | The sequencer in SystemVerilog, its Yosys script and make rules |
| `layout/` | The klayout.db script that draws the hot subarray, and the script of its picture |
| `bench/` | ngspice decks. The macro decks are typed out by `scripts/gen_benches.py` from the command sequences in `measure/patterns.py` |
| `measure/` | Python measurements that read the decks' saved waveforms |
| `signoff/` | The configurations of the macro and of the drawn hot subarray, the locked limits and corners, and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tb/` | The sequencer's Icarus testbench |
| `doc/` | Datasheet, hot subarray layout, design review table, and notes on design failures in `doc/failures/` |

The real-number model, the OpenROAD flow and three of the planted faults are not built yet. They stand in
`signoff/pending` with the rest of what is open.
