# Real-number model

`model/quesp_model.sv` is a SystemVerilog model of the whole macro for system benches and long traces. It has the
macro's signal pins (`CLK`, `RST_N`, `CE`, `WE`, `A[3:0]`, `D[15:0]`, `Q[15:0]`, no supplies) and wraps the
sequencer's own RTL (`rtl/quesp_sequencer.sv`, instance `sequencer`), so commands are registered exactly as in the
synthesised logic. Everything after the sequencer is a handful of equations: the model keeps the sixteen words,
raises the accessed word's wordline in the low phase, reads or writes the word, drives Q at the time that the block
chain gives, and adds the access's energy to a running total. Its delays and energies come from a parameter file
that the `model` bench writes from block simulations at the same corner.

It compiles in Icarus (`iverilog -g2012 -DFUNCTIONAL`) with the kit's cell models, which the sequencer needs for
its clock gate. `tb/model_replay.sv` replays a command file through it and is what the model bench and the trace
below use.

## Cycle

The model follows the cycle of the architecture. CLK rising registers the command in the sequencer, which raises
`RAIL_W` for a hot write half a cycle ahead of the wordline. CLK falling starts the access: all times below run
from that edge. A cycle with no access adds the idle energy and nothing else. Q holds between reads and is unknown
until the first one, as the memory is until each word is written. RST_N falling in an access ends its wordline and
leaves the word (on a write) or Q (on a read) unknown, as the datasheet states.

For benches the model exposes `wordline[15:0]` (one bit a word, high while the modelled wordline is up),
`energy_all` and `energy_array` (joules, running totals), and `access_ns` and `sense_margin_ns` of the last read.
The sequencer's outputs are reached as `sequencer.RAIL_W`, `sequencer.SEL_H` and `sequencer.SEL_C`.

## Equations

With r the accessed region (hot for words 0 to 3), the access runs through one line a stage:

| Event | Time after CLK falls |
|---|---|
| Wordline at 50% | t_wl = clock_to_wlen + decoder + wordline_r |
| Bitlines 100 mV apart | t_split = t_wl + split_r |
| Sense enable at 50% | t_sae = clock_to_wlen + sense_timer_r |
| Amplifier output at 50% | t_d = max(t_sae, t_split) + sense_amp_r |
| Last Q bit at 50% (access time) | t_q = t_d + output_r |
| Wordline down | t_wl + read_pulse_r, or t_wl + write_pulse_r on a write |

The max() is the one place where the model does more than add. The sense amplifier is taken to resolve only once
its bitlines are 100 mV apart, the least split that the project holds at the sense enable (`split_hot`,
`split_cold`, five offset sigmas). In a healthy macro the timer fires after that point and the max() picks the
timer. A wordline that comes up late for the timer moves t_q, and the sense margin t_sae - t_split turns negative,
where the transistors would fire the amplifier on too small a split.

A write stores D in the word when its wordline falls. The access time t_q is measured the way `read_access`
measures the transistors: from CLK falling through 50% to the last Q bit through 50%, worst of both data values,
with 10 fF on each Q.

Each access adds the parameter of its operation and region to `energy_array` (that region's array pins: VDDH and
VDDW for the hot region, VDDC for the cold one) and to `energy_all` (every supply pin). An idle cycle adds
`idle_all` to `energy_all`.

## Parameter file

The model reads the file named by `+params=FILE` in an initial block. Each line is a name and a number in SI units
(seconds, joules), for example `decoder 1.986207e-10`. A missing file, a missing or unknown name, or a line that is
not a name and a number stops the simulation with `$fatal`. The file gives exactly one of split_hot (6T build) and
rbl_fall_hot (8T build), and the model reads the hot region's sense in that form.

