# QUESP datasheet

QUESP is a 16 x 16 synchronous SRAM with a four-word hot region on VDDH (1.4 V) and a twelve-word cold region on
VDDC (1.8 V). It reads or writes one whole word each cycle, since there is one column per bit and no column
multiplexer. The hot region (cells, wordline drivers and rail switch) is drawn, and every macro figure below
simulates its extracted netlist; the rest of the macro is simulated from its schematics.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | input | 1.8 V | The rising edge registers the command, the access runs in the low phase |
| RST_N | input | 1.8 V | Reset, active low: clears the access flags at once and the address register at the next rising edge |
| CE | input | 1.8 V | Access enable, registered |
| WE | input | 1.8 V | 1 writes, 0 reads, registered |
| A[3:0] | input | 1.8 V | Word address, 0 to 3 hot, 4 to 15 cold |
| D[15:0] | input | 1.8 V | Write data, registered on writes only |
| Q[15:0] | output | 1.8 V | Read data, held until the next read, specified at 10 fF each |
| VDD | supply | 1.8 V | Sequencer, timing, decoder, write drivers, output multiplexers |
| VDDC | supply | 1.8 V | Cold array, its precharge, sense amplifiers, control and wordline drivers |
| VDDH | supply | 1.4 V | Hot array, its precharge, sense amplifiers and control, the read wordline rail |
| VDDW | supply | 1.8 V | Hot write wordline rail and the n-wells of the rail switches and hot drivers |
| VSS | ground | 0 V | |

## Cycle

A command is registered on the rising edge of CLK and carried out in the low phase that follows.

1. CLK rises. The sequencer registers CE, WE, A and D (D only on writes, behind a clock gate). The previous access's
   region turns its precharge back on and drops its sense enable. For a hot write the sequencer raises RAIL_W, and
   the rail switch moves the hot wordline rail VWL from VDDH to VDDW, break before make, half a cycle ahead of the
   wordline.
2. CLK falls. The accessed region's precharge turns off, and then WLEN rises and the decoder raises one wordline.
   On a read the region's sense timer fires the sense amplifiers, and WLEN falls once column 0's amplifier has
   resolved. On a write the write drivers start just ahead of the wordline and pull one bitline of each column
   low, and the precharge block's keeper holds the other at the rail, until the write timer ends WLEN. The write drivers let go about a nanosecond
   later, once the wordline is down.
3. On a read the output multiplexer latches the amplifier's result, shifts hot levels to 1.8 V and drives Q, which
   holds until the next read.

With CE low nothing moves but the sequencer's clock. The idle region keeps its precharge on.

| Timing | Value |
|---|---|
| Clock | 50 MHz, 50% duty cycle |
| Access time | from CLK falling through 50% to the last Q bit through 50%, worst of both data values, Q loaded with 10 fF |
| Inputs | set up ahead of the rising edge, held after it (the benches change them 4 ns before the edge) |

## Supplies and reset

| Pin | Nominal | Range |
|---|---|---|
| VDD, VDDC, VDDW | 1.8 V | 1.62 to 1.98 V |
| VDDH | 1.4 V | 1.33 to 1.47 V |

VDD and VDDW must never be more than 0.3 V below VDDH, at power-up, in operation and at power-down. The hot
wordline drivers and the rail switches sit in n-wells on VDDW, so a VDDH that leads forward-biases their p+ sources.
RST_N must stay low until every supply is up, and the clock must give one rising edge while it is low, which clears
the address register.

RST_N clears the access flags at once and the address register at the next rising edge, so a reset in the middle
of an access ends that access's wordline pulse where it is and never moves the address under an open row. The word
being accessed is left undefined; every other word keeps its data. `reset_mid_write` pulls RST_N low 1.7 ns after
the clock falls in a hot write to word 2 that changes every bit (1.22 ns into the wordline pulse at ff_hot), then
reads back every word written before. No other hot wordline rose above 81 mV (ff_hot).

| Run | Corner | Bits changed in other words | VWL off VDDH after reset | Bits of the cut word written |
|---|---|---|---|---|
| CI run named below, subarray extracted | ff_hot | 0 | 0.0023 mV | 8 of 16 |
| `signoff sim signoff/quesp.toml reset_mid_write --corner ss_cold`, subarray extracted | ss_cold | 0 | 1.56 mV | 8 of 16 |

