# Output multiplexer: slow Q fall behind a weak keeper

## What failed

With keepers of 0.42/1.0 um, Q rose about 0.11 ns after D but fell about 0.9 ns after DB at tt, twice the access budget's 0.45 ns for the whole multiplexer.

## Cause

In a cascode voltage switch only one side is pulled down. The other side (TRUE_N, which drives the output inverter) is raised by its keeper alone, and a 0.42/1.0 um keeper gave about 17 uA at fs_hot. The pull-down had ten times that, far more than the 3 to 1 that the design needs.

## Fix

The keepers are 0.64/0.30 um and the legs were widened to keep the ratio (hot 1.5 um lvt, cold 0.96 um). A DC check of the hot leg against one keeper with the node at VDD/2 gives 3.5 to 1 at fs_hot. The output inverter was made 0.84/0.84 um so its threshold sits low and a rising TRUE_N is seen sooner. Q now falls 0.25 to 0.42 ns after DB in the multiplexer bench, with ss_cold the slowest. In the sense column bench, D to Q is still 0.48 to 0.51 ns at ss_cold, which is over the budget's 0.45 ns.
