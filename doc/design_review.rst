Design review
=============

The plan was worked through by reviewers who had no part in it, with only the specification and the plan in hand.
They traced concrete cases by hand and reported faults that they could show. The table keeps each finding, how
the design answers it, and the run that covers it now. A second reading of the plan added case 10. Cases 11 to 20 came up in the
macro runs and the corner crossings, not in a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The kit's sf corner is fast NMOS with slow PMOS (fs the reverse). Read against the wrong corner, the
       hot cell's write-trip at fs_hot came to about 150 to 200 mV mean and the read SNM at sf_cold to about
       95 mV mean.
     - serious
     - Read stability is sized at sf_cold and write margin at fs_hot. Both cells use 0.42/0.30 pull-ups.
     - ``snm_hot`` and ``wm_hot``, 200 samples at every corner.
   * - 2
     - The output multiplexer's hot pull-down is gated at 1.33 V against a keeper on 1.98 V at fs_hot, so its
       flip is several times slower than the cold one and can use up the whole 0.3 ns of hot_minus_cold.
     - serious
     - The hot legs are nfet_01v8_lvt and the keepers long and weak. The multiplexer is counted in the
       hot-minus-cold budget.
     - ``read_access`` at every corner (hot_minus_cold), and ``sense_column``, which prints the hot and cold
       multiplexer delays apart.
   * - 3
     - Nothing measured the hot wordline's level, so RAIL_W stuck low or reversed left every row green while
       the dual-rail driver did nothing.
     - serious
     - ``read_access`` prints the hot wordline's plateau on hot writes and reads, held by the project rows
       hot_wordline_write and hot_wordline_read at every corner. The logic bench checks that RAIL_W rises for
       hot writes only and settles before the wordline's half cycle, and a planted fault that raises RAIL_W on
       reads must fail it.
     - ``read_access`` at every corner, and ``logic_bench`` with the fault ``rail_w_on_reads``.
   * - 4
     - The old wordline fell about 1 ns after the rising edge while the new address and data moved 0.3 ns
       after it, so new data could drive a boosted old row.
     - serious
     - The wordline enable and the write enables are self-timed pulses inside the low phase. A read ends once
       the sense amplifier has latched, a write after the write timer. The predecoder's NAND3 gates every
       wordline with WLEN.
     - ``read_access`` writes complementary data to two rows back to back in each region and reads both. The
       project row wordline_margin holds WLEN low at least 2 ns before the next rising edge.
   * - 5
     - With VDDH ramped before VDD and VDDW, both switch gates sit at 0 V, the hot wordlines follow VDDH and the
       p+ sources in the VDDW n-wells forward-bias.
     - serious
     - Supply rule: VDD and VDDW never more than 0.3 V below VDDH, first on and last off, RST_N low until all
       are up.
     - ``powerup`` in the legal order with rows on the reverse current and the hot wordlines.
       ``powerup_reverse`` is the listed case of the wrong order and prints its current.
   * - 6
     - The CPU budget assumed short mismatch runs and a 64-cycle march. A full-macro run takes about 3 GB and
       tens of seconds a cycle.
     - major
     - The march is held to 32 cycles, transients use a 0.5 ns TSTEP, and CI passes signoff a core count that
       keeps the concurrent macro runs within memory (3.2 GiB a job).
     - The CI run's wall time and one macro run's peak memory, in the README.
   * - 7
     - Sequencer power was budgeted at 30 uW, but 26 flops at about 46 fJ of clock energy each are about
       60 uW before data moves.
     - major
     - The data register loads only on writes, behind the kit's clock gate. The budget is 60 uW for the
       sequencer and 140 uW in all.
     - ``active_power`` at tt, and the energy breakdown outside CI (``make energy-breakdown``), which gives the
       sequencer 284 to 312 fJ of a read and about 945 fJ of a write.
   * - 8
     - Once the hot subarray is drawn, hot_minus_cold compares an extracted hot path with a schematic cold one.
     - minor
     - The row is held on the netlist as built, with the hot subarray extracted. The schematic figure comes from
       ``signoff sim --schematic``. The drawn block's schematic carries no wire estimates, since LVS fails on
       ideal elements, so its schematic figure has no in-array wire load.
     - ``read_access`` at every corner on the extraction in CI, and the ``--schematic`` run in the datasheet.
   * - 9
     - RST_N falling in the middle of a hot write resets RAIL_W and DR at once while WEN_H falls a gate or two
       later, so the word is left partly written.
     - minor
     - The datasheet states that an access cut by reset leaves its word undefined. The first transistor run
       found more: the reset also cleared the address register, so hot row 0 opened onto the cut write's
       bitlines and lost 4 bits of word 0 at ff_hot with the subarray extracted. The address register now
       resets on the clock edge, so a reset only lowers the flags and the open row closes where it is.
     - ``reset_mid_write`` at ff_hot, with the project rows reset_disturbed_bits and reset_wordline_rail, and the
       sequencer's testbench (``make sequencer-tb``) on the RTL and the synthesised netlist. ``logic_reset`` cuts
       a hot write with RST_N on the RTL and the netlist side by side, and the project row reset_outputs holds
       the flags and data to zero at once and the address to the next rising edge.
   * - 10
     - No row checked the bitline split at the sense enable or the sense amplifier's offset. A slow wordline or
       a short timer shrinks only the split, and matched transistors still read a 20 mV split right, so the
       access, function and march rows pass while mismatched columns would misread.
     - serious
     - ``read_access`` prints the least split at SAE in each region (columns 0 and 15). Project rows hold it at
       100 mV or more at every corner and at ss_cold with vhot raised to 1.47 V, where ``hot_split`` runs the
       first four cycles of ``read_access``, which hold that corner's least hot split. ``sa_offset`` runs 200
       mismatch samples of each amplifier at every corner, and a goal for each corner holds the least split over
       all corners above five of that corner's offset sigmas.
     - ``read_access`` at every corner, ``hot_split`` at ss_cold with vhot 1.47 V, ``sa_offset`` at every
       corner, and the split goals.
   * - 11
     - The macro decks gave ngspice no starting state for the cells and the output latches. At ff, 0 C, with
       1.62 V and 1.47 V the operating point failed, gmin stepping took about 13 minutes, and a transient
       operating point can leave cells and latches half-way. At tt it converged with every cold cell at its
       metastable point.
     - major
     - The macro decks start without an operating point (``uic``). The deck writer sets both nodes of every cell
       to the complement of the first word written to its row, both keeper nodes and Q of each output
       multiplexer, the sequencer's reset levels and the lines that reset defines. The hot cell's
       storage nodes are ports, so the drawn subarray and its schematic name them alike. With KLU, dynamic gmin
       stepping had been needed at tt, and it left every hot cell at 0.525 V on both nodes, because nodesets do
       not hold through the stepping. A test checks every preset name against the netlists.
     - ``read_access`` at tt and ss_cold from the operating point against ``uic``: access within 2 ps, splits
       within 15 mV (the macro operating point failure note). Every macro run in CI starts with ``uic``, so none
       needs gmin stepping.
   * - 12
     - The sense timers fired long after the bitline had fallen (least split at SAE 1190 mV hot and 1518 mV cold,
       where five offset sigmas need about 110 mV), and the cold timer was lengthened to keep hot_minus_cold met,
       so the macro's access at ss_cold was the cold region's 2.95 ns. At sf_cold the hot wordline reached 50%
       0.15 ns after the cold one, and SAE to Q took 0.5 ns hot against 0.3 ns cold.
     - serious
     - Each timer has one long stage (1.3 um hot, 1.0 um cold), so SAE fires about 0.1 ns past the wordline's
       50% point where the split is least. The hot path is fast at its causes: a 16 um wordline driver behind a
       20 um read switch for the drawn wordline's 45 fF, 2 um row inverters, a 10 um hot SAE driver, and hot
       amplifier inputs of 1.5/0.25 um. In the CI run on a clean clone of 07a4939 (subarray extracted, Gear
       integration), the least split is 396 mV hot and 524 mV cold (ss_cold), access is at most 1.95 ns hot and
       1.88 ns cold (ss_cold), and hot minus cold at most 0.245 ns (sf_cold). Project rows hold both accesses to
       2.5 ns.
     - ``read_access`` at every corner (hot_access_project, cold_access_project, split rows and offset goals).
   * - 13
     - The sense amplifier kicked the high bitline down by half a volt when SAE fired, while the wordline was
       still high, and the precharge restored it on sixteen bitlines every read.
     - minor
     - The kick is the input channel's charge drawn through the gate. Isolation removes it but adds about 1.3 fF
       to each bitline and slows the amplifier, so it is kept, smaller with the shorter hot inputs (404 mV at
       sf_cold). The read cell dips at most 20 mV, and ``sa_offset`` reads on floating bitlines of the column's
       capacitance, which take the kick.
     - ``sense_column`` at every corner (read_cell_dip rows, kick as stretch rows), ``sa_offset`` at every corner.
   * - 14
     - Read energy was three times the plan's budget (1347 fJ hot and 2620 fJ cold from the array pins, ratio
       0.514, all supplies 0.743) and active power 188.5 uW against 200 uW, with the extraction still to add.
     - major
     - The bitlines discharge fully within 0.2 ns of the wordline whatever the timer, so re-timing saved little
       energy. After it, with the hot subarray extracted, a hot read costs 1249 fJ and a cold one 2449 fJ from the
       array pins (ratio 0.510, all supplies 0.723), and active power was 191.1 uW at tt, all from trapezoidal
       runs. After the write-path changes of cases 16 and 17, and with Gear integration, the CI run on 07a4939
       gives 1281 and 2505 fJ (ratio 0.511, all supplies 0.739) and active power 217 uW, over its 200 uW limit.
       Runs with each write-path change taken out in turn traced the excess to case 17's long write-driver
       clamps, whose gates sat on the local write-enable complement of sixteen drivers. The clamps are now
       minimum switches into one always-on long device a driver, and active power is 196.7 uW at tt
       (``signoff sim`` on the extraction, trtol 1); the attempts are in the note on active power. The block
       breakdown comes with the datasheet.
     - ``read_energy`` and ``active_power`` at tt.
   * - 15
     - At the rising edge that ends a hot write VWL rose 0.10 to 0.19 V above VDDW for about 0.1 ns, while both
       rail switches were off.
     - serious
     - The write switch's fast gate edge coupled into the floating VWL. The switch gates now turn off through
       0.42/0.6 um pull-ups, and a 4/3 um MOS capacitor (about 100 fF) sits on VWL. The overshoot is 8 to 13 mV in
       ``rail_switch`` and at most 32 mV in ``read_access``, both on the extraction.
     - ``rail_switch`` and ``read_access`` at every corner (rail_switch_overshoot, rail_overshoot).
   * - 16
     - At the crossing ff, 0 C, 1.62 V with VDDH 1.47 V the first cold write was lost. The write driver pulled one
       bitline low, and the other, left floating, fell to 0.33 V through the written cell's access device, so the
       cell kept its word.
     - serious
     - The precharge block gained a cross-coupled PMOS keeper: once one bitline is low, the other is held at the
       region's rail. It stays off through a read split. At that crossing every word then wrote and read right;
       at tt it cost 30 mV of hot split and 17 mV of cold split at SAE. The cause stays: the write drivers start
       with the wordline, so the written cell still discharges the far bitline before the driven one falls (at
       sf_cold the far hot bitline reaches 0 V and the far cold one 0.3 V), and the keeper restores it. Since case 20
       the write drivers start ahead of the wordline, which removes that read and its energy.
     - ``read_access`` at the crossing (``make crossings``) and at every corner in CI.
   * - 17
     - After a write the driven bitline went below VSS and stayed there until the next precharge, which gives
       the unselected cells' low-threshold access devices a positive gate-source voltage. The first figures
       (up to 436 mV) were partly trapezoidal ringing in the macro runs, whose steps grew to the 0.5 ns print
       step.
     - serious
     - The write enables now fall three delay stages after WLEN, once the wordline is down, and the write
       driver's clamps discharge the pull-down's gate through one always-on 0.42/2.0 um device, so the
       pull-down lets go over about 0.5 ns. The macro decks run Gear
       integration with trtol 1, which put Q within 8 ps of a 10 ps-step reference. The project row
       bitline_undershoot holds the bitlines to 100 mV below VSS.
     - ``read_access`` at every corner (bitline_undershoot).
   * - 18
     - The datasheet said that Q holds until the next read, but every check sampled Q at its access time, so a
       glitch on Q between reads, in a write, an idle cycle or a second read of the same word, went unseen.
     - minor
     - ``read_access`` ends with two reads of one hot word back to back and a read of its complement. The project
       row q_holds counts every crossing of half the supply by any Q bit from one read's access time (its clock
       fall, when Q keeps its word) to the next read's clock fall. At tt and fs_hot there are none, and Q stays
       within 3.4 mV of its rail through the repeated read.
     - ``read_access`` at every corner (q_holds).
   * - 19
     - Every wordline rose above its rail as its driver turned off, while the read cell's low bitline sat at 0 V:
       the hot read wordline 108 mV above VDDH, the hot write one 66 mV above VDDW and the cold ones 45 mV above
       VDDC (fs_hot, 2ca69c8, subarray extracted). The plateau figures skip that edge, and no figure watched it.
     - serious
     - ROW_B's rising edge couples through the pull-up's gate while it turns off, and the pull-down's gate is
       still below threshold. The cold rows raise ROW_B through a 0.42/0.4 um pull-up, so their end-of-pulse peak
       is at most 19 mV on 0cb9640 at the five corners. A slow ROW_B would keep the hot wordline up for
       nanoseconds, so the hot driver's pull-down has its own gate signal (ROW_OFF) from a small inverter on the
       row decoder's NOR output, which rises well ahead of ROW_B. The drawing splits the driver's gate. On d67045a
       (subarray extracted) the hot read wordline peaks at most 11 mV above VDDH and the hot write one at most
       10 mV above VDDW at the five corners, so the hot rows meet the row. A cold write at sf_cold lifted its
       wordline 62 mV through the bitlines' restore until the write enables moved ahead of the wordline (case
       20). In the CI run on 8292676 every wordline stays within 29 mV of its rail (sf_cold, a cold write). The
       late release of the pull-down on the select edge costs hot split: 307 mV against 577 mV at ss_cold with
       VDDH at 1.47 V (the note on wordline overshoot).
     - ``read_access`` at every corner (wordline_peak, with the peak of each kind of access printed).
   * - 20
     - Active power was 197.3 uW against the specification's 200 uW, and a hot read drew 1289.5 fJ from the hot
       array pins (CI run on 1a5f851). The project rows hold them to 180 uW and 1000 fJ. The energy breakdown gave
       a read's largest parts to the sense amplifiers (664 fJ hot, 1286 fJ cold), the output multiplexers and the
       timing block, whose write timer and hold chain switched on reads as well. On writes the cell read its far
       bitline down before the write driver won (case 16).
     - major
     - The sense amplifiers are about half as wide (hot inputs 0.6/0.25 um, cold inputs 1.0/0.40 um, tails 0.84
       and 1.0 um, latch devices near minimum). Their offset sigma rose to at most 39.5 mV hot and 44.0 mV cold,
       so ``sa_offset`` now bisects over 250 mV either side. The SAE drivers shrank with their load (hot 10 to
       7 um, cold 4 to 3 um) and SAE keeps its time. A gate on WR stops the write timer and the hold chain on
       reads. The write enables now rise with PHASE_D, ahead of the wordline, so the written cell reads its far
       bitline down far less. The multiplexer's matching load is two gate capacitors.
       Before (CI run on 1a5f851) and after (``read_energy`` on 947f1d2 and ``active_power`` on 14c25c5, the same
       netlists), at tt with the hot subarray extracted: hot read 1289.5 and 980.4 fJ from the hot array pins and
       3368.2 and 2811.6 fJ from all pins, cold read 2515.0 and 1913.3 fJ from the cold array pin and 4513.4 and
       3652.0 fJ from all pins, ratio 0.513 and 0.512 (array pins) and 0.746 and 0.770 (all pins), active power
       197.3 and 171.3 uW.
       In ``read_access`` on the same netlists every row is met at every corner. Access is at most 1.981 ns hot
       and 1.907 ns cold (ss_cold), hot minus cold at most 0.236 ns (sf_cold), and the least split at SAE is
       510 mV hot and 748 mV cold (ss_cold), against at most 198 and 220 mV for five offset sigmas. At sf_cold the
       far bitline of a write now dips to 0.49 V hot and 1.46 V cold, where it reached 0 V and 0.3 V. The hot kick
       in ``sense_column`` is at most 194 mV (ff_hot). For the new write start, ``march`` at tt and
       ``reset_mid_write`` at ff_hot were run again and found no wrong or disturbed bit. The attempts are in the
       note on active power with only the read path cut. In the CI run on 8292676, which adds the hot driver's
       own pull-down gate (case 19), a hot read draws 991.0 fJ from the hot array pins and 2829.6 fJ from all
       pins, a cold read 1912.1 and 3654.7 fJ, the ratios are 0.518 and 0.774, and active power is 172.5 uW.
     - ``read_energy`` and ``active_power`` at tt (active_power_180, hot_read_energy_1000), ``read_access``,
       ``sa_offset`` and ``sense_column`` at every corner.

