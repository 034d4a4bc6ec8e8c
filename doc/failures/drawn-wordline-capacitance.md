# Hot wordline slower once drawn

## What failed

With the sense timers cut to one long stage and the hot subarray's extraction in the macro, `read_access` at tt gave
a least hot split of 69 mV at SAE, against the 100 mV of split_hot. At sf_cold, with the hot timer lengthened to
cover it, the hot wordline read level came out 32 mV under VDDH against the 30 mV of hot_wordline_read, because
the wordline was still rising when the read pulse ended.

## Cause

The schematic carried 4.2 fF of wire estimate on each hot wordline. The drawn wordline runs 86 um over sixteen
5.35 um cells as poly strapped in met1, and extracts at 26 fF of wiring. With the access gates it is about 45 fF,
twice the schematic's, so the 8 um driver's 10 to 90% rise went from 0.12 ns to 0.26 ns at tt.

## Fix

The hot driver PMOS is 16 um and the read switch 20 um, and the row inverters that drive ROW_B have 2 um
pull-downs. The hot timer's long pull-down is 1.3 um. On the extracted subarray the least hot split is 371 mV at tt,
the read level is within 4.1 mV of VDDH at sf_cold, and hot minus cold is 0.24 ns at sf_cold.
