# Macro runs: trapezoidal integration rang with long steps

## What failed

The new project row bitline_undershoot, the deepest level of a bitline below VSS in an access, read 269 to 436 mV in
`read_access` with the hot subarray extracted (tt and the crossing ff, 0 C, 1.62 V). In one run a hot bitline sat
at -0.37 V for 4 ns after a write, which would open the access devices of the other cells on it.

## What the waveforms show

The macro decks print every 0.5 ns, and ngspice then takes steps of up to 0.5 ns wherever nothing switches. In those
stretches every saved node alternated in sign from one step to the next: WLEN, at rest at 0 V, read +39, -31, +28,
-22 mV on successive steps (69.5 mV peak to peak). That is the ringing of trapezoidal integration. The -0.37 V came
from a single 0.19 ns step across the write driver's release, and then decayed slowly.

The same 70 ns of the deck rerun with a 10 ps step limit showed a smooth release and a bitline at -71 mV, and 0.7 mV
of ripple on WLEN. With Gear integration and the usual steps it showed -67 mV and 0.4 mV of ripple, in 250 s against
185 s for the trapezoidal run.

## How far off the figures were

The first 80 ns of `read_access` at tt (two hot writes and the first hot read, subarray extracted) were run four ways
and compared with a run limited to 10 ps steps:

| Integration | Hot wordline at 50% | Split at SAE | Q, last bit | Deepest bitline below VSS | Run time |
|---|---|---|---|---|---|
| 10 ps step limit, reference | 0.707 ns | 687 mV | 1.226 ns | 68 mV | 593 s |
| Trapezoidal, trtol 7 (the old decks) | +77 ps | 307 mV | +57 ps | 113 mV | 114 s |
| Gear, trtol 7 | +28 ps | 710 mV | +38 ps | 43 mV | 176 s |
| Gear, trtol 3 | +12 ps | 675 mV | +18 ps | 50 mV | 169 s |
| Gear, trtol 1 | +6 ps | 688 mV | +8 ps | 65 mV | 224 s |

Times are from the clock's fall. The split at SAE is so sensitive because the sense timer fires about 90 ps after the
wordline's 50% point, while the bitline falls about 10 V/ns.

## Fix

The macro decks use `.option klu method=gear trtol=1` (`scripts/gen_benches.py`), except the march, which only
counts wrong bits and runs at trtol 3: it is the longest run in CI, and 18 ps is far inside its margins at tt. Every figure in the datasheet and
the README comes from runs made after this change, and figures of earlier runs quoted in older notes carry the old
integration's error. The block and cell benches keep trapezoidal integration: their print steps are 5 to 10 ps, so
their steps never grow long enough to ring.
