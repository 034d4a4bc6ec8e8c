# Hot sense timer fired too early at ss_cold

## What failed

After the hot timer was shortened, the hot split at SAE was only 54 mV at ss_cold. The other corners still had more than 1 V.

## Cause

The hot timer runs on VDDH, which is 1.33 V at both ss_cold and sf_cold. The decoder runs on VDD, which is 1.62 V at ss_cold and 1.98 V at sf_cold. From sf_cold to ss_cold the wordline is 1.58 times later but the hot timer only 1.17 times, so a timer set for the hard corners leaves no margin at ss_cold.

## Fix

The long timer stages were lengthened from 1.0 to 1.3 um, which sizes the hot timer for ss_cold. SAE now comes 0.17 ns after the hot wordline at ss_cold, and the split there is 780 mV. The other corners get more margin than they need.
