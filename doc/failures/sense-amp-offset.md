# Sense amplifier offset too large for a 100 mV split

## What failed

With 1.0/0.30 um input devices and 0.84/0.15 um latch NMOS, the offset sigma over 20 mismatch samples at tt was 24 mV (hot) and 28 mV (cold). Five sigma, 120 to 140 mV, was more than the planned 100 mV split.

## Cause

In a StrongARM latch the input pair sets most of the offset, and the latch NMOS add the next largest part, since they conduct before the outputs separate. Both were close to minimum area. Making the latch PMOS longer made no difference.

## Fix

The inputs are 2.0/0.40 um and the latch NMOS 1.0/0.30 um, with the tail widened to 2.0 um. Over 40 samples at every corner the sigma is now 14 to 15 mV (hot) and 18 to 22 mV (cold), with ff_hot the worst. The timers also keep the split well above five sigma (at least 780 mV hot and 1.6 V cold in the sense column bench).

Since design review case 20 the amplifiers are about half as wide again, to save energy, and the sigma over 200
samples is at most 39.5 mV hot and 44.0 mV cold (ff_hot, `sa_offset` on 3c5aea5 and 947f1d2, which carry the same
amplifiers). The splits at SAE are now far larger than when this note was written, so five sigmas still fit.
