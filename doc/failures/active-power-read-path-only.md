# Active power above 180 uW with only the read path cut

## What failed

The project row active_power_180 holds active power at tt to 180 uW, against 197.3 uW in the CI run on 1a5f851.
The first two attempts cut only the read path. They brought the hot read to 1022 fJ from the hot array pins but
left active power at 182.2 and 180.6 uW (`signoff sim signoff/quesp.toml active_power --corner tt`, hot subarray
extracted, commits 098e9c2 and 3c5aea5).

## Cause

The reads had been cut to about what they could give, so we split the `active_power` run into its cycles. Each
cycle runs from one rising edge to the next, so it also pays for the precharge that restores the bitlines of the
cycle before it. On 3c5aea5 the cold write's cycle drew 2138 fJ from VDDC, while the hot read that follows it needs
only 601 fJ of VDDC to restore the sixteen bitlines that the write pulled to ground. The write itself therefore
drew about 1.5 pJ from the cold array in its own low phase.

The write drivers started with the wordline (design review case 16). The written cell opened before the driven
bitline fell, read its far bitline down until it flipped, and the precharge keeper then pulled that bitline back
to the rail. That read was paid on sixteen columns on every write, in both regions.

## Attempts

| Attempt | Commit | Change | Active power | Hot read, hot array pins |
|---|---|---|---|---|
| 1 | 098e9c2 | Sense amplifiers at half width, hot SAE driver 10 to 7 um, write and hold timers run on writes only | 182.2 uW | 1022.0 fJ |
| 2 | 3c5aea5 | As 1, with the cold SAE driver 4 to 3 um, hot amplifier inputs 0.6 um, cold amplifier outputs 1.0 um and the multiplexer's matching load as gate capacitors | 180.6 uW | not run |
| 3 | 14c25c5 | As 2, with the write enables raised by PHASE_D, ahead of the wordline | 171.3 uW | 980.4 fJ |

Energy per cycle from the array supplies in `active_power` at tt, before and after attempt 3:

| Cycle | VDDC, attempt 2 | VDDC, attempt 3 | VDDH, attempt 2 | VDDH, attempt 3 |
|---|---:|---:|---:|---:|
| Hot write | 1 fJ | 1 fJ | 1047 fJ | 759 fJ |
| Cold read | 846 fJ | 845 fJ | 110 fJ | 110 fJ |
| Cold write | 2138 fJ | 1616 fJ | 0 fJ | 0 fJ |
| Hot read | 601 fJ | 605 fJ | 544 fJ | 543 fJ |

## Fix

Attempt 3 is built. A NAND3 of PHASE_D, WR and DONE_B now starts the write enables two gates earlier than the
wordline enable did, and the hold chain still ends them three delay stages after WLEN falls. The cold write saves
522 fJ of VDDC and the hot write 288 fJ of VDDH, against about 50 fJ more from VDD. In `read_access` at tt on
947f1d2 (the same netlists as 14c25c5) PRE_B is up 0.51 ns (cold) and 0.58 ns (hot) after the clock fall, and the
driven bitline crosses half its rail at 0.84 and 0.82 ns, 8 ps and 35 to 40 ps ahead of the wordline. The far
bitline still dips, to 1.43 V cold and 0.67 V hot at tt and to 1.46 V and 0.49 V at sf_cold, where it used to
reach 0.3 V and 0 V, because the driver starts only a few gates ahead of the wordline. Starting the write
enables from PHASE would give it about two more gates and still leave the precharge off first. The hot read energy figure
in the table is from `read_energy` at tt on 947f1d2.
