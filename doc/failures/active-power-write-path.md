# Active power over its limit after the write-path changes

## What failed

In the CI run on a clean clone of 07a4939 (hot subarray extracted, Gear integration at trtol 1), `active_power`
gave 217.0 uW at tt against the 200 uW limit. The last run before the changes of design review cases 16 and 17
(trapezoidal integration) gave 191.1 uW.

## What the run shows

Splitting each 20 ns cycle of the `active_power` run into its high and low phase, by supply, against that earlier
run: reads cost about the same, but each write's low phase draws about 0.6 pJ more from VDD (1.73 to 2.32 pJ), and a
cold write's low phase about 0.9 pJ more from VDDC (0.54 to 1.48 pJ), of which about 0.2 pJ comes back at the next
precharge. In the same 80 ns of `read_access`, trapezoidal integration read VDD 3% high and VDDH 0.5% low against a
10 ps-step reference, so the integration does not explain the rise.

## Cause

Not separated yet. Three changes sit in that path: the write enables held about 1.3 ns past WLEN through three
long delay stages, the write driver's 0.42/2.0 um clamps that let its pull-down's gate fall slowly, and the
precharge block's keeper, which holds the high bitline at the rail while the written cell fights it.

## Fix

Not made. The row quesp:spec:active_power stands in `signoff/pending` with its figure. The next step is one
`active_power` run at tt with each change taken out in turn.