| Name | Meaning |
|---|---|
| clock_to_wlen | CLK falling to WLEN rising, clock buffer and timing block |
| decoder | WLEN to the selected ROW_B falling, predecoder NAND3, NOR2 and row inverter |
| wordline_hot, wordline_cold | ROW_B to the wordline at half its read level |
| split_hot, split_cold | Wordline at 50% to the bitlines 100 mV apart |
| rbl_fall_hot | 8T build, in place of split_hot: read wordline at 50% to the read bitline through the sense threshold |
| sense_timer_hot, sense_timer_cold | WLEN to SAE at 50% (GO rises with WLEN in the timing block) |
| sense_amp_hot, sense_amp_cold | SAE to the amplifier's rising output at 50% |
| output_hot, output_cold | Amplifier output to Q at 50%, multiplexer leg and output driver into 10 fF |
| read_pulse_hot, read_pulse_cold | Wordline width at 50% on a read |
| write_pulse_hot, write_pulse_cold | Wordline width at half the 1.8 V supply on a write |
| read_hot_array, read_hot_all, read_cold_array, read_cold_all | Energy of one read, array pins and all pins |
| write_hot_array, write_hot_all, write_cold_array, write_cold_all | Energy of one write, array pins and all pins |
| idle_all | Energy of a cycle with CE low, all pins |

## Characterisation

The `model` bench (`python3 model/characterise.py`, a command bench in `signoff/quesp.toml`) runs once a corner. It
writes three short decks into its run folder, simulates them with the header and cells that signoff gives it,
writes `quesp_model.params`, and then runs the model and a transistor read of the macro.

The slice deck holds the timing block, the predecoder and the whole row decoder, the rail switch and all four hot
wordline drivers, all twelve cold drivers, both region controls, and two whole columns in each region (cells,
precharge, sense amplifier, write driver and output multiplexer with 10 fF). The two columns hold opposite values,
so one read times both data values, and the slower column gives the stages. The shared stages (clock_to_wlen,
decoder) take the larger of the hot and the cold read. The other fourteen columns are loads only: the accessed
rows' access devices, and the input devices of each column block on the shared lines (PRE_B, SAE, WEN, SEL_H,
SEL_C), made by the bench from the blocks' own netlists with drain and source on the bulk. The sequencer's outputs
come from kit buffers with 100 ps edges, 0.3 ns after each rising edge.

The hot drivers and cells in the slice come from their schematics, while the hot subarray's wiring comes from the
netlist that the macro decks simulate: the bench sums the extraction's capacitance on each wordline, bitline, VWL,
ROW_B and RAIL_W, and puts it on the same nets of the slice. The cold array and the periphery carry the same wire
estimates as `netlist/cold_array.spice` and `netlist/quesp.spice`. The slice runs with Gear at trtol 3.

Energies come from supply currents. The slice has one supply source for each shared part (VDD, VDDH, VDDW, VDDC),
one for each region's two whole columns and one for their write drivers and multiplexers, and separate sources, not
counted, for the load columns. The two whole columns count eight times. Each access is followed by an idle cycle,
so the precharge that restores its bitlines at the next rising edge falls inside its window, and an access's energy
is its two cycles less one idle cycle. The sequencer's share comes from a second deck, the synthesised sequencer
fed at the macro's pins with the same commands, its outputs loaded by the timing block, the predecoder, the rail
switch and the input devices of the 32 write drivers and 16 multiplexers.

The transistor run is the macro deck that `scripts/gen_benches.py` types out, on the extracted hot subarray and the
schematic of the rest, with a hot write of 0x5555 to word 1 and a read of it while Q holds 0xAAAA. At tt it goes on
with a second read of word 1 and two reads of word 5, so that a hot and a cold read each follow a read of their
region, as `read_energy` takes them. The model replays the same write and read, then a cold write and read.

| Figure | Meaning |
|---|---|
| model_hot_ns, model_cold_ns | Model access time (`model_hot_access`, `model_cold_access`: at most 2.5 ns) |
| transistor_hot_ns | Access time of the transistor read, extracted hot subarray |
| hot_access_error_pct | 100 x abs(model - transistor) / transistor (`model_agreement`: at most 10%) |
| sense_margin_hot_ns, sense_margin_cold_ns | t_sae - t_split of the model's reads (`model_sense_margin_hot`, `_cold`: at least 0) |
| model_read_hot_fj, model_read_cold_fj | The model's read energy from the region's array pins |
| transistor_read_hot_fj, transistor_read_cold_fj | The same from the transistor run's steady reads, tt only |
| read_energy_error_pct | The larger relative error of the two (`model_read_energy`: at most 10%, tt) |

