# Read SNM read as zero on well-matched cells

## What failed

The first 200-sample `snm_hot` runs at tt and ss_cold gave a handful of samples with an SNM under 5 mV, while their butterfly curves were normal and the other samples sat near 290 mV. The sigma came out at 60 mV (tt) and 107 mV (ss_cold) instead of about 7 mV.

## Cause

When the two halves of a sample are closely matched, the two curves run almost on top of each other through the high-gain middle and cross three times there instead of once. The measurement took the lobes as the two sign runs next to a negative-to-positive crossing, so it paired a real lobe with one of the tiny runs between the extra crossings.

## Fix

The measurement now pairs any negative run with any positive run above it on the diagonal and keeps the pair with the larger smaller lobe. A test with a rippled middle stretch that crosses several times covers it. The recomputed figures for the same runs have a sigma of about 7 mV at every corner.
