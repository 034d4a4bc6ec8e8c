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

Not made yet. Either the side that must stay high needs a pull-up during writes (the precharge device kept on for
that side, or a PMOS in the write driver), or the write must not start before the driven side has fallen.
