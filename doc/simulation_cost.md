# Simulation cost

Almost all of the CPU time of `make test` goes into ngspice. The macro decks simulate about 4,000 transistors of
the schematic and the extracted hot subarray, and every step of a macro run spends three quarters of its time in
the transistors' model evaluation. The block and cell benches are small, but they run 200 mismatch samples at every
corner, so their set-up (about half a second a sample for the kit's models) counts as much as their analysis. On
two cores the whole CI run took 5779 s of wall time and 11,360 s of CPU on 1a5f851, close to the 100-minute limit.

We measured each bench on its own, one corner at a time, with `rusage all` after its `tran` (copies of the decks in
`build/exp/`, run through `signoff sim` and pinned to one core with another macro run on the second core). The
table gives the CPU time of the whole `signoff sim` call, ngspice and measurement included. Every figure in this
note comes from these runs on the schematic with the extracted hot subarray. The runs before are of the decks on
2ca69c8, the runs after of the decks on the commit that adds this note.

| Bench | Corner | CPU before (s) | CPU after (s) | Saved |
|---|---|---|---|---|
| read_access | tt | 492 | 412 | 16% |
| read_access for split_hot_raised_rail, now hot_split | ss_cold, VDDH 1.47 V | 515 | 168 | 67% |
| model | tt | 320 | 196 | 39% |
| model | ss_cold | 168 | 109 | 35% |
| march | tt | 794 | 566 | 29% |
| reset_mid_write | ff_hot | 478 | 384 | 20% |
| read_energy | tt | 298 | 222 | 25% |
| active_power | tt | 333 | 232 | 30% |
| sa_offset, 50 samples | ff_hot | 70 | 53 | 24% |

A macro run rejects about a quarter of its time points. `read_access` at tt took 6903 time points, 1863 of them
rejected, and 26,937 Newton iterations, and spent 356 s of its 473 s of transient in model evaluation.

## What changed

The raised-rail split row (split_hot_raised_rail) used to add a whole 14-cycle `read_access` run at ss_cold with
VDDH at 1.47 V, for one figure. The new `hot_split` bench runs only the first four cycles of `read_access` (a hot
write of each of words 1 and 2, then a read of each), from the same stored words, and measures the split with the
same code. At that corner the least hot split of the whole sequence is the second of these reads, a read of the
complement right after a hot read. The table gives each hot read's least split over columns 0 and 15 in the full
run (trtol 1, no bypass).

| Cycle | Access | Least split (mV) |
|---|---|---|
| 2 | read word 1, after a hot write | 428.8 |
| 3 | read word 2, after a hot read | 408.5 |
| 9 | read word 3, after a hot write | 432.1 |
| 11 | read word 0, after a hot write | 429.5 |
| 12 | read word 0 again | 417.2 |
| 13 | read word 3, after a hot read | 409.8 |

The short run gives exactly the figures of the full run's first four cycles (split 408.54 mV, both hot accesses and
the wordline, rail and bitline figures to the last digit). At tt the same two reads after a read are 0.3 mV apart,
with cycle 13 the lower one, so the order between them can change from corner to corner. It did change with
the later circuits. On 8292676 `hot_split` gives 306.7 mV at that corner in CI, while the whole `read_access`
sequence at the same settings, run by `make crossings`, gives 304.8 mV. The row's figure is therefore 1.9 mV
above the least split of the whole sequence, against its 100 mV limit. Taking that read into the short bench, or
choosing its cycles again, is not done yet. A test checks that the
short deck is the start of `read_access` with the same stored words.

`sa_offset` now finds each offset by six bisection steps over the same +-100 mV bracket, not eight. The printed
middle of the last bracket is within 1.6 mV of the threshold, against offset sigmas of 17 to 21 mV, and the
bracket still covers five of the largest sigma either side. Over the same 200 samples at ff_hot (the corner with
the largest sigmas) each offset moved by at most 1.2 mV, and the sigmas went from 19.35 to 19.48 mV (hot) and
from 21.13 to 21.22 mV (cold).

The sense amplifiers were later cut to about half their width for power, which doubled their offset sigmas (33 to
44 mV over the corners). The search now takes seven steps over +-250 mV, which keeps five of the largest sigma
inside the bracket and leaves a 3.9 mV bracket, a tenth of the least sigma. That is one step more than the six
measured above, so the offset runs cost about a sixth more than the table gives.

