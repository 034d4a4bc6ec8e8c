# Wordlines above their rail

## What failed

The project row wordline_peak holds every wordline within 30 mV of its rail in `read_access`, from each access's
clock fall to the next one's. The rail is VDDH on a hot read, VDDW on a hot write and VDDC on a cold access. On
2ca69c8 at fs_hot (hot subarray extracted) the hot read wordline peaked 108 mV above VDDH at the end of every hot
read, 1.89 ns after the clock fell and for about 0.1 ns. The hot write wordline peaked 66 mV above VDDW and the
cold ones 45 mV above VDDC, both at the end of their pulse. At that moment the read cell's low bitline is at 0 V.

## Cause

The waveforms of that run show what moves. The wordline starts to rise as soon as ROW_B leaves 0 V and peaks when
ROW_B reaches about 1.06 V, while VWL rises only 24 mV. So the kick is ROW_B's own edge coupling through the gate
of the 16 um pull-up, mostly its channel charge as it turns off, and it is not VWL moving or ROW_B's swing above
the wordline rail. The pull-up conducts less and less as ROW_B rises, and on a hot read its n-well sits on VDDW,
0.65 V above its source at fs_hot, so it is off by the time ROW_B reaches the 1.0 um pull-down's threshold. The
charge has no way out, and the pull-down then takes the wordline down 0.1 ns later. The cold driver does the same
with its 3 um pull-up.

A one-row testbench (the row decoder's row, the driver, sixteen hot cells, 26 fF of wire and the rail switch, all
schematic) gave the same 109 mV at fs_hot and ruled out the easy cures:

| Change | Hot read peak, fs_hot | Wordline at 50%, after the pulse end |
|---|---|---|
| None | 109 mV | 0.57 ns |
| Pull-down 4 um | 98 mV | faster |
| Pull-down 2 um nfet_01v8_lvt | 90 mV | faster |
| ROW_B pull-up 0.42/0.6 um | 39 mV | 1.35 ns |
| ROW_B pull-up 0.42/1.0 um | 27 mV | 1.87 ns |
| The same at sf_cold | 40 mV | 1.81 ns |
| The same at ss_cold | 28 mV | over 3.9 ns |

A wider pull-down does not help because the charge arrives before its gate is above threshold. Slowing ROW_B
helps because the pull-up then hands the charge back to VWL while it still conducts, but the hot wordline would
stay up for several nanoseconds at ss_cold and still peaks 40 mV high at sf_cold.

## Fix

The cold rows have their own row-decoder row, whose ROW_B pull-up is 0.42/0.4 um. In the one-row testbench the
cold wordline falls 0.15 to 0.4 ns later, and the select edge is as before. At fs_hot the cold peak at the end of a
pulse went from 45 mV on 2ca69c8 to 18 mV on 0cb9640, and access times, hot minus cold and every other row that
`read_access` feeds held at the five corners. The peaks above the rail in `read_access` on 0cb9640 (hot subarray
extracted) are:

| Corner | Hot read | Hot write | Cold, end of a pulse | Cold, start of a write |
|---|---|---|---|---|
| tt | 91 mV | 57 mV | 16 mV | 41 mV |
| ss_cold | 84 mV | 67 mV | 19 mV | 31 mV |
| ff_hot | 81 mV | 54 mV | 17 mV | 50 mV |
| sf_cold | 86 mV | 54 mV | 16 mV | 62 mV |
| fs_hot | 111 mV | 66 mV | 18 mV | 26 mV |

The hot figures at fs_hot differ from those of 2ca69c8 by at most 3 mV, although the hot path did not change.

The hot driver's pull-down now has its own gate signal, ROW_OFF, from a second small inverter (1.26/0.42 um) on
the row decoder's NOR output in each hot row. That inverter drives only the 1 um pull-down, so on the deselect it
rises 100 to 200 ps ahead of ROW_B, and the pull-down already holds the wordline when the pull-up's gate charge
comes off. On the select it falls up to 28 ps after ROW_B (ss_cold), so the two devices fight briefly. The
drawn driver splits its gate to match (hot subarray layout, Drivers and rail switch).

