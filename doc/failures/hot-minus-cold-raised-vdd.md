# Hot access lags cold access by over 0.3 ns at ss, 0 C, with VDD high and VDDH low

## What failed

The specification holds hot access less cold access to 0.3 ns over its whole supply and temperature ranges. The
signed-off corners pair slow transistors with VDD at 1.62 V only. At ss, 0 C, with VDD, VDDC and VDDW at 1.98 V
and VDDH at 1.33 V, `read_access` gave hot 1.573 ns, cold 1.257 ns and hot minus cold 0.316 ns (`signoff sim
signoff/quesp.toml read_access --corner ss_cold --at vdd=1.98` on 5553d59, hot subarray extracted, resistors and
capacitors high as the ss_cold corner has them). A run at the same crossing with them typical gave 0.314 ns. No
corner crossing that had been run put slow transistors beside a high VDD and a low VDDH.

## Cause

The cold path runs on its fastest rail while every stage of the hot path after the decoder runs on 1.33 V with slow
NMOS at 0 C. For bit 0 of the run with resistors and capacitors typical, counted from the clock fall (figures of
that run, not repeated here):

| Step | Hot | Cold | Hot less cold |
|---|---|---|---|
| Wordline at half its rail | 0.766 ns | 0.656 ns | 110 ps |
| SAE at half its rail | 0.895 ns | 0.774 ns | 121 ps |
| SAE to D at half its rail | 0.31 ns | 0.175 ns | 136 ps |
| D to Q at 50% | 0.19 to 0.35 ns | 0.16 to 0.29 ns | 31 to 66 ps |

The hot sense amplifier takes the largest share. In `sense_column` at the crossing (schematic), its tail stays near
1.0 V until SAE passes 0.75 V. The 0.6/0.25 um input then pulls its X node down, and the 0.42/0.20 um latch NMOS
takes 125 ps more to bring the output from 1.38 to 0.29 V before D rises. In the cold amplifier, on 1.98 V, the
same step takes 70 ps.

## What was tried

Each variant was run once in `sense_column` at the crossing and at tt (schematic, one column of each region from
the wordline to Q; scratch netlists, not kept). The energy is the change in the energy drawn from VDDH over the hot read's cycle
at tt. That window also holds the steady read current of the row's other fifteen cells, which no variant changes.
In the variants marked with an asterisk only W was changed, not the junction areas.

| Variant | Clock fall to hot Q at the crossing | Energy at tt |
|---|---|---|
| As built | 0.779 ns | |
| Input pair 0.6/0.15 um | 0.761 ns | -7 fJ |
| Latch NMOS 0.6/0.15 um* | 0.759 ns | +3 fJ |
| Latch NMOS 0.42/0.15 um | 0.765 ns | -4 fJ |
| Input pair and latch NMOS 0.6/0.15 um* (the fix) | 0.739 ns | +1 fJ |
| Input pair and latch NMOS 0.6/0.15 um, tail 1.0 um wide* | 0.739 ns | +13 fJ |
| Input pair and latch NMOS 0.6/0.15 um, SAE driver's PMOS 9 um wide* | 0.717 ns | +1 fJ |
| SAE driver's PMOS low-threshold, 7/0.35 um | 0.748 ns | +18 fJ |
| SAE driver's PMOS low-threshold, 4.5/0.35 um | 0.794 ns | +7 fJ |
| SAE driver's PMOS low-threshold, 3/0.35 um | 0.878 ns | -8 fJ |
| Output PMOS 1.68 um wide* | 0.769 ns | +12 fJ |
| Output PMOS low-threshold, 1.26/0.35 um | 0.769 ns | not run |
| Output PMOS low-threshold, 0.6/0.35 um | 0.825 ns | +5 fJ |
| Latch PMOS low-threshold, 0.42/0.35 um | 0.794 ns | not run |

The clock fall to cold Q is 0.583 ns in every variant.

The low-threshold PMOS of the kit has a least length of 0.35 um, so at equal gate area it is narrower and no faster.
A 9 um SAE driver PMOS adds its junction and gate, about 8 fJ a read by estimate, and the project's hot read energy
row left 10 fJ (990.0 against 1000 fJ at tt), so the driver stays as it is.

## Fix

The hot amplifier's input pair is 0.6/0.15 um and its latch NMOS 0.6/0.15 um (attempt 1, 8a8c2b8). The latch has
the same gate area as before and the pair less; the load on SAE does not change. On that commit `read_access` at
the crossing gives hot 1.535 ns, cold 1.257 ns and hot minus cold 0.278 ns, the least hot split at SAE 502.6 mV;
`read_energy` at tt gives a hot read of 986.9 fJ from the hot array pins; `sa_offset` at ff_hot gives a hot
offset sigma of 37.5 mV over 200 samples (39.7 mV before). The row hot_minus_cold_raised_vdd holds the crossing in
CI. In the sign-off run on 8a8c2b8 hot minus cold at the five corners is at most 0.206 ns (sf_cold, 0.234 ns
before), the hot offset sigma 33.5 to 37.5 mV, and every other row holds where it held before.

The 8T build has its own hot sense stage, which this fix does not reach. At the crossing its hot minus cold is 0.362
ns (hot 1.620 ns, cold 1.258 ns; one `signoff sim signoff/quesp_8t.toml read_access --corner ss_cold --at vdd=1.98`
run on 8a8c2b8, schematic). Its configuration holds the same row, which stays on the pending list; no attempt on it
has been made.