The generated macro decks (all but the power-up, standby and energy breakdown decks) and the model bench's slice,
sequencer and transistor decks now run with device bypass (`.option bypass=1`). ngspice then keeps a transistor's
last evaluation while its terminal voltages stay inside the tolerances, which most of the macro's transistors do
in any cycle. It leaves the time points and iterations nearly as they were (26,893 against 26,937 in
`read_access` at tt) and cuts the model evaluation by about a quarter. The power-up and standby decks keep full
evaluation, because their figures are small currents that we did not check against it.

## Accuracy

The check is a fine-step reference: the `hot_split` deck with a 10 ps maximum step at trtol 1, at ss_cold with
VDDH 1.47 V. Of the two corners where we ran `read_access` both ways, this is where bypass moved the split and the
hot access most. The table gives the figures over its four cycles.

| Figure | Reference, 10 ps step | trtol 1 (before) | trtol 1 with bypass (after) |
|---|---|---|---|
| Hot access, first read (ns) | 1.6746 | 1.6796 | 1.6795 |
| Hot access, second read (ns) | 1.7168 | 1.7237 | 1.7270 |
| Least hot split (mV) | 417.6 | 408.5 | 411.5 |
| Bitline below VSS (mV) | 65.9 | 57.9 | 58.5 |
| WLEN margin (ns) | 5.150 | 5.147 | 5.154 |
| VWL above VDDW (mV) | 28.2 | 27.8 | 28.0 |
| CPU (s) | 554 | 199 | 168 |

Bypass moves the split, the first access, the undershoot and the rail by less than the trtol 1 run's own distance
from the reference. It puts the second hot access 3 ps further from it (10 ps late in all), and moves the WLEN
margin by 7 ps, to 4 ps on the other side of it. Both are small against their limits (2.5 ns and 2 ns).

We also ran the same deck at trtol 3 with bypass. It took 91 s, but it put both hot accesses 27 to 28 ps late and
read the bitline undershoot 16 mV above the reference (49.7 against 65.9 mV), which would hide part of a real
undershoot. The macro decks that time an access or hold a bitline therefore stay at trtol 1. Note that the bitline
undershoot of the normal runs reads 7 to 8 mV below the reference, which is small against the 100 mV limit of
bitline_undershoot (the worst corner gives 59 mV).

The largest move in the other benches is the model's hot access at ss_cold, 8.7 ps earlier, which comes from the
slice characterisation and brings the model closer to the transistor read (0.42% against 0.93% before). The
figures of the other benches before and after:

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| read_access | tt | hot_ns | 1.2960 | 1.2950 |
| read_access | tt | cold_ns | 1.2439 | 1.2439 |
| read_access | tt | split_hot_mv | 656.85 | 654.29 |
| read_access | tt | split_cold_mv | 688.84 | 689.64 |
| read_access | tt | bitline_undershoot_mv | 59.21 | 59.56 |
| read_access | tt | vwl_overshoot_mv | 35.67 | 35.64 |
| read_access | tt | wlen_margin_ns | 6.775 | 6.774 |
| model | tt | model_hot_ns | 1.2325 | 1.2338 |
| model | tt | transistor_hot_ns | 1.2294 | 1.2292 |
| model | tt | sense_margin_hot_ns | 0.0570 | 0.0573 |
| model | tt | read_energy_error_pct | 3.05 | 2.97 |
| model | tt | transistor_read_hot_fj | 1268.2 | 1267.5 |
| model | tt | transistor_read_cold_fj | 2489.8 | 2488.9 |
| model | ss_cold | model_hot_ns | 1.8682 | 1.8595 |
| model | ss_cold | transistor_hot_ns | 1.8511 | 1.8518 |
| model | ss_cold | hot_access_error_pct | 0.93 | 0.42 |
| model | ss_cold | sense_margin_hot_ns | 0.0547 | 0.0547 |
| model | ss_cold | sense_margin_cold_ns | 0.0524 | 0.0526 |
| reset_mid_write | ff_hot | disturbed_bits | 0 | 0 |
| reset_mid_write | ff_hot | vwl_after_reset_mv | 0.0012 | 0.0013 |
| reset_mid_write | ff_hot | stray_wordline_mv | 109.03 | 109.31 |
| read_energy | tt | hot_array_fj | 1289.5 | 1289.8 |
| read_energy | tt | cold_array_fj | 2515.0 | 2514.6 |
| read_energy | tt | ratio_array | 0.5127 | 0.5129 |
| read_energy | tt | ratio_all | 0.7463 | 0.7464 |
| march | tt | errors | 0 | 0 |
| sa_offset | ff_hot | hot_offset_mv sigma, 200 samples | 19.35 | 19.48 |
| sa_offset | ff_hot | cold_offset_mv sigma, 200 samples | 21.13 | 21.22 |
| active_power | tt | power_uw | 197.26 | 197.29 |

