# Macro decks: no operating point at ff with a low supply

## What failed

A hot write and read run at ff, 0 C, with the 1.8 V supplies at 1.62 V and VDDH at 1.47 V spent about 13 minutes in
gmin stepping before its transient started, and 37 minutes for 287 ns in all. We cut the `read_access` deck of that
time to a 4 ns stop and ran it at the same crossing (`--corner ff_hot --at temp=0 --at vdd=1.62`, schematic). The
direct Newton iteration failed at once, ngspice began dynamic gmin stepping, and it had found no operating point
after 11 minutes, when the machine ran short of memory and the run was ended.

## Cause

Nothing in the decks said which state the 256 cells and the 16 output latches were in. With RST_N low and CLK low
the logic is defined, but every cell is a bistable pair that the operating point must pick a side of. At tt the
Newton iteration still converged, but it left every cold cell at its metastable point (0.72 V on both nodes in the
log of a tt `read_access` run of the old deck). A cell left there resolves in the first nanoseconds of the transient
by numerical noise. At ff with the low supply the iteration did not converge, and the stepping that ngspice falls
back on is slow on 4,000 transistors and may end on a transient operating point with the same half-way cells.

## Fix

`scripts/gen_benches.py` now gives every clocked macro deck a starting state. Every cell holds the complement of
the first word that the sequence writes to its row, so every write must flip its cells:

- `.ic` on both nodes of every cold cell, and on both keeper nodes of each output multiplexer (only one of them was
  set before).
- `.nodeset` on both nodes of every hot cell, under both of its names. The drawn subarray's extraction calls a node
  `xc0_0_q` where the schematic has `xc0_0.q`, and the same deck must serve both. ngspice skips a preset on a
  missing node only when its value is a plain number (with a parameter it stops with a syntax error), so the high
  side is set to 1.2 V, below the lowest VDDH, and the cell settles to its rail.
- `.nodeset` on VWL at VDDH, the sequencer's outputs as reset leaves them, the timing and region control lines,
  the row selects, wordlines, bitlines and sense amplifier outputs.

A test checks every preset name against the netlists, or against the extraction's naming for the hot cells.

The same cut deck at the same crossing then found its operating point by direct iteration, with no gmin or source
stepping. So did `reset_mid_write` at the five corners (drawn subarray as extracted) and `read_access` at the four
crossings (schematic), with every cell at a full level. The power-up decks start from zero supplies and have no
starting state. They still need dynamic gmin stepping at three of the crossings, which is on the pending list.

## With the KLU solver

After the decks moved to KLU, the direct iteration failed again in some runs and dynamic gmin stepping completed
each time: `read_access` at ss_cold with the subarray extracted, four of five corners with `--schematic`, and three
crossings. The CI run on 709e119 showed it at ss_cold only (the corner and its raised-rail run). The solution that
the stepping found at ss_cold was then fed back as `.nodeset` one block group at a time, on a deck cut to a 0.2 ns
stop. Only the synthesised sequencer's sixteen inner nets, which had started at 0 V where five of them sit at the
supply, let the direct iteration converge (in 70 s against 149 s with stepping). The timing block, decoders,
region controls or the top-level nets did not. `scripts/gen_benches.py` now works out those nets' levels from the
synthesised netlist with every input low and reset asserted, and writes them as `.nodeset`. At tt with
`--schematic` the stepping is still needed with them, and no single group of the periphery fed back from its
solution removed it, so the schematic and crossing runs stay on the pending list. In the CI run on 09efa83, with
the nodesets and the sequences starting at their first command, ss_cold converged directly, but the runs at tt
(read_access, march, read_energy, active_power and the model bench's macro read) needed dynamic gmin stepping,
which completed in each. The row stays pending.

## Hot cells half-way after the stepping, and the start without an operating point

A `read_access` deck cut to a 4 ns stop at tt showed what the stepping left behind: every hot cell at 0.525 V on
both nodes in the initial transient solution. Dynamic gmin stepping does not hold `.nodeset` values, so the hot
cells, which had only nodesets, were half-way when the transient began and resolved by numerical noise in its
first nanoseconds. Feeding the whole stepped solution back as `.nodeset` did not let the direct iteration converge
with KLU, nor did `itl1=500` or `gshunt=1e-12`. Sparse 1.3 converged directly but takes 1.7 times as long for the
transient.

The macro decks now start without an operating point (`tran ... uic`). Every state that matters is set with
`.ic`: the stored words of all 256 cells, both keeper nodes, Q and the inverse output of each output multiplexer,
the reset levels of the sequencer's outputs and combinational nets, the control lines, row selects, wordlines,
bitlines and VWL. Every other node starts at 0 V and settles under reset in the 5 ns before the first rising edge.
The address and data registers have no reset, so they settle to a level of their own, which the first command
overwrites.

The hot cells needed one name in both views for this, because `.ic` on a missing node voids the run. The hot
cell's storage nodes are now ports (`bitcell_hot BL BLB WL Q QB VDDH VSS`), and the hot subarray's schematic
names them `XC0_0_Q`, which is also the name that the extraction keeps.

The first `uic` decks left the supply nodes out of the `.ic` lists. ngspice then takes them at 0 V for the
capacitor charges at time zero, so every supply stepped to its level in the first time step and coupled up to a
volt into the nodes beside it: TRUE_N of each output multiplexer went to 2.7 V, the keeper's low node was left
floating at 0.18 V, the address register settled at 15, and the model bench's first hot read came 25 ps early
(model agreement 2.3% at tt against 0.15% from the operating point). The supply nodes are now set with the rest.

We compared a `read_access` run started from the operating point (with every cell held by `.ic`) against the
same deck with `uic`, both with the drawn subarray extracted, at tt and at ss_cold. At tt, 0.6 ns before the first
rising edge, every cell, keeper, register, sense amplifier output and control line stood at the same level in
both runs. The nodes that differ are floating: the sense amplifiers' tails (1.13 V against 1.40 V in the cold
ones, still rising), and the middle nodes of series stacks in the decoders, the timing block and the sequencer's
kit cells, up to 0.75 V apart. Each is driven again by the first access that uses it. The figures of whole runs:

| Figure | tt, operating point | tt, uic | ss_cold, operating point | ss_cold, uic |
|---|---|---|---|---|
| Hot access (ns) | 1.2960 | 1.2960 | 1.9539 | 1.9540 |
| Cold access (ns) | 1.2446 | 1.2439 | 1.8765 | 1.8750 |
| Least hot split at SAE (mV) | 657.95 | 657.13 | 387.65 | 394.75 |
| Least cold split at SAE (mV) | 688.84 | 688.84 | 511.89 | 522.51 |
| VWL above VDDW (mV) | 35.66 | 35.67 | 28.12 | 28.15 |
| Bitline below VSS (mV) | 59.43 | 59.21 | 58.87 | 58.96 |

The splits at ss_cold moved by 7 and 11 mV; the rest moved by less than 2 ps or 1 mV. The model bench's transistor
read at tt gives 1.2294 ns, and the model agreement 0.25%. Run alone on one core, the operating point had taken
92 s at tt (with stepping) and 22 s at ss_cold (direct) of a run of about 440 s. With no operating point, the
`macro_operating_point` row leaves the pending list.