## Hot subarray layout

![Hot subarray layout](hot_subarray_layout.png)

The drawn block holds the 4 x 16 hot cells, the four dual-rail wordline drivers, the rail switch with its gate
drivers and the VWL capacitor, in 108.9 x 12.9 um (1400 um2, `hot_subarray.area_um2` in `signoff run
signoff/hot_subarray.toml` on d67045a).
It passes DRC in KLayout and Magic and LVS in netgen in `signoff/hot_subarray.toml`. Its layout note gives the
floorplan and the cells.

## Results

Every figure below comes from the sign-off run of `signoff/quesp.toml` on a clean clone of commit 8a8c2b8 on
2026-12-26 (`make signoff-quesp`, four jobs), which ended SIGNOFF OPEN: the one row that failed, the project's 180
uW active power row, is on the pending list. The column `ss_cold vdd=1.98` is ss at 0 C with the 1.8 V supply at
1.98 V and VDDH at 1.33 V, where the hot path lags the cold one most. The macro benches (`read_access`, `hot_split`, `march`, `read_energy`,
`active_power`, `powerup`, `reset_mid_write`) simulate the extracted hot subarray, the sequencer's kit cells as
extracted from the kit's layouts, and the schematic of every other block, and start from a stored state with no
operating point; the block and cell benches (`sense_column`, `rail_switch`, `sa_offset`, `snm_*`, `wm_*`) simulate
schematics. The table was typed out from the run's `spec/values.csv` by `scripts/results_table.py`; row names are
those of `signoff/quesp.toml` and its locked limits, where each row's limit is given. Mismatch rows hold their mean
or sigma over 200 samples. `active_power` runs W hot, R cold, W cold, R hot at 50 MHz on one word of each region
(words 2 and 7), measured over its last eight cycles, each write inverting its word, so D and Q change on every other
access of their kind; D is low on reads. Traffic in which every bit of D, of the written word and of Q changes on
every access of its kind draws more than 200 uW at tt: the same order with the hot word always written 0x5555 and
the cold word 0xAAAA drew 212.0 uW, against 197.8 uW for the traffic above, in two `signoff sim` runs of
`active_power` at tt on e671c4f with the extraction above (the first with that sequence in a scratch copy of
`measure/patterns.py`, outside CI).

