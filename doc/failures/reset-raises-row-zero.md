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

Not made yet. The wordline enable must fall before a reset address can reach the rows, for example by gating WLEN
with RST_N directly in the timing block. The project rows reset_disturbed_bits and reset_wordline_rail hold ff_hot,
where nothing was lost.