In a one-row testbench (the decoder row, the driver, sixteen hot cells, the extracted wire and VWL loads and the
rail switch, all schematic) on d67045a the hot read kick is 10 to 14 mV at the five corners, against 84 to 108 mV
with the shared gate, and the wordline falls 0.11 to 0.23 ns sooner. Both rows of that testbench carry the new
inverter, so it leaves out the load that the inverter adds to the NOR output. In the model bench's slice at tt
(schematic) ROW_B falls 18 ps later after WLEN than on 8ca00aa, the wordline stage is 1 ps longer, and the
model's hot and cold sense margins drop from 57 and 51 ps to 39 and 33 ps (the model takes the slower decoder
of the two regions for both).

The peaks above the rail in `read_access` on d67045a (hot subarray extracted) are:

| Corner | Hot read | Hot write | Cold, start of a write | Hot access |
|---|---|---|---|---|
| tt | 9.0 mV | 8.2 mV | 41.3 mV | 1.296 ns |
| ss_cold | 10.7 mV | 9.6 mV | 30.9 mV | 1.954 ns |
| ff_hot | 6.1 mV | 4.5 mV | 49.7 mV | 0.951 ns |
| sf_cold | 9.4 mV | 9.7 mV | 62.4 mV | 1.304 ns |
| fs_hot | 10.0 mV | 5.2 mV | 26.4 mV | 1.255 ns |

The ROW_OFF edges and the cells' storage nodes come from the same deck with more nodes saved, which gives the
same figures. What is left of the kick at the end of a hot read is at most 11 mV above VDDH for about 30 ps, as
ROW_OFF's fast edge couples through the pull-down's gate overlap before it conducts, and VWL lifts 5 mV with it.
The wordline then falls at once, and the hot write wordline stays within 10 mV of VDDW. As
a write ends, the early pull-down drags the wordline down by up to 52 mV (ss_cold) for about 0.2 ns before ROW_B
turns the pull-up off, after the cell has long flipped. On a read the high storage node of the read cell dips by
at most 27 mV as the wordline falls and then recovers, and the low bitline sits at -20 mV at that moment. Hot
access and hot minus cold moved by at most 2 ps and 5 ps against the figures in the datasheet (hot access less
cold access). The hot rows now meet wordline_peak at every corner.

The cold kick as a write starts had a second cause. Both bitlines of each column dipped as the row opened, and the
keeper lifted the high ones back (case 16 of the design review), coupling through sixteen access devices into a
wordline that the 3 um pull-up, slow at sf_cold, holds only weakly. It rose 26 to 62 mV above VDDC (sf_cold
worst) on d67045a. The write enables now rise ahead of the wordline (the note on active power with only the read
path cut), so the driven bitline is already low when the row opens and the far one no longer dips. With that change
the cold peak is 21 to 29 mV (sf_cold worst), the hot read peak 7 to 10 mV and the hot write one 5 to 8 mV, so
wordline_peak is met at every corner (`.ci/run` on 8292676, hot subarray extracted).

## What it cost

The pull-down's late release on the select edge is not free. In `hot_split` at ss_cold with VDDH at 1.47 V, the
hot wordline now crosses half its rail 1.290 ns after the clock falls against 1.264 ns without ROW_OFF, and it
stands at 1.21 V instead of 1.30 V when SAE fires 1.345 ns after the fall. The least hot split at SAE fell from
577 mV (`signoff run` on 2fda4b9, its `hot_split` deck typed out again) to 307 mV (`.ci/run` on 8292676), both
with the hot subarray extracted.
The sense timer fires only about 80 ps after the wordline's half point there, so every picosecond of wordline
delay shows in the split. The split rows still hold: the least hot split at SAE is 333 mV at ss_cold against five offset sigmas of
172 mV there, in the same CI run. A faster ROW_OFF fall (a wider pull-down in its
inverter) should win most of it back, and is not built.
