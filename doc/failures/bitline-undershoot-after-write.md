# Bitline below VSS after a write

## What failed

Reading the `read_access` waveforms at the crossing ff, 0 C, 1.62 V after the keeper was added showed the driven
hot bitline going below VSS at the end of each write and staying there until the next precharge. A bitline below
VSS gives the access devices of the unselected cells on it a positive gate-source voltage, and the hot cells'
access devices are low-threshold. A project row, bitline_undershoot, now holds the deepest level of any saved
bitline below VSS in an access to 100 mV.

## Cause

Two edges coupled into the bitline once the write driver had let go of it. The write enable fell with WLEN, so the
write driver released the bitline 0.5 to 1.0 ns before the wordline was down, and the falling wordline then coupled
into a floating bitline. The write driver's 1.5 um pull-down also had its gate pulled down by a minimum clamp in
a few tens of picoseconds, so part of its channel charge went into the bitline. Part of the first figures (269 to
436 mV) was not the circuit but trapezoidal ringing in the macro runs (see the note on that).

## Fix

The timing block now holds the write enables three delay stages (about 1.3 ns at ff, 0 C) past WLEN through a NAND of
WLEN_B and its delayed copy, so they still rise with WLEN but fall only after the wordline is down. The write
driver's clamps are 0.42/2.0 um, so the pull-down's gate falls over about 0.4 ns and its channel charge drains to
VSS while it still conducts. With both, and Gear integration, the deepest level below VSS is 59 to 80 mV at the five
corners (CI run on a clean clone of 07a4939, subarray extracted) and 71 mV at the crossing with a 10 ps
step limit.
