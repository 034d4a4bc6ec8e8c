# 8T read energy above the specification's ratio

## What failed

A hot read of the 8T build draws about 1300 fJ from the hot array pins at tt, against 1912 fJ for a cold read, a
ratio of 0.68 where the specification allows 0.6 (`read_energy` of the 8T build, schematic). The project row of
1000 fJ is missed too. The plan's budget was 650 to 750 fJ.

## Cause

Not yet separated. The energy breakdown bench splits the supplies of the 6T top only. The estimate from the
blocks puts most of it in the sixteen sense stages (the rising D or DB with its multiplexer gate and wire, the
set nodes, and the skewed inverter of each discharging column, which also conducts while a weak precharge
restores RBL), then the read wordline (about 80 fF with the 16 um driver's drain), the SAE line and the replica.

## Attempts

| Attempt | Hot read, hot array pins | Ratio | Run |
|---|---|---|---|
| Replica with three stacks, NOR latch with 2.52 um PMOS | 1314.7 fJ | 0.688 | `read_energy` at tt, schematic |
| Quarter-scale replica wordline, minimum RBL precharge, one SAE foot a column, no second inverter | 1297.7 fJ | 0.679 | `read_energy` at tt, schematic |

The next step is a split top for the 8T build, so that the energy breakdown gives each block group's share, and
then a cut at the largest part that leaves hot minus cold at sf_cold (0.017 ns in hand) where it is.