## Whole run

Scaled by these ratios, the 11,360 s of CPU of the two-core run on 1a5f851 would lose about 2,200 s (a fifth).
The largest parts are the five remaining `read_access` runs and the raised-rail run (about 820 s), the model runs
(about 400 s), `sa_offset` (about 370 s) and the march (about 250 s). That is a
little over half of the third that a 25-minute run on eight cores needs. The cell samples (`snm_hot`, `wm_hot`, about 21 minutes of CPU) are mostly
ngspice's set-up of the kit's models, once a sample, and did not change.

The whole `.ci/run` on 8292676, which carries these changes and the smaller sense amplifiers, took 1185 s of wall
time and 7704 s of CPU on eight cores, against 1746 s and 11,351 s on 1a5f851. That is a larger cut than the
scaled estimate. The machines vary by a quarter or more from run to run, so part of the difference may be the
machine and not the decks. The two-core figures are in the README's run time table.

## Power-up benches on the hot part of the macro

The power-up rows watch the current into VDDW and the hot wordlines while the supplies ramp, which involves the hot
wordline drivers, the rail switch, the n-wells, the decoder and the sequencer, but not the cold array, its
periphery or the output multiplexers. Since 09da55a the four power-up decks simulate `quesp_hot`, the macro less
those blocks (generated beside the other tops), and one run takes about 33 s in place of about 62 s. The reference
is the same deck on the whole macro (1216a2d) at the two corners of the rows, ss_cold and ff_hot, with the hot
subarray extracted.

| Bench | Corner | Figure | Whole macro | Hot part |
|---|---|---|---|---|
| powerup | ss_cold | current into VDDW (uA) | 13.04 | 11.63 |
| powerup | ss_cold | highest hot wordline (mV) | 204.2 | 200.1 |
| powerup | ff_hot | current into VDDW (uA) | 1.92 | 1.90 |
| powerup | ff_hot | highest hot wordline (mV) | 136.89 | 136.89 |
| powerup_reverse | ss_cold | current into VDDW (uA) | 14488 | 14488 |
| powerup_reverse | ss_cold | highest hot wordline (mV) | 1358.9 | 1358.8 |
| powerup_reverse | ff_hot | current into VDDW (uA) | 25155 | 25155 |
| powerup_reverse | ff_hot | highest hot wordline (mV) | 1406.8 | 1407.2 |

The current at ss_cold moves most, by 1.4 uA against a 100 uA row: the cold array's wells and junctions no longer
load the ramp. The whole macro stays the reference for the order of the supplies, which this bench does not change.

## The 8T build

The 8T build needs its own locked set of runs, and at its present cost it does not fit CI beside the 6T build. Its
sign-off run on 820abae (seven jobs on eight cores, schematic) took 1282 s of wall time and 8471 s of CPU, faults
included. With seven jobs sharing the machine a `read_access` run took 470 to 510 s, the march 713 s, the five
model runs 1060 s together, `read_energy` and `active_power` 688 s, the 2000 cell samples about 2900 s and the 1201
read-port samples about 2450 s (about 1.2 s of CPU a sample on an idle core, most of it the set-up of the kit's
models). Against the 6T build's roughly 7,000 s, both builds would need about 15,500 s, about 130 minutes on two
cores. So the 8T configuration runs outside CI (`make signoff-quesp-8t`) until its cost is cut, and the pending
list says so. The largest parts to cut are the macro runs themselves, since every locked row needs one at its
corners, and the read port's set-up.
