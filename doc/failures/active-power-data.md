# Active power over 200 uW when the data changes on every access

## What was found

The specification's active power row names its traffic, reads and writes alternating across both regions, but
not its data. `active_power` writes each word with its complement, so D and Q change on every other access of
their kind, and draws 197.8 uW at tt. The same order with the hot word always written 0x5555 and the cold word
0xAAAA, so that D and the written word change on every write and Q on every read, drew 212.0 uW. Both figures come
from `signoff sim signoff/quesp.toml active_power --corner tt` on e671c4f, hot subarray and sequencer cells
extracted, outside CI; the second ran with that sequence in a scratch copy of `measure/patterns.py`.

## Cause

Energy of each access from the four supplies, cycles 5 to 8 of each run (fJ):

| Access | Bench's sequence | Changing data | Difference, and where |
|---|---|---|---|
| Hot read | 2825 | 3772 | Q's sixteen outputs switch: VDD 1657 against 2584 |
| Hot write | 4197 | 4691 | the data register switches: VDD 3028 against 3772; the cells no longer flip: VDDH 747 against 497 |
| Cold read | 3624 | 3619 | Q switches in both |
| Cold write | 5298 | 4994 | the data register switches in both; the cells no longer flip: VDDC 1584 against 1283 |

The Q outputs and the data register cost more than the cells' flips save.

## Fix

No circuit was changed: the bench's sequence is one traffic of the kind that the specification's row names, and
it meets the row's 200 uW. The datasheet's results section gives that traffic and the figure for changing data,
and the README's results table points to it. The project's 180 uW row stays on the pending list.