The 8T build
------------

The plan's section on the 8T hot region was read by two more reviewers, against the specification and the landed
6T build, by reading and hand calculation. Their cases are 8T.1 to 8T.9. Repairs 1 and 2 came from a review
of the 6T build's CI waveforms, repair 3 from the sequencer's extracted kit cells, repair 4 from a run at a
corner crossing and repair 5 from runs of the active power bench with other data. The 8T figures come from the schematic with wire loads estimated from the drawn 6T
subarray, since the 8T subarray is not drawn yet, in the sign-off run of the 8T configuration on 50888ae
(``make signoff-quesp-8t``), unless the row names another run. Its verdict is SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8T.1
     - Two hot reads in a row. The precharge comes back on about two stages before SAE falls, so a sense stage
       that only gates an inverter with SAE lets RBL's recovery flip D or DB while SEL_H still holds the
       multiplexer open, and Q changes a few hundred picoseconds after the edge.
     - serious
     - ``rbl_sense`` sets a cross-coupled latch that SAE low resets (two AND-OR-INVERT halves with an inverter
       each, the NOR latch's function with one PMOS on the rising output), and its RBL precharge is in series
       with a PMOS on SAE, so it stays off until SAE is low.
     - ``read_access`` of the 8T build reads word 0 twice and then word 3 back to back; q_holds counts Q
       crossings between reads: zero at every corner.
   * - 8T.2
     - Two builds side by side size their jobs from the same memory and ask for about 41 GiB.
     - major
     - The 8T configuration runs on its own for now (``make signoff-quesp-8t``), outside CI, so no two
       configurations of the macro share the machine. One job pool for both builds is still to come.
     - The 8T sign-off run on 820abae, seven jobs on 24 GB, ran without running out of memory.
   * - 8T.3
     - The 8T read energy and access budgets came from the 6T budget method and stopped at the sense threshold.
     - minor
     - Both were measured on the 8T build. A hot read takes 1238.2 fJ from the hot array pins, a ratio of
       0.648 against a cold read (``read_energy`` at tt on 2d1914e), over the specification's 0.6. The sense
       stages take 778 fJ of it and the region control 332 fJ; three attempts are in the note on 8T read energy,
       and the row is pending.
     - ``read_energy`` and ``read_access`` of the 8T build.
   * - 8T.4
     - The 6T faults do not carry over to the 8T build.
     - minor
     - The 8T build has its own: the read stack on nfet_01v8 against the read port's race with SAE at ss_cold
       (``read_port_ss_cold``). It takes read_port_ss_cold from 211.8 to 181.6 ps, not below 0, so it is not caught yet and stays on the pending list. The layout fault comes with the drawing.
     - The faults in ``signoff/quesp_8t.toml``.
   * - 8T.5
     - Drivers without ROW_OFF let ROW_B's edge lift both wordlines 54 to 111 mV over their rails.
     - serious
     - ``wl_driver_8t`` takes ROW_OFF on its read pull-down and on the write pull-down beside the one on
       not-RAIL_W.
     - ``read_access`` of the 8T build at every corner: every wordline at most 8 mV (RWL, sf_cold) and 25 mV (WWL on a hot write, fs_hot) over its rail,
       RWL on reads and WWL on writes.
   * - 8T.6
     - CI with both builds does not fit two cores at the 6T build's cost.
     - serious
     - Not fixed yet. The power-up benches now run on the macro less its cold region (the simulation cost note),
       but the 8T build needs about 9,000 s of CPU against its 5,400 s, so its configuration runs outside CI and
       the pending list says so.
     - The simulation cost note; the README's run time table for the 6T build.
   * - 8T.7
     - Hot minus cold at sf_cold with a gated read driver and a PMOS-limited latch lands at 0.30 to 0.33 ns.
     - serious
     - The read driver is the 6T hot driver on a fixed VDDH rail with no enable. The first cut still took
       0.427 ns at sf_cold. The latch and the replica were then made faster at their causes (the note on the 8T
       read path at sf_cold).
     - ``read_access`` of the 8T build: hot minus cold 0.283 ns at sf_cold and 0.202 ns at fs_hot.
   * - 8T.8
     - An inverter-chain sense timer leaves about 15 ps at ss with VDDH at 1.47 V.
     - major
     - SAE comes from a replica read column: eight always-on stacks on a dummy RBL with a column's load, on a
       replica wordline with a quarter of a row's driver and wire and twelve read-port gates, into the columns' skewed
       inverter.
     - ``read_port``: RBL's threshold crossing ahead of SAE in each of 200 samples at every corner and at ss_cold
       with VDDH 1.47 V, least 66.5 ps (ff_hot), and 126.5 ps at ss_cold with VDDH 1.47 V; the read margins at SAE in ``read_access``, least 577 mV under the threshold on a discharging column (sf_cold) and 637 mV over it on a held one (fs_hot).
   * - 8T.9
     - No 8T fault moved a figure of the model.
     - major
     - The read driver's PMOS at half width. It moves the model's hot sense margin at ss_cold from 0.202 to
       0.143 ns, but the margin stays positive, because the replica keeps its own full-width copy of the driver
       and SAE waits for the slower RBL. It is not caught yet and stays on the pending list.
     - The faults in ``signoff/quesp_8t.toml``.
   * - Repair 1
     - The bitlines step 100 to 133 mV over their rails when the precharge turns off and fall below VSS when it
       turns on, and the undershoot window ended at the rising edge, before the bitline's lowest point.
     - major
     - The window of bitline_undershoot now runs from the clock fall to half a period after the next rising
       edge, where the precharge has restored the bitline. The read SNM with the bitlines at the rail plus the
       step was added here: the hot 6T cell at sf_cold with its bitlines at 1.463 V (1.33 V and 133 mV) has a
       mean of 227.45 mV and a sigma of 6.89 mV over 200 samples, so its mean less five sigmas is 193.0 mV
       against 194.8 mV at the rail and the specification's 80 mV (``snm_hot`` deck with the bitline sources
       raised, outside CI). RBL of the 8T build reads up to 100 mV (ff_hot) above VDDH on held columns at SAE, and the
       8T cell's read port never opens its storage nodes.
     - ``read_access`` at every corner (bitline_undershoot), in CI for the 6T build: at most 77.3 mV (sf_cold) on 50888ae, where the old window read at most
       64.7 mV (8292676); the 8T build's read and write bitlines at most 48.8 mV.
   * - Repair 2
     - The short split bench no longer reads the least split at the raised rail (306.7 against 304.8 mV).
     - minor
     - The row's text says by how much it may differ (1.9 mV on 8292676), far inside its 100 mV limit.
     - ``hot_split`` at ss_cold with VDDH 1.47 V, in CI.
   * - Repair 3
     - The sequencer's kit cells ran without junctions. Extracted, active power reached 211.6 uW at tt.
     - major
     - One-hot flags, shared write driver enables, smaller local inverters, a three-stage write timer.
     - ``active_power`` at tt, in CI.
   * - Repair 4
     - At ss, 0 C, VDD 1.98 V, VDDH 1.33 V, hot access lagged cold by 0.316 ns.
     - major
     - New project row; hot amplifier's input pair and latch NMOS 0.6/0.15 um.
     - ``read_access``, ss_cold at VDD 1.98 V, in CI.
   * - Repair 5
     - Active power named no traffic or data; data changing on every access of its kind drew 212.0 uW.
     - minor
     - The datasheet and README name the traffic and data.
     - ``active_power`` at tt, two runs outside CI on e671c4f.
