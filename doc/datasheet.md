# QUESP datasheet

QUESP is a 16 x 16 synchronous SRAM with a four-word hot region on VDDH (1.4 V) and a twelve-word cold region on
VDDC (1.8 V). It reads or writes one whole word each cycle, since there is one column per bit and no column
multiplexer.

## Cycle

A command is registered on the rising edge of CLK and carried out in the low phase that follows.

1. CLK rises. The sequencer registers CE, WE, A and D (D only on writes, behind a clock gate). The previous access's
   region turns its precharge back on and drops its sense enable. For a hot write the sequencer raises RAIL_W, and
   the rail switch moves the hot wordline rail VWL from VDDH to VDDW, break before make, half a cycle ahead of the
   wordline.
2. CLK falls. The accessed region's precharge turns off, and then WLEN rises and the decoder raises one wordline.
   On a read the region's sense timer fires the sense amplifiers, and WLEN falls once column 0's amplifier has
   resolved. On a write the write drivers pull one bitline of each column low until the write timer ends WLEN.
3. On a read the output multiplexer latches the amplifier's result, shifts hot levels to 1.8 V and drives Q, which
   holds until the next read.

With CE low nothing moves but the sequencer's clock. The idle region keeps its precharge on.

| Timing | Value |
|---|---|
| Clock | 50 MHz, 50% duty cycle |
| Access time | from CLK falling through 50% to the last Q bit through 50%, worst of both data values, Q loaded with 10 fF |
| Inputs | set up ahead of the rising edge, held after it (the benches change them 4 ns before the edge) |

## Supplies

| Pin | Nominal | Range |
|---|---|---|
| VDD, VDDC, VDDW | 1.8 V | 1.62 to 1.98 V |
| VDDH | 1.4 V | 1.33 to 1.47 V |

VDD and VDDW must never be more than 0.3 V below VDDH, at power-up, in operation and at power-down. The hot
wordline drivers and the rail switches sit in n-wells on VDDW, so a VDDH that leads forward-biases their p+ sources.
RST_N must stay low until every supply is up. A reset during an access leaves that word undefined.

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, in the run of `.ci/run` on
a clean clone on 2026-12-24 (`signoff run signoff/quesp.toml -j 6`, verdict SIGNOFF OPEN). The table was typed out
from that run's `spec/values.csv` by `scripts/results_table.py`. The row names are those of `signoff/quesp.toml`
and its locked limits, where each row's limit is given. Mismatch rows hold their mean or sigma over 200 samples.

