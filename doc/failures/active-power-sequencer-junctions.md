# Active power over its limit once the sequencer's cells carry their junctions

## What failed

The macro decks took the sequencer's kit cells from the kit's SPICE netlists, which give each device its W and L
and nothing else. Its 26 flip-flops, the clock gate and the gates ran with no junction capacitance and no in-cell
wiring, and the sequencer's own nets had no wire estimate. With each cell as Magic extracts it from the kit's
layout and a wire estimate on each net, `active_power` at tt gave 211.6 uW against the specification's 200 uW
(`signoff sim signoff/quesp.toml active_power --corner tt`, hot subarray extracted). The figure had been 172.5 uW,
and the wire estimates alone bring it to 176.7 uW.

## Cause

The difference sits on VDD, in the sequencer's clocked nodes. The sequencer alone, with the blocks that it drives
as loads and the `active_power` traffic at tt, draws 1631 fJ a cycle from VDD with the extracted cells against 929
fJ with the kit's netlists (the model bench's sequencer deck fed the `active_power` commands, run by hand with each
flop group on its own source). Split by group:

| Group | Energy a cycle at tt |
|---|---:|
| Data register (16 flops, clocked on writes only) | 633 fJ |
| Access flags (6 flops) | 537 fJ |
| Address register (4 flops) | 227 fJ |
| Clock gate and the gated clock | 135 fJ |
| Other gates | 99 fJ |

A flop that clocks with its data held costs 43 fJ a cycle (one extracted dfrtp_1 at tt, clocked through a kit
buffer), most of it in its two inner clock inverters and the transmission gates that they drive. A data input that changes while the gated clock is low costs a data register
flop 16 fJ, because its master latch is open then (2.6 fJ with the clock high). The data register is needed and
already clocks on writes only. The six flag flops clocked on every cycle.

## Attempts

| Attempt | Change | Active power at tt |
|---|---|---|
| | Kit cells extracted, wire estimates (5758c80) | 211.6 uW |
| 1 | Four one-hot flag flops (hot write, hot read, cold write, cold read), with ACC_H, ACC_C and WR as their ORs (2ffabce) | 206.6 uW |
| 2 | As 1, with one select device for both legs of each region in the output multiplexer and shared enable devices in the write driver's two tri-state inverters (d1fb822) | 201.5 uW |
| 3 | As 2, with the timing block's PHASE buffer a plain inverter and the write driver's local data and enable inverters at minimum PMOS (d30d08f) | 198.3 uW |
| | As 3, with the multiplexer's shared select device withdrawn (dc157b6) | 200.5 uW |
| 4 | As the row before, with the write timer tapered to three stages and the hold chain to two, each behind a small NAND (7c005c0) | 197.9 uW |

Each figure is one `signoff sim` run of `active_power` at tt on that commit's netlists, except 200.5 uW, which
is the sign-off run of `.ci/run` on dc157b6.

The multiplexer's shared select device was withdrawn after attempt 3. With one device for both legs, the leg
whose gate is low still reaches the shared tail, and in the 8T build's transistor read the low side's floating
node charged to 0.68 V through it; the model's agreement with the transistors went from 1% to 8.4%.

The write timer was first tried with two long stages a chain, on the timing block alone in a design bench
(`bench/timing_chain.sp`, loads as capacitors). It saved 79 fJ of an 894 fJ write at tt, but its long devices
kicked their output nodes to 0.79 V below ground and 0.56 V above VDD as their inputs switched, against 0.46 V
and 0.38 V in the chain of eight stages. The tapered chain of attempt 4 saved 90 fJ in the same bench and keeps
every node within 0.43 V below ground and 0.36 V above VDD at every corner, with the pulse end within 2.6% of
the chain of eight. In the macro at the same commit, `read_access` at ss_cold and fs_hot held every row.

## Fix

Attempt 4 is built, and the row holds at 197.9 uW. The project row of 180 uW is missed and stays on the pending
list. The 8T build shares the periphery and every attempt, and gives 206.6 uW at tt (8T sign-off run on 7c005c0,
schematic), 8.7 uW more than the 6T build, all in its hot region; its row of 200 uW is missed and on the pending
list. The rest of the sequencer's clocked load is the data register's: a flop-based register that loads at the
rising edge keeps its masters open while the gated clock idles low, and only a change of the interface's data
timing would close them.
