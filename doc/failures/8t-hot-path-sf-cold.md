# 8T read path: hot minus cold at sf_cold

## What failed

The first cut of the 8T read path took 0.278 ns longer than the cold path at tt (`read_access` of the 8T build,
schematic, on fd06d85). Once the replica column had three stacks and the sense enable a wider driver, it was
0.427 ns at sf_cold against the specification's 0.3 ns (the same bench on the first of the netlists below).

## Cause

Timed from the clock fall in the short column bench (`bench/read_column_8t.sp`) at tt, RBL crossed the sense
threshold 64 ps after RWL, but SAE rose 180 ps after that, and D rose 190 ps after SAE. Two things made up most of
it. The replica's skewed inverter, a NAND with GO and a 10 um driver on 17 sense stages took 200 ps from the
replica's crossing to SAE. The cross-coupled NOR latch raised D through two PMOS in series onto the multiplexer
gate, the other NOR's gates and the wire, which took 108 ps at tt and 173 ps at sf_cold, where the PMOS are slow
and VDDH is 1.33 V. The held side also waited for a second inverter after the skewed one, so SAE could not come
earlier without a race on a discharging column.

## Fix

| Change | Reason |
|---|---|
| The latch halves are AND-OR-INVERT gates with an inverter each, so D and DB rise through one 2.52 um PMOS | The NOR latch's function (both low while SAE is low, the first to rise holds until SAE falls), one stage faster at its rising output |
| The held side of the latch takes RBL itself in place of a second inverter | SAE only has to wait for the skewed inverter on the discharging side |
| One SAE foot a column for both halves, minimum reset and precharge devices | Less load on SAE |
| The skewed inverter is 2.52/0.84 um | Its output rises faster into the latch and the replica's NAND |
| The replica has eight always-on stacks, on a replica wordline with a quarter of a row's driver (4 um) and wire and twelve read-port gates | It crosses the threshold ahead of a real column although its wordline rises up to about 38 ps behind a row's (ss_cold, sf_cold), at a fraction of a row's energy |

Hot minus cold at sf_cold went from 0.427 ns to 0.283 ns, and it is 0.202 ns at fs_hot (the 8T sign-off run on
820abae, schematic). The read margins at SAE stayed far above their 100 mV rows: RBL at least 577 mV under the
threshold on a discharging column and 637 mV over it on a held one.