## Results

The figures below come from the `model` bench in the sign-off run on commit 8a8c2b8 (2026-12-26, four jobs), one
run a corner. Model
figures come from the model, whose parameters were characterised on the slice (schematics with the hot subarray's
extracted wiring). The transistor figures come from the macro deck, with the hot subarray extracted and the rest
schematic, started from its stored state with no operating point. Every row that the bench feeds was met at every
corner.

| Corner | Model hot (ns) | Transistor hot (ns) | Error | Model cold (ns) | Sense margin, hot and cold (ns) | Run time (s) |
|---|---|---|---|---|---|---|
| tt | 1.231 | 1.229 | 0.10% | 1.293 | 0.048, 0.059 | 204 |
| ss_cold | 1.881 | 1.868 | 0.71% | 1.964 | 0.042, 0.058 | 134 |
| ff_hot | 0.910 | 0.907 | 0.32% | 0.961 | 0.044, 0.060 | 120 |
| sf_cold | 1.226 | 1.227 | 0.06% | 1.099 | 0.078, 0.076 | 127 |
| fs_hot | 1.212 | 1.203 | 0.77% | 1.125 | 0.057, 0.047 | 119 |

When the macro decks still solved an operating point, the transistor reads gave 1.234, 1.856, 0.916, 1.240 and
1.207 ns (errors 0.14% to 0.66%, commit 47182dc). The transistor read here is the one hot read of the bench's own
sequence, the second cycle of the run. `read_access` takes the worst of five hot reads and gives more (1.296 ns at
tt in the same run), so the two are not the same figure. At tt the model's read energies from the array pins
were 1009 fJ (hot) and 1927 fJ (cold), against 970 fJ and 1881 fJ from the steady reads of the transistor run, 4.0%
and 2.4% apart (`read_energy` gave 987 fJ and 1910 fJ in that run).

The run times are wall times with four jobs sharing four cores, beside the corner crossings on three of the other four. The transistor run takes most of each: it is five
cycles at tt and two at the other corners.

## 8T build

`python3 model/characterise.py --8t`, the `model` bench of `signoff/quesp_8t.toml`, characterises the 8T build the
same way. Its slice takes the hot subarray from the `hot_subarray_8t` netlist itself: the four row drivers
(`wl_driver_8t`) and the write select inverter as they are, the two whole columns' cells, the accessed row's other
fourteen cells as gate loads on RWL and WWL, and every wire capacitor between nets that the slice keeps. Each whole
column has its write bitline precharge, its read sense stage (`rbl_sense`) and its write driver, and
`region_control_hot_8t` times SAE with its replica column. The load columns carry the input devices of the
precharge, the read sense stage and the write driver. The transistor run is the same sequence on `quesp_8t`.

The 8T hot region has one read bitline a column and no split. A column whose cell holds 0 discharges its RBL, and
the sense stage is ready once RBL falls through the threshold of its skewed inverter. So the parameter file gives
rbl_fall_hot, from the read wordline at 50% to that crossing, in place of split_hot, and for a hot access the model
takes t_split = t_wl + rbl_fall_hot. The threshold is taken as in the 8T macro decks, from a copy of
`rbl_inverter` with its input on its output. The max() and the sense margin t_sae - t_split keep their meaning: a
read wordline that comes up late for the replica's SAE turns the margin negative, where the transistors would
latch a 1 on a column that holds 0. The wordline stage and read_pulse_hot time RWL, and write_pulse_hot times WWL.

The figures below come from `signoff sim` runs of the 8T `model` bench, one a corner, on the tree of the commit
that added it. The whole 8T build is simulated from its schematics, since its subarray is not drawn yet.

