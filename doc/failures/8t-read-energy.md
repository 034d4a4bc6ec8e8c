# 8T read energy above the specification's ratio

## What failed

A hot read of the 8T build drew 1314.7 fJ from the hot array pins at tt, against 1912 fJ for a cold read, a ratio
of 0.688 where the specification allows 0.6 (`read_energy` of the 8T build, schematic, with the replica's three
stacks). The project row of 1000 fJ is missed too. The plan's budget was 650 to 750 fJ.

## Cause

Part of it was the bench. The copy of the skewed inverter that gives the sense threshold (input on output) sat on
VDDH and drew about 2 uA all the time, 59 fJ a cycle. It now has its own source. The rest is the circuit. The
energy breakdown of the 8T build (`make energy-breakdown-8t`, split 8T top, tt, on 2d1914e) gives a hot read 1238.2
fJ from the hot array pins:

| Block group | Hot read (fJ) |
|---|---|
| Read sense stages, with RBL's precharge | 778.0 |
| Hot region control, with the replica and the SAE line | 332.5 |
| Hot subarray on VDDH, cells and read wordline | 126.9 |
| Write wordline and write bitline precharge | 0.8 |

From the devices, each sense stage spends about 16 fJ on D or DB (the 1.5 um multiplexer gate, 2 fF of wire and
its own inverter), about 12 fJ on the set node that falls, and on a discharging column about 25 fJ on RBL (four
read ports, the skewed inverter's gate and the wire) and 12 fJ on the skewed inverter's output. The SAE line with
its 20 um driver is about half of the region control. Every part that would save energy also slows the read path
at sf_cold, where hot minus cold has 17 ps in hand.

## Attempts

| Attempt | Hot read, hot array pins | Ratio | Hot minus cold, sf_cold | Run |
|---|---|---|---|---|
| Replica with three stacks, NOR latch with 2.52 um PMOS | 1314.7 fJ | 0.688 | 0.427 ns | `read_energy` and `read_access`, schematic |
| Replica wordline on a quarter of a row's driver and wire, minimum RBL precharge, one SAE foot a column, set-reset latch | 1297.7 fJ | 0.679 | 0.283 ns | the 8T sign-off run on 820abae |
| The same, with the threshold copy on its own source (adopted) | 1238.2 fJ | 0.648 | 0.283 ns | `read_energy` at tt on 2d1914e |
| Skewed inverter's NMOS 0.42 um, the held side's RBL device 0.42 um, D and DB inverters 2.0 um, SAE driver 14 um | 1162.6 fJ | 0.608 | about 0.31 ns | `read_energy` at tt, and `read_column_8t` at sf_cold (Q 13 to 25 ps later) |

The last attempt still misses 0.6 and breaks hot minus cold, so it was not kept. The ratio stays on the pending
list at 0.648. Meeting both rows needs a read path that spends less on its full-swing nodes: a sense stage with
a smaller output device behind a lighter multiplexer input, or D lines driven at a lower swing, and the timing
work that goes with it.
