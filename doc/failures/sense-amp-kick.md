# Sense amplifiers kick the high bitline

## What failed

When SAE rises, the bitline that should stay high drops by half a volt and stays there until the wordline falls.
In `sense_column` (schematic, `signoff sim` at every corner, commit f40d4ba) the worst drop is 618 mV hot and
570 mV cold, both at ff_hot, against the 100 mV of the kick rows. The read cell's high node dips by at most 8 mV,
so the cell is not disturbed, but the precharge has to restore the drop on sixteen bitlines every read.

| Corner | Hot kick (mV) | Cold kick (mV) | Hot cell dip (mV) | Cold cell dip (mV) |
|---|---|---|---|---|
| tt | 579 | 477 | 5.9 | 1.3 |
| ss_cold | 511 | 387 | 3.8 | 2.4 |
| ff_hot | 618 | 570 | 8.2 | 4.0 |
| sf_cold | 536 | 566 | 1.3 | 3.7 |
| fs_hot | 518 | 529 | 7.2 | 1.6 |

## Cause

While SAE is low, the tail of the StrongARM latch floats up to about a threshold below the bitlines, so the
2.0/0.40 um input devices sit at their threshold and load each bitline with only about 1.9 fF. When SAE fires, the
tail and then the winning X node fall to ground and a full channel forms under each input gate. Its charge, about
Cox W L (V(BL) - Vt), or 5 to 6 fC, is drawn through the gate from a hot bitline of about 6 fF. The drop ends only
where the read cell starts to feed the bitline, at the wordline less the access threshold. Halving the input area
only brought the hot kick from 540 mV to 400 mV, and a long narrow input of the same area changed nothing.

## What we tried

These are from a one-column hot deck at sf_cold with the region control and the other fifteen amplifiers on SAE
(schematic, not kept in the project). The input capacitance is the small-signal capacitance into one bitline
at its precharge level with SAE low.

| Amplifier | Hot kick | SAE to D | Input capacitance |
|---|---|---|---|
| StrongARM, 2.0/0.40 um inputs (the current design) | 540 mV | 0.27 ns | 1.9 fF |
| StrongARM, 1.6/0.30 um inputs | 446 mV | 0.24 ns | 1.4 fF |
| StrongARM, 3.0/0.18 um inputs | 483 mV | 0.23 ns | 2.2 fF |
| Cross-coupled latch, bitlines onto its nodes through PMOS isolation cut by SAE | none | 0.25 ns | 4.7 fF |
| StrongARM, input gates fed through PMOS isolation cut by SAE | none | 0.77 ns | 3.2 fF |
| As above, isolation cut one inverter pair after SAE | 140 to 200 mV | 0.23 to 0.27 ns | 3.2 fF |

The latch with isolated nodes failed in two ways at sf_cold. With a slow PMOS on 1.33 V, the isolation devices
stop conducting about 1.1 V above ground, so the latch nodes lag a fast hot bitline, and after a read they could not
lift the latch's low node back before the next read, which then read the wrong value. Isolating the StrongARM's
input gates removes the kick, but the floating gates must then supply their own channel charge, so they fall to
about a threshold above the tail and the amplifier slows by a factor of three. Cutting the isolation later trades
the kick back for speed. Every isolation device also adds about 1.1 fF to the bitline (its channel while on and
two junctions) before anything behind it is counted.

## Status

The kick stays, smaller. The hot amplifier's inputs are now 1.5/0.25 um and its latch NMOS 1/0.20 um, which
resolves faster on 1.33 V and cuts the hot kick at sf_cold from 563 mV to 404 mV in `sense_column`, at a hot offset
sigma of 19.3 mV at ff_hot (200 samples, against 13.8 mV before). The kick disturbs no cell (the read_cell_dip rows)
and the offset bench reads on floating bitlines that take it, so the kick rows are printed against 100 mV as
stretch rows and gate nothing. Isolation would remove it at about 1.3 fF more on each bitline and, at the speed
that the path needs, would still leave 140 to 200 mV.

Since design review case 20 both amplifiers are about half as wide, to save energy. The kick in `sense_column` on
947f1d2 is at most 194 mV hot and 269 mV cold (ff_hot and sf_cold).