| Row | Unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | ss_cold vhot=1.47 |
|---|---|---|---|---|---|---|---|
| hot_access | ns | 1.748 | 2.5 | 1.31 | 1.839 | 1.72 |  |
| cold_access | ns | 2.018 | 2.953 | 1.559 | 1.703 | 1.766 |  |
| hot_minus_cold | ns | -0.2708 | -0.4537 | -0.2485 | 0.1355 | -0.04593 |  |
| function_corners | bits | 0 | 0 | 0 | 0 | 0 |  |
| function_full | bits | 0 |  |  |  |  |  |
| hot_access_3ns | ns | 1.748 | 2.5 | 1.31 | 1.839 | 1.72 |  |
| snm_mean_tt | mV | 290.7 |  |  |  |  |  |
| snm_sigma_tt | mV | 6.747 |  |  |  |  |  |
| snm_mean_ss_cold | mV |  | 322.9 |  |  |  |  |
| snm_sigma_ss_cold | mV |  | 7.005 |  |  |  |  |
| snm_mean_ff_hot | mV |  |  | 243 |  |  |  |
| snm_sigma_ff_hot | mV |  |  | 6.64 |  |  |  |
| snm_mean_sf_cold | mV |  |  |  | 229.3 |  |  |
| snm_sigma_sf_cold | mV |  |  |  | 6.89 |  |  |
| snm_mean_fs_hot | mV |  |  |  |  | 333.6 |  |
| snm_sigma_fs_hot | mV |  |  |  |  | 6.98 |  |
| wm_mean_tt | mV | 773.1 |  |  |  |  |  |
| wm_sigma_tt | mV | 17.8 |  |  |  |  |  |
| wm_mean_ss_cold | mV |  | 703.4 |  |  |  |  |
| wm_sigma_ss_cold | mV |  | 19.3 |  |  |  |  |
| wm_mean_ff_hot | mV |  |  | 804.7 |  |  |  |
| wm_sigma_ff_hot | mV |  |  | 13.82 |  |  |  |
| wm_mean_sf_cold | mV |  |  |  | 825.3 |  |  |
| wm_sigma_sf_cold | mV |  |  |  | 19.67 |  |  |
| wm_mean_fs_hot | mV |  |  |  |  | 652.7 |  |
| wm_sigma_fs_hot | mV |  |  |  |  | 18.68 |  |
| energy_ratio |  | 0.5142 |  |  |  |  |  |
| energy_ratio_all |  | 0.743 |  |  |  |  |  |
| active_power | uW | 188.5 |  |  |  |  |  |
| hot_wordline_write | mV | -1.298 | 0.7358 | -2.468 | -2.654 | -0.07049 |  |
| hot_wordline_read | mV | 1.005 | 0.9563 | 2.744 | 5.163 | 1.417 |  |
| wordline_margin | ns | 6.572 | 4.843 | 7.433 | 7.079 | 7.195 |  |
| powerup_current | uA | 2.072 | 4.795 | 0.6433 | 3.508 | 0.6655 |  |
| powerup_wordline | mV | 118.4 | 136.5 | 104.3 | 127.5 | 112.7 |  |
| cold_snm | mV | 391.7 | 397.2 | 357.1 | 360.2 | 455.8 |  |
| cold_write_trip | mV | 732 | 548.3 | 907.6 | 976.8 | 708.5 |  |
| powerup_reverse_current | uA | 7200 | 5554 | 9248 | 5551 | 6995 |  |
| powerup_reverse_wordline | mV | 1380 | 1292 | 1373 | 1246 | 1287 |  |
| mux_leg_hot_minus_cold | ns | -0.002699 | -0.00391 | -0.003503 | 0.02571 | 0.02395 |  |
| split_hot | mV | 1258 | 1331 | 1287 | 1190 | 1283 |  |
| split_cold | mV | 1740 | 1518 | 1857 | 1836 | 1874 |  |
| split_hot_raised_rail | mV |  |  |  |  |  | 1397 |
| offset_sigma_hot_tt | mV | 14.79 |  |  |  |  |  |
| offset_sigma_hot_ss_cold | mV |  | 13.91 |  |  |  |  |
| offset_sigma_hot_ff_hot | mV |  |  | 15.19 |  |  |  |
| offset_sigma_hot_sf_cold | mV |  |  |  | 14.16 |  |  |
| offset_sigma_hot_fs_hot | mV |  |  |  |  | 14.5 |  |
| offset_sigma_cold_tt | mV | 19.95 |  |  |  |  |  |
| offset_sigma_cold_ss_cold | mV |  | 17.91 |  |  |  |  |
| offset_sigma_cold_ff_hot | mV |  |  | 21.66 |  |  |  |
| offset_sigma_cold_sf_cold | mV |  |  |  | 21.43 |  |  |
| offset_sigma_cold_fs_hot | mV |  |  |  |  | 20.69 |  |
| precharge_lead_hot | ns | 0.2846 | 0.3559 | 0.218 | 0.1716 | 0.2138 |  |
| precharge_lead_cold | ns | 0.3571 | 0.4769 | 0.2667 | 0.3344 | 0.3083 |  |


![Hot write, hot read and cold read at tt](read_tt.png)

The plot shows cycles 9, 10 and 8 of the `read_access` run at tt in the same CI run, from the schematic. On the hot
write the wordline rises to VDDW (1.8 V), and on the hot read it stays at VDDH (1.4 V). On hot reads the bitline that stays
high drops by about 0.5 V at the moment SAE fires, and it is restored at the next precharge.