| Row | Unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | ss_cold vdd=1.98 | ss_cold vhot=1.47 |
|---|---|---|---|---|---|---|---|---|
| hot_access | ns | 1.296 | 1.969 | 0.9417 | 1.296 | 1.251 |  |  |
| cold_access | ns | 1.277 | 1.93 | 0.9482 | 1.09 | 1.11 |  |  |
| hot_minus_cold | ns | 0.0186 | 0.03826 | -0.006495 | 0.2064 | 0.1412 |  |  |
| function_corners | bits | 0 | 0 | 0 | 0 | 0 |  |  |
| function_full | bits | 0 |  |  |  |  |  |  |
| hot_access_3ns | ns | 1.296 | 1.969 | 0.9417 | 1.296 | 1.251 |  |  |
| snm_mean_tt | mV | 290.7 |  |  |  |  |  |  |
| snm_sigma_tt | mV | 6.747 |  |  |  |  |  |  |
| snm_mean_ss_cold | mV |  | 322.9 |  |  |  |  |  |
| snm_sigma_ss_cold | mV |  | 7.005 |  |  |  |  |  |
| snm_mean_ff_hot | mV |  |  | 243 |  |  |  |  |
| snm_sigma_ff_hot | mV |  |  | 6.64 |  |  |  |  |
| snm_mean_sf_cold | mV |  |  |  | 229.3 |  |  |  |
| snm_sigma_sf_cold | mV |  |  |  | 6.89 |  |  |  |
| snm_mean_fs_hot | mV |  |  |  |  | 333.6 |  |  |
| snm_sigma_fs_hot | mV |  |  |  |  | 6.98 |  |  |
| wm_mean_tt | mV | 773.1 |  |  |  |  |  |  |
| wm_sigma_tt | mV | 17.8 |  |  |  |  |  |  |
| wm_mean_ss_cold | mV |  | 703.4 |  |  |  |  |  |
| wm_sigma_ss_cold | mV |  | 19.3 |  |  |  |  |  |
| wm_mean_ff_hot | mV |  |  | 804.7 |  |  |  |  |
| wm_sigma_ff_hot | mV |  |  | 13.82 |  |  |  |  |
| wm_mean_sf_cold | mV |  |  |  | 825.3 |  |  |  |
| wm_sigma_sf_cold | mV |  |  |  | 19.67 |  |  |  |
| wm_mean_fs_hot | mV |  |  |  |  | 652.7 |  |  |
| wm_sigma_fs_hot | mV |  |  |  |  | 18.68 |  |  |
| energy_ratio |  | 0.5168 |  |  |  |  |  |  |
| energy_ratio_all |  | 0.7892 |  |  |  |  |  |  |
| active_power | uW | 197.8 |  |  |  |  |  |  |
| model_agreement | % | 0.103 | 0.7067 | 0.3221 | 0.06292 | 0.7672 |  |  |
| logic_bench |  | 0 |  |  |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |  |  |
| flow_violations |  | 0 |  |  |  |  |  |  |
| setup_slack_slow | ns | 8.168 |  |  |  |  |  |  |
| setup_slack_fast | ns | 9.303 |  |  |  |  |  |  |
| hold_slack_slow | ns | 0.4278 |  |  |  |  |  |  |
| hold_slack_fast | ns | 0.2287 |  |  |  |  |  |  |
| model_sense_margin_hot | ns | 0.0479 | 0.04201 | 0.04446 | 0.07801 | 0.05741 |  |  |
| model_sense_margin_hot_slow | ns |  | 0.04201 |  |  |  |  |  |
| model_sense_margin_cold | ns | 0.0587 | 0.05846 | 0.06022 | 0.07597 | 0.04729 |  |  |
| model_hot_access | ns | 1.231 | 1.881 | 0.9096 | 1.226 | 1.212 |  |  |
| model_cold_access | ns | 1.293 | 1.964 | 0.9607 | 1.099 | 1.125 |  |  |
| model_read_energy | % | 4.017 |  |  |  |  |  |  |
| split_hot_raised_rail | mV |  |  |  |  |  |  | 366.3 |
| hot_minus_cold_raised_vdd | ns |  |  |  |  |  | 0.2778 |  |
| reset_disturbed_bits | bits |  |  | 0 |  |  |  |  |
| reset_wordline_rail | mV |  |  | 0.002086 |  |  |  |  |
| active_power_180 | uW | 197.8 |  |  |  |  |  |  |
| hot_read_energy_1000 | fJ | 986.9 |  |  |  |  |  |  |
| hot_wordline_write | mV | 0.00303 | 0.0006407 | 0.4224 | -0.0632 | 0.1087 |  |  |
| hot_wordline_read | mV | 0.3376 | 0.1882 | 0.4185 | 5.953 | 0.2313 |  |  |
| wordline_margin | ns | 6.623 | 4.89 | 7.459 | 7.242 | 7.111 |  |  |
| hot_access_project | ns | 1.296 | 1.969 | 0.9417 | 1.296 | 1.251 |  |  |
| cold_access_project | ns | 1.277 | 1.93 | 0.9482 | 1.09 | 1.11 |  |  |
| q_holds | crossings | 0 | 0 | 0 | 0 | 0 |  |  |
| rail_overshoot | mV | 11.81 | 12.1 | 7.296 | 10.91 | 11.17 |  |  |
| wordline_peak | mV | 24.27 | 20.89 | 27.22 | 27.04 | 21.66 |  |  |
| bitline_undershoot | mV | 75.77 | 76.06 | 58.81 | 76.92 | 62.06 |  |  |
| rail_switch_overshoot | mV | 12.14 | 12.57 | 7.747 | 11.06 | 11.62 |  |  |
| powerup_current | uA | 5.964 | 7.556 | 1.99 | 5.257 | 1.431 |  |  |
| powerup_wordline | mV | 175.3 | 212.3 | 135.5 | 194.8 | 148 |  |  |
| reset_outputs |  | 0 |  |  |  |  |  |  |
| reset_known_inputs |  | 16 |  |  |  |  |  |  |
| cold_snm | mV | 391.7 | 397.2 | 357.1 | 360.2 | 455.8 |  |  |
| cold_write_trip | mV | 732 | 548.3 | 907.6 | 976.8 | 708.5 |  |  |
| powerup_reverse_current | uA | 1.934e+04 | 1.449e+04 | 2.516e+04 | 1.449e+04 | 1.786e+04 |  |  |
| powerup_reverse_wordline | mV | 1398 | 1370 | 1419 | 1349 | 1303 |  |  |
| mux_leg_hot_minus_cold | ns | -0.009598 | -0.01423 | -0.008319 | 0.01611 | 0.01221 |  |  |
| sense_kick_hot | mV | 153.5 | 122.6 | 177 | 134.5 | 144.2 |  |  |
| sense_kick_cold | mV | 225.1 | 186.1 | 261.5 | 268.9 | 247.2 |  |  |
| read_cell_dip_hot | mV | 3.165 | 2.219 | 4.717 | 0.4751 | 5.993 |  |  |
| read_cell_dip_cold | mV | 16.62 | 12.07 | 21.02 | 19.6 | 15.81 |  |  |
| split_hot | mV | 636.5 | 354.4 | 794.6 | 787.6 | 515.9 |  |  |
| split_cold | mV | 1038 | 791.3 | 1318 | 1566 | 843.1 |  |  |
| offset_sigma_hot_tt | mV | 35.58 |  |  |  |  |  |  |
| offset_sigma_hot_ss_cold | mV |  | 33.49 |  |  |  |  |  |
| offset_sigma_hot_ff_hot | mV |  |  | 37.49 |  |  |  |  |
| offset_sigma_hot_sf_cold | mV |  |  |  | 33.9 |  |  |  |
| offset_sigma_hot_fs_hot | mV |  |  |  |  | 34.08 |  |  |
| offset_sigma_cold_tt | mV | 40.5 |  |  |  |  |  |  |
| offset_sigma_cold_ss_cold | mV |  | 35.68 |  |  |  |  |  |
| offset_sigma_cold_ff_hot | mV |  |  | 44.09 |  |  |  |  |
| offset_sigma_cold_sf_cold | mV |  |  |  | 42.75 |  |  |  |
| offset_sigma_cold_fs_hot | mV |  |  |  |  | 42.92 |  |  |
| precharge_lead_hot | ns | 0.2827 | 0.4241 | 0.2149 | 0.144 | 0.2118 |  |  |
| precharge_lead_cold | ns | 0.3171 | 0.4872 | 0.2358 | 0.269 | 0.2773 |  |  |
| snm_every_sample_sf_cold | mV |  |  |  | 204.3 to 243.1 (200 samples) |  |  |  |

