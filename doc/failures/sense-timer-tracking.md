# Sense timers: hot path slower than cold at sf_cold

## What failed

The first cut used the same timer in both regions (four long-channel pull-down stages), with the hot copy on lvt NMOS. In the sense column bench both bitlines had discharged completely by SAE, and GO to D in the hot region was 0.30 ns longer than in the cold one at tt and 0.80 ns longer at sf_cold.

## Cause

At sf_cold the hot timer runs from 1.33 V with slow PMOS, while the cold one runs from 1.98 V with fast NMOS. The hot sense enable driver, the hot amplifier and the hot wordline all slow down at that corner while the cold path speeds up. The bitlines, in contrast, split by 300 mV within 0.11 ns of the wordline at every corner, so most of the timer was idle margin.

## Fix

The hot timer has two long stages instead of four, and its sense enable driver PMOS is 6 um instead of 4 um. The cold timer keeps four stages with 1.35 um NMOS so that its path is level with the hot one at sf_cold. Hot minus cold from GO to D is now at most 0.11 ns (sf_cold). At the other corners the hot path is faster, down to 0.35 ns at ss_cold, so the cold region carries about 0.2 ns more than it needs at those corners.

## Later

The fix above met hot_minus_cold by holding the cold timer long. With the cold low bitline at 0 V 0.6 ns before SAE,
the cold region set the macro's access at ss_cold (2.95 ns). Both timers now have one long stage each, and the hot
path was made fast at its causes instead: a 16 um hot wordline driver behind a 20 um read switch, a 10 um hot SAE
driver, and a hot amplifier with shorter input and latch devices. The note on the drawn wordline has the figures.
