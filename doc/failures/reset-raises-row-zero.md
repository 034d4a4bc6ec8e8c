# Reset in a hot write opens hot row 0

## What failed

`reset_mid_write` pulls RST_N low about 1.1 ns into the wordline pulse of a hot write to word 2. At fs_hot, with the
drawn subarray as extracted, four bits of word 0 (0x3C3C read back as 0x3030) were lost, although word 0 is not
the word being written.

## Cause

Reset clears the address register to word 0 at the same time as it clears ACC_H. The address reaches the decoder a
few gates sooner than the wordline enable falls, so hot row 0 rises after the cut row. WEN_H has fallen by then,
but the bitlines keep the write's levels until the precharge returns at the next rising edge, so row 0 opens onto
bitlines at full swing. Its wordline stood above 0.3 V for 0.39 ns at ff_hot (peak 1.82 V) and 0.56 ns at fs_hot
(peak 1.97 V). At fs_hot that was long enough to write zeros into the cells of word 0 whose bitlines were low.

## Fix

The address register no longer clears at once on reset. It resets on the next rising edge while RST_N is low,
and the access flags still clear at once. A reset in an access therefore ends the wordline pulse through ACC_H and
ACC_C, with the address held, and the address moves to word 0 only at an edge, when the wordline enable is low.
`reset_mid_write` with the subarray extracted (`signoff sim`, one run each) then lost no bit of another word at
ff_hot or fs_hot, and VWL was back on VDDH (2 uV off at both). The word being written is left partly written, as
the datasheet states. The sequencer's testbench expects the new reset and passes on the RTL and the netlist.
