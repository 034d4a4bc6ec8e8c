# Cold write lost at ff, 0 C, with a 1.62 V supply

## What failed

In `read_access` at the crossing ff, 0 C, 1.62 V and VDDH 1.47 V (`make crossings`, schematic), cold word 5 read
back 0xAAAA after a write of 0x5555. 0xAAAA is the word that the deck stores there at time zero, so the write never
flipped the cells. The measurement stopped at that read, because Q did not change.

## What the waveforms show

The write driver pulls one bitline of each column down, and the precharge is off while the wordline is high. In
the failing write, column 0's driven bitline (CBLB0) fell to 0.05 V, but the bitline that should stay high (CBL0)
fell too, from 1.67 V to 0.33 V within 0.3 ns of the wordline rising, before it crept back to 0.88 V. Nothing holds
that bitline up, so the cell being written discharges it through its own access device. With both bitlines low, the
cell's weak pull-up has to lift Q against an access device on a low bitline, and the cell stays as it was. The
next cold write (word 6, the opposite data) showed the same dip on the other side and did flip, so the margin is
thin rather than gone.

The old decks hid this. They gave the cells no starting state, so a cell often held the written value already.

## Fix

The precharge block now has a cross-coupled PMOS keeper on each column: each bitline has a minimum PMOS to its
region's rail, gated by the other bitline. Once the write driver has pulled one side low, the keeper holds the other
side at the rail against the written cell's read current. In a read the keepers stay off until a bitline is a PMOS
threshold below the rail, which is far past the split that the amplifiers need.

`read_access` at ff, 0 C, 1.62 V and VDDH 1.47 V (`signoff sim --corner ff_hot --at temp=0 --at vdd=1.62`, subarray
extracted) then wrote and read every word with no error. Both bitlines still dip to about 0.5 V for some 0.2 ns as the
wordline rises, and the keeper lifts the high side back to 1.59 V within 0.5 ns, so the cell flips. At tt the keeper
cost 30 mV of hot split at SAE (371 to 341 mV) and 17 mV of cold split, and changed neither access time by more than
13 ps.
