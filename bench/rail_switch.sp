hot rail switch, a hot write then a hot read on the drawn unit
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vdd 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* RAIL_W rises at 2 ns and falls at 22 ns, the clock rises that open and close a hot write.
* Row 0 is written from 12 ns to 14 ns on the raised rail, row 1 read from 32 ns to 34 ns.
Vrail rail_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
Vrow0 row0_src 0 pwl(0 0 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0)
Vrow1 row1_src 0 pwl(0 0 32n 0 32.1n {vdd} 34n {vdd} 34.1n 0)
Xbuf_rail rail_src 0 0 vdd vdd rail_w sky130_fd_sc_hd__buf_2
Xinv_row0 row0_src 0 0 vdd vdd row_b0 sky130_fd_sc_hd__inv_2
Xoff_row0 row0_src 0 0 vdd vdd row_off0 sky130_fd_sc_hd__inv_1
Xinv_row1 row1_src 0 0 vdd vdd row_b1 sky130_fd_sc_hd__inv_2
Xoff_row1 row1_src 0 0 vdd vdd row_off1 sky130_fd_sc_hd__inv_1
Xinv_row2 0 0 0 vdd vdd row_b2 sky130_fd_sc_hd__inv_2
Xoff_row2 0 0 0 vdd vdd row_off2 sky130_fd_sc_hd__inv_1
Xinv_row3 0 0 0 vdd vdd row_b3 sky130_fd_sc_hd__inv_2
Xoff_row3 0 0 0 vdd vdd row_off3 sky130_fd_sc_hd__inv_1

Xdut row_b0 row_b1 row_b2 row_b3 row_off0 row_off1 row_off2 row_off3 rail_w
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddh vddw 0 hot_subarray

* precharge held on, so the bitlines sit at the hot rail
Xpre0 0 bl0 blb0 vddh precharge
Xpre1 0 bl1 blb1 vddh precharge
Xpre2 0 bl2 blb2 vddh precharge
Xpre3 0 bl3 blb3 vddh precharge
Xpre4 0 bl4 blb4 vddh precharge
Xpre5 0 bl5 blb5 vddh precharge
Xpre6 0 bl6 blb6 vddh precharge
Xpre7 0 bl7 blb7 vddh precharge
Xpre8 0 bl8 blb8 vddh precharge
Xpre9 0 bl9 blb9 vddh precharge
Xpre10 0 bl10 blb10 vddh precharge
Xpre11 0 bl11 blb11 vddh precharge
Xpre12 0 bl12 blb12 vddh precharge
Xpre13 0 bl13 blb13 vddh precharge
Xpre14 0 bl14 blb14 vddh precharge
Xpre15 0 bl15 blb15 vddh precharge

.control
save v(xdut.vwl) v(vddw) v(vddh) v(xdut.wl0) v(xdut.wl1) v(xdut.xrail.gate_h) v(xdut.xrail.gate_w) i(vvddw)
tran 5p 40n
meas tran vwl_peak max v(xdut.vwl) from=22n to=30n
meas tran rail_w_level find v(vddw) at=21n
meas tran vwl_read find v(xdut.vwl) at=30n
meas tran rail_h_level find v(vddh) at=30n
meas tran wl_write find v(xdut.wl0) at=13.8n
meas tran wl_read find v(xdut.wl1) at=33.8n
let vwl_overshoot_mv = (vwl_peak - rail_w_level) * 1000
let vwl_read_error_mv = abs(vwl_read - rail_h_level) * 1000
let wl_write_drop_mv = (rail_w_level - wl_write) * 1000
let wl_read_error_mv = abs(wl_read - rail_h_level) * 1000
echo vwl_overshoot_mv = $&vwl_overshoot_mv
echo vwl_read_error_mv = $&vwl_read_error_mv
echo wl_write_drop_mv = $&wl_write_drop_mv
echo wl_read_error_mv = $&wl_read_error_mv
write rail_switch.raw
.endc
.end