## The 8T build

`quesp_8t` is the same macro with an 8T hot region. Its pins, supplies, cycle and timing are those above, and no
pin differs. Each hot cell has a read port, two stacked nfet_01v8_lvt devices from a read bitline RBL to VSS, so a
read never opens the storage nodes. Each hot row has a read wordline driver on VDDH (ROW_B on its pull-up and
ROW_OFF on its pull-down, with no enable) and a write wordline driver on VDDW that RAIL_W enables, so RWL also rises
on hot writes, which costs one RBL discharge. No rail switches under a wordline. The write bitlines keep the 6T
precharge, keeper and write drivers, and their precharge line switches on writes only.

A hot read runs as a 6T one up to the wordline. RBL's precharge waits for SAE to be low, a skewed inverter on
RBL (threshold about 0.6 of VDDH) marks a discharging column, and SAE sets a latch that holds D or DB until SAE
falls. SAE comes from a replica read column: eight always-on stacks on a dummy RBL with a column's load, on a
replica wordline with a quarter of a row's driver and wire and twelve read-port gates, into the same skewed
inverter.

| Timing, 8T build | Value |
|---|---|
| Clock | 50 MHz, as the 6T build |
| Hot access, worst | 2.110 ns (ss_cold) |
| Hot access less cold access, worst | 0.283 ns (sf_cold) |
| Hot access less cold access at ss, 0 C, 1.98 V, VDDH 1.33 V | 0.362 ns, missed (one `signoff sim` run on 8a8c2b8) |
| SAE after RBL's threshold crossing, least of 200 samples | 66.5 ps (ff_hot) |

