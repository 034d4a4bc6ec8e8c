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

The cold rows now have their own row-decoder row, whose ROW_B pull-up is 0.42/0.4 um. In the one-row testbench the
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

Two kicks remain, so wordline_peak stays on the pending list:

- The hot read and hot write kicks are not cured. In the same one-row testbench a driver whose pull-down has its
  own gate signal, from a second small inverter on the row decoder's NOR output, brings the hot read kick down to
  12 mV at fs_hot. That inverter drives only the 1 um pull-down, so it rises well ahead of ROW_B and the pull-down
  is on before the pull-up lets go. The wordline rises 14 ps later and falls 0.09 ns sooner. A hot read costs
  about 8 fJ more on the hot rails and 13 fJ more on VDD, and a hot write about 70 fJ more on the hot rails. It
  needs four more ports on the hot subarray and a split driver gate in the drawing, and is not built.
- As a cold write starts, a cold wordline rises 26 to 62 mV above VDDC (sf_cold worst), 0.3 ns after it reaches
  the rail. This kick was already there on 2ca69c8 (26 mV at fs_hot) and the row-decoder change leaves it alone.
  Both bitlines of each column dip as the row opens, and the keeper lifts the high ones back (case 16 of the
  design review), coupling through sixteen access devices into a wordline that the 3 um pull-up, slow at
  sf_cold, holds only weakly. Starting the write drivers ahead of the wordline would remove the dip at its
  cause. A wider pull-up would hold the wordline harder but load ROW_B more.