| Corner | Model hot (ns) | Transistor hot (ns) | Error | Model cold (ns) | Sense margin, hot and cold (ns) |
|---|---|---|---|---|---|
| tt | 1.484 | 1.461 | 1.55% | 1.282 | 0.233, 0.051 |
| ss_cold | 2.292 | 2.246 | 2.02% | 1.938 | 0.354, 0.051 |

At tt the model's read energies from the array pins were 1272 fJ (hot) and 1932 fJ (cold), against 1235 fJ and
1881 fJ from the steady reads of the transistor run, 2.9% and 2.7% apart.

`tests/faults/read_driver_half.patch` halves the read driver's pull-up (16 um to 8 um) and its `[[fault]]` entry
aims at `model_sense_margin_hot_slow`. The replica column keeps its own full-width copy, so SAE does not move. We
applied the patch to a copy of the same tree and ran the bench at ss_cold: the read wordline stage went from 110
to 150 ps and rbl_fall_hot from 101 to 133 ps, and the hot sense margin fell from 0.354 to 0.292 ns. That is not
below 0, so the row is not caught yet, and the fault stands in the pending list. The model's hot access hardly
moved (2.275 ns with the patch, 2.292 ns without), because SAE still comes after the read bitline.

## Trace

`make model-trace` runs the model bench at tt and then `model/trace.py`, which replays a trace through the model
twice. The trace is 1000 back-to-back accesses from a fixed seed (20261224): 80% of them go to the hot words, 70%
of those drawn are reads, and a word is read only once it has been written, which leaves 798 hot accesses, 684
reads and 316 writes. The second replay moves every hot access to a cold word (word 0 to word 4, and so on), so
every access is costed as the cold region's. As in the results of *Hybrid memory architecture with low-VDD/low-Vth
and high-VDD/high-Vth regions for scratchpad energy reduction* (section 4, Tables 1 and 2), the saving is the
cold-only energy less the hybrid one, over the cold-only energy.

| Energy of the trace, tt | Hybrid | Cold only | Saved |
|---|---|---|---|
| Array pins | 1102.1 pJ | 1669.3 pJ | 34.0% |
| All pins | 3672.6 pJ | 4246.3 pJ | 13.5% |

These figures come from the model, characterised by the `make model-trace` run on commit 8a8c2b8 (2026-12-26).
The all-pins saving is smaller because the sequencer, the decoder, the timing block, the
output multiplexers and the Q loads cost the same in both regions. That paper's 22 to 51% (Table 1) includes
leakage over whole programs and a 0.7 V hot region, so the two are not directly comparable.

## Planted fault

`tests/faults/wl_driver_undersized.patch` leaves the hot driver's pull-up at the cold driver's 3 um instead of 16
um, and its `[[fault]]` entry aims at `model_sense_margin_hot`. The hot subarray is drawn, so every macro deck
simulates its extraction and the patch does not reach the transistor run. It reaches the model through the slice,
which builds the hot drivers from their schematic, so the model's hot wordline stage slows and its hot access
moves. We applied the patch to a copy of the tree at commit 47182dc and ran the model bench there, one `signoff
sim` a corner:

| Corner | Sense margin, hot (ns) | Model hot (ns), with and without the patch | Error against transistors |
|---|---|---|---|
| tt | -0.060 | 1.316, 1.233 | 6.6% |
| ss_cold | -0.176 | 2.181, 1.868 | 17.5% |
| ff_hot | -0.016 | 0.939, 0.917 | 2.5% |
| sf_cold | -0.123 | 1.398, 1.233 | 12.7% |
| fs_hot | -0.068 | 1.289, 1.212 | 6.8% |

The sense margin row fails at every corner, and `model_agreement` fails at ss_cold and sf_cold as well. The model's
hot access stays under the 2.5 ns access row at every corner, so a row on `model_hot_ns` would not have caught it.
A narrower pull-up does not make a better test. In slice runs at ss_cold outside the bench, with a 2 um pull-up the
hot read fires the amplifier on a split of the wrong sign and returns the wrong word, and with 1 um the wordline
never reaches half its level within the pulse. The bench would stop with an error, which a fault check does not
count as a catch. The `faults` check of `signoff run` was not run; it reruns the row at all five corners with and
without the patch.