The figures come from the sign-off run of `signoff/quesp_8t.toml` on 7c005c0 (outside CI), all from the schematic
with wire loads scaled from the drawn 6T subarray (the 8T subarray is not drawn yet). The run ended SIGNOFF FAIL,
because the active power row (206.6 uW against 200 uW) was not on the pending list yet. A second run on 1e7db8f,
with that row on the list, ended SIGNOFF OPEN with the same active power and energy ratio. The table was
typed out from the run's `spec/values.csv` by `scripts/results_table.py`. The read energy ratio (0.649 against
0.6), the active power and both project rows on energy and power are missed and on the pending list, and neither
8T fault is caught yet. The row at ss, 0 C, with the 1.8 V supply at 1.98 V and VDDH at 1.33 V came after those
runs; its one run is in the table above, and its miss is on the pending list.

| Row | Unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | ss_cold vhot=1.47 |
|---|---|---|---|---|---|---|---|
| hot_access | ns | 1.375 | 2.11 | 0.9982 | 1.373 | 1.312 |  |
| cold_access | ns | 1.279 | 1.931 | 0.9487 | 1.09 | 1.111 |  |
| hot_minus_cold | ns | 0.09655 | 0.1786 | 0.04949 | 0.2828 | 0.2009 |  |
| function_corners | bits | 0 | 0 | 0 | 0 | 0 |  |
| function_full | bits | 0 |  |  |  |  |  |
| hot_access_3ns | ns | 1.375 | 2.11 | 0.9982 | 1.373 | 1.312 |  |
| snm_mean_tt | mV | 551 |  |  |  |  |  |
| snm_sigma_tt | mV | 9.344 |  |  |  |  |  |
| snm_mean_ss_cold | mV |  | 563.2 |  |  |  |  |
| snm_sigma_ss_cold | mV |  | 10.44 |  |  |  |  |
| snm_mean_ff_hot | mV |  |  | 519.9 |  |  |  |
| snm_sigma_ff_hot | mV |  |  | 8.781 |  |  |  |
| snm_mean_sf_cold | mV |  |  |  | 435.9 |  |  |
| snm_sigma_sf_cold | mV |  |  |  | 11.54 |  |  |
| snm_mean_fs_hot | mV |  |  |  |  | 522.7 |  |
| snm_sigma_fs_hot | mV |  |  |  |  | 9.939 |  |
| wm_mean_tt | mV | 794.6 |  |  |  |  |  |
| wm_sigma_tt | mV | 19.88 |  |  |  |  |  |
| wm_mean_ss_cold | mV |  | 742.2 |  |  |  |  |
| wm_sigma_ss_cold | mV |  | 20.96 |  |  |  |  |
| wm_mean_ff_hot | mV |  |  | 840.3 |  |  |  |
| wm_sigma_ff_hot | mV |  |  | 19.36 |  |  |  |
| wm_mean_sf_cold | mV |  |  |  | 949.7 |  |  |
| wm_sigma_sf_cold | mV |  |  |  | 23.99 |  |  |
| wm_mean_fs_hot | mV |  |  |  |  | 651.8 |  |
| wm_sigma_fs_hot | mV |  |  |  |  | 19.88 |  |
| energy_ratio |  | 0.6491 |  |  |  |  |  |
| energy_ratio_all |  | 0.8921 |  |  |  |  |  |
| active_power | uW | 206.6 |  |  |  |  |  |
| model_agreement | % | 0.9874 | 1.544 | 1.013 | 0.7088 | 1.426 |  |
| logic_bench |  | 0 |  |  |  |  |  |
| logic_reset |  | 0 |  |  |  |  |  |
| flow_violations |  | 0 |  |  |  |  |  |
| setup_slack_slow | ns | 8.168 |  |  |  |  |  |
| setup_slack_fast | ns | 9.303 |  |  |  |  |  |
| hold_slack_slow | ns | 0.4278 |  |  |  |  |  |
| hold_slack_fast | ns | 0.2287 |  |  |  |  |  |
| snm_every_sample_sf_cold | mV |  |  |  | 397.4 to 463 (200 samples) |  |  |
| read_port_every_sample | ps | 104.1 to 135.4 (200 samples) | 181.4 to 244.6 (200 samples) | 66.54 to 85.86 (200 samples) | 159.1 to 203.3 (200 samples) | 95.15 to 122.5 (200 samples) |  |
| read_port_every_sample_raised_rail | ps |  |  |  |  |  | 126.5 to 183.3 (200 samples) |
| read_port_held_every_sample | mV | 673.6 to 755 (200 samples) | 644.3 to 733.1 (200 samples) | 673.4 to 756.4 (200 samples) | 718.7 to 804.5 (200 samples) | 537 to 618.8 (200 samples) |  |
| read_port_held_every_sample_raised_rail | mV |  |  |  |  |  | 726.1 to 808 (200 samples) |
| read_port_ss_cold | ps |  | 211.8 |  |  |  |  |
| hot_access_project | ns | 1.375 | 2.11 | 0.9982 | 1.373 | 1.312 |  |
| cold_access_project | ns | 1.279 | 1.931 | 0.9487 | 1.09 | 1.111 |  |
| q_holds | crossings | 0 | 0 | 0 | 0 | 0 |  |
| hot_wordline_write | mV | 0.0001019 | 2.975e-05 | 0.0004265 | 0.000115 | 9.445e-05 |  |
| hot_wordline_read | mV | 0.09227 | 0.06908 | 0.1119 | 0.08971 | 0.06278 |  |
| wordline_peak | mV | 24.27 | 20.87 | 27.24 | 27.04 | 25.03 |  |
| wordline_margin | ns | 6.623 | 4.889 | 7.459 | 7.242 | 7.112 |  |
| bitline_undershoot | mV | 45.1 | 42.7 | 47.01 | 48.13 | 45.89 |  |
| precharge_lead_hot | ns | 0.2297 | 0.3467 | 0.168 | 0.2207 | 0.191 |  |
| precharge_lead_cold | ns | 0.3171 | 0.4871 | 0.2357 | 0.269 | 0.2773 |  |
| split_cold | mV | 1038 | 791.3 | 1318 | 1566 | 843.1 |  |
| rbl_margin_discharging | mV | 676.7 | 638.2 | 711.2 | 577 | 655 |  |
| rbl_margin_held | mV | 703.2 | 667.6 | 715.1 | 816.1 | 637.7 |  |
| active_power_180 | uW | 206.6 |  |  |  |  |  |
| hot_read_energy_1000 | fJ | 1238 |  |  |  |  |  |
| model_sense_margin_hot | ns | 0.1216 | 0.2091 | 0.07699 | 0.1767 | 0.1104 |  |
| model_sense_margin_hot_slow | ns |  | 0.2091 |  |  |  |  |
| model_sense_margin_cold | ns | 0.0542 | 0.05377 | 0.05593 | 0.07229 | 0.04233 |  |
| model_hot_access | ns | 1.328 | 2.044 | 0.9754 | 1.326 | 1.285 |  |
| model_cold_access | ns | 1.294 | 1.961 | 0.9616 | 1.099 | 1.125 |  |
| model_read_energy | % | 4.57 |  |  |  |  |  |

