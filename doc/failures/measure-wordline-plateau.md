# Hot wordline plateau read 59 mV above VDDH

## What failed

The first `read_access` run at tt put the hot wordline 59 mV above vhot on reads and 27 mV above vdd on writes, so the hot_wordline_read row failed although VWL itself never rose more than 13 mV above VDDH.

## Cause

The figure was the peak of the selected wordline in the low phase. When ROW_B rises at the end of the pulse, the gate-drain capacitance of the 4 um driver PMOS and 1 um NMOS kicks the wordline up by about 50 mV for a few tens of picoseconds before the NMOS pulls it down. The peak caught that kick, not the level that the cells see.

## Fix

The plateau is now the median of the wordline over the middle half of the span where it stands above half its peak. The same tt run then gives 0.9 mV on reads and -0.4 mV on writes. A test with a kick at the end of the pulse covers it.