## Where a read's energy goes

Each block group was given its own supply in a second top netlist (`make energy-breakdown`, outside CI, on commit
8a8c2b8 at tt, hot subarray extracted, the sequencer's kit cells extracted from the kit's layouts, every other
block schematic). Per read, in fJ:

| Block group | Hot read | Cold read |
|---|---:|---:|
| Sequencer (VDD) | 566 | 535 |
| Timing (VDD) | 319 | 314 |
| Decoder (VDD) | 247 | 192 |
| Output multiplexers and Q loads (VDD) | 925 | 927 |
| Hot subarray, cells and wordline (VDDH, VDDW) | 113 | 0 |
| Bitlines and precharge (region pin) | 189 | 607 |
| Sense amplifiers (region pin) | 433 | 807 |
| Region control: sense timer, sense enable and precharge lines (region pin) | 252 | 423 |
| Cold wordline drivers (VDDC) | 0 | 72 |
| All pins | 3046 | 3879 |

The sense amplifiers are still the largest part of an array read in both regions, ahead of the bitlines, even at
about half their first width. Of the periphery, the output multiplexer with its 10 fF loads costs most, and Q's
own load is about a third of it. The energy breakdown note has the writes and the method.

## Standby

With CE low and the clock running at 50 MHz, the macro draws the currents below (`make standby`, outside CI, on
commit 8a8c2b8; averaged over four idle cycles, hot subarray extracted, the sequencer's kit cells extracted from the
kit's layouts, every other block schematic). Most of it is the clock's own load in the sequencer and the timing
block on VDD. The arrays leak little at tt; at ff_hot the cold
array's 192 cells draw 2.1 uA, and the hot region's 64 cells 0.55 uA.

| Corner | VDD (uA) | VDDC (uA) | VDDH (uA) | VDDW (uA) | Hot region share | Cold region share | Energy of one 20 ns idle cycle |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 13.039 | 0.032 | 0.013 | 0.002 | 0.09% | 0.25% | 471 fJ |
| ff_hot | 16.024 | 2.115 | 0.548 | 0.028 | 2.3% | 11.4% | 736 fJ |

Every access energy in this datasheet is the energy of its whole 20 ns cycle, so it already holds that cycle's
leakage. Against a hot read of 3043 fJ and a cold read of 3855 fJ from all pins at tt (`read_energy` in the
sign-off run named above), an idle cycle costs 471 fJ, and from the array pins alone the idle hot region costs 0.4
fJ a cycle against a hot read's 987 fJ.

## Model and logic

The real-number model (`model/quesp_model.sv`, described in the model note) takes its stage delays and energies
from block simulations that the `model` bench makes at each corner, and is compared there with a transistor hot
read of the macro. Its rows (`model_agreement`, the model's access rows, its sense margin rows and the read energy
agreement at tt) are in the results above once a CI run holds them; the model note gives the figures of its own
runs. The sequencer's logic bench, reset test and OpenROAD flow are described, with their figures, in the
sequencer note.

## Hot access less cold access, as built and on the schematic

Design review case 8: with the hot subarray drawn, hot_minus_cold compares an extracted hot path with a schematic
cold one. The row is held as built. Both rows of the table below come from commit 07a4939, before the write-driver
change of the note on active power: the extracted one from that commit's CI run, the schematic one from
`signoff sim signoff/quesp.toml read_access --schematic` on the same netlists (one run a corner, 2026-12-24). The CI
run on 709e119 gives hot minus cold within 1 ps of the first row. The drawn block's schematic has no wire estimates,
so it has no in-array wire load.

| Netlist | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Hot subarray extracted (as built, CI) | 0.051 ns | 0.074 ns | 0.029 ns | 0.245 ns | 0.169 ns |
| Schematic (`signoff sim --schematic`) | 0.053 ns | 0.079 ns | 0.031 ns | 0.249 ns | 0.173 ns |
| Hot access, extracted | 1.296 ns | 1.952 ns | 0.951 ns | 1.303 ns | 1.255 ns |
| Hot access, schematic | 1.298 ns | 1.956 ns | 0.954 ns | 1.308 ns | 1.258 ns |

The limit is 0.3 ns, and both meet it at every corner. A `--schematic` run of `read_access` at tt on the decks of
1a5f851, which start from a stored state and name the hot cells' storage nodes alike in both views, gave hot minus
cold 0.054 ns and hot access 1.298 ns, against 0.052 ns and 1.296 ns extracted in the CI run on that commit; its
least hot split at SAE is 1295 mV against 657 mV extracted, because the schematic's bitlines carry no wire. The
extracted hot access is 2 to 5 ps shorter than the schematic's. The schematic has no in-array wire load, so the difference must come from the devices' junctions (the
drawn cells share diffusion); it was not traced further.

The row hot_minus_cold_raised_vdd holds the same 0.3 ns at ss, 0 C, with the 1.8 V supply at 1.98 V and VDDH at
1.33 V, where the cold path runs on its fastest rail and the hot path on its slowest. There hot minus cold is
0.278 ns extracted (hot 1.535 ns, cold 1.257 ns, in the sign-off run on 8a8c2b8) and 0.279 ns from the schematic
(hot 1.535 ns, cold 1.256 ns; `signoff sim signoff/quesp.toml read_access --corner ss_cold --at vdd=1.98
--schematic`, one run on 8a8c2b8). In the extracted run, for bit 0, the hot wordline reaches half its rail 110 ps
after the cold one and SAE 121 ps after; the hot sense amplifier then takes 100 ps longer from SAE to D, and the
hot multiplexer legs, gated from 1.33 V, 31 to 64 ps longer from D to Q.

## Corner crossings

Each block's shortest bench was run once, outside CI, at five crossings of process, temperature and the two
supplies that the signed-off corners leave out (`make crossings`, with the subarray extracted, on commit 8a8c2b8):
sf at 70 C, fs at 0 C, ss with 1.62 V and VDDH 1.47 V, ff at 0 C with 1.62 V and 1.47 V, and ss at 0 C with 1.98 V
and VDDH 1.33 V. Every run gave its figures and every figure met its tightest row, Q held between reads at all five,
and no macro run needed an operating point; the corner crossings note has the table. Hot minus cold is at most
0.278 ns there (ss, 0 C, 1.98 V, VDDH 1.33 V, the crossing that CI also holds), the least hot split at SAE 310.5 mV
(ff, 0 C, 1.62 V), 128.7 mV above five offset sigmas, and the highest wordline 27.7 mV above its rail (sf, 70 C).
The design has no kit resistors or capacitors, so the crossing of passives against transistors does not apply.

## Plots

The plots below were drawn by `scripts/plot_datasheet.py` (`make plots`) from the run folders of the sign-off run
on 8a8c2b8 and from the energy breakdown run on the same commit, except the hot cell's curves, which come from the
CI run on 8292676. The hot subarray is extracted in the macro runs.

![Hot write, hot read and cold read at tt](read_tt.png)

Cycles 9, 10 and 8 of `read_access` at tt, counted from 1. On the hot write the driven bitline is low before the
wordline rises to VDDW (1.8 V), so the other bitline stays at its rail, and the wordline stays up until after WLEN
falls. On the hot read it stays at VDDH (1.4 V). On reads the bitline that stays high is kicked down when SAE fires
and is restored by the keeper and the next precharge. Each wordline falls without a bump above its rail, and the
hot one dips 0.06 to 0.10 V below 0 V just before it rises, as the driver's gates fall. Note also that the hot
bitlines rise 0.07 to 0.11 V above VDDH in the first 0.9 ns after the clock falls, before the wordline rises. That
step was read in the waveforms of this run and has not been traced to its cause.

![8T build: hot write, hot read and cold read at sf_cold](read_8t_sf_cold.png)

The same cycles of the 8T build at sf_cold, where its hot minus cold is largest, from the 8T sign-off run on
820abae (schematic), drawn by `scripts/plot_read.py --8t`. On the hot write WWL rises to VDDW (1.98 V) after the
driven write bitline is low, and the other write bitline dips to 1.05 V before the cell flips and the keeper brings
it back. On the hot read RWL rises to VDDH (1.33 V), and the plotted RBL belongs to a cell that holds 1, so it
stays far above the sense threshold (dotted, 0.58 V). It steps about 50 mV over VDDH as its precharge turns off and
settles near 1.25 V once SAE is up. SAE rises about 0.25 ns after RWL and Q0 about 0.35 ns after SAE.

![Hot cell butterflies and write ramps with their spreads](hot_cell_sf_cold_fs_hot.png)

The hot cell's 200 mismatch samples (schematic) at the corner where each margin is least: the read butterflies and
their SNM at sf_cold, the write ramps and their write trip at fs_hot. The dashed lines are the specification's
limits, which hold for the mean less five sigma.

![Read access at every corner](access_corners.png)

Clock fall to the last Q bit of the slowest read of each region in `read_access`, at every corner.

![Energy per access by block group at tt](energy_breakdown_tt.png)

Energy of each block group per access at tt, from the energy breakdown run described above.
