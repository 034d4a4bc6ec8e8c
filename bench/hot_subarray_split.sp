hot subarray, bitline split after the wordline select on a hot read
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vdd 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* Row 0 is written with zeros on the raised rail (ROW_B0 low from 2.4 ns to 4.4 ns),
* the bitlines are precharged again, and row 0 is read from 8.2 ns. The split is
* timed from ROW_B0 falling through half of vdd on the read.
Vrail rail_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
Vrow0 row0_src 0 pwl(0 0 2.4n 0 2.5n {vdd} 4.4n {vdd} 4.5n 0 8.2n 0 8.3n {vdd})
Vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 4.8n {vdd} 4.9n 0 8n 0 8.1n {vdd})
Vwrite write_src 0 pwl(0 0 2.2n 0 2.3n {vdd} 4.6n {vdd} 4.7n 0)
Xbuf_rail rail_src 0 0 vdd vdd rail_w sky130_fd_sc_hd__buf_2
Xinv_row0 row0_src 0 0 vdd vdd row_b0 sky130_fd_sc_hd__inv_2
Xoff_row0 row0_src 0 0 vdd vdd row_off0 sky130_fd_sc_hd__inv_1
Xinv_row1 0 0 0 vdd vdd row_b1 sky130_fd_sc_hd__inv_2
Xoff_row1 0 0 0 vdd vdd row_off1 sky130_fd_sc_hd__inv_1
Xinv_row2 0 0 0 vdd vdd row_b2 sky130_fd_sc_hd__inv_2
Xoff_row2 0 0 0 vdd vdd row_off2 sky130_fd_sc_hd__inv_1
Xinv_row3 0 0 0 vdd vdd row_b3 sky130_fd_sc_hd__inv_2
Xoff_row3 0 0 0 vdd vdd row_off3 sky130_fd_sc_hd__inv_1
Xbuf_pre pre_src 0 0 vddh vddh pre_b sky130_fd_sc_hd__buf_4
Xbuf_write write_src 0 0 vdd vdd write_bl sky130_fd_sc_hd__buf_4
Xbuf_hold 0 0 0 vdd vdd write_blb sky130_fd_sc_hd__buf_2

Xdut row_b0 row_b1 row_b2 row_b3 row_off0 row_off1 row_off2 row_off3 rail_w
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddh vddw 0 hot_subarray

* Column periphery on each bitline pair, as the next stage sees it: the precharge, the hot
* sense amplifier's input half with its enable low, and the write driver's pull-downs, whose
* gates come from kit buffers here. Devices are copies of those in the blocks.
.subckt column_load PRE_B WRITE_BL WRITE_BLB BL BLB VPWR VSS
XMpull_bl BL PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpull_blb BLB PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMequal BL PRE_B BLB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtail TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_bl X_BL BL TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_blb X_BLB BLB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_x_bl X_BL VSS VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_x_blb X_BLB VSS VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBL BL WRITE_BL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNBLB BLB WRITE_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
Xload0 pre_b write_bl write_blb bl0 blb0 vddh 0 column_load
Xload1 pre_b write_bl write_blb bl1 blb1 vddh 0 column_load
Xload2 pre_b write_bl write_blb bl2 blb2 vddh 0 column_load
Xload3 pre_b write_bl write_blb bl3 blb3 vddh 0 column_load
Xload4 pre_b write_bl write_blb bl4 blb4 vddh 0 column_load
Xload5 pre_b write_bl write_blb bl5 blb5 vddh 0 column_load
Xload6 pre_b write_bl write_blb bl6 blb6 vddh 0 column_load
Xload7 pre_b write_bl write_blb bl7 blb7 vddh 0 column_load
Xload8 pre_b write_bl write_blb bl8 blb8 vddh 0 column_load
Xload9 pre_b write_bl write_blb bl9 blb9 vddh 0 column_load
Xload10 pre_b write_bl write_blb bl10 blb10 vddh 0 column_load
Xload11 pre_b write_bl write_blb bl11 blb11 vddh 0 column_load
Xload12 pre_b write_bl write_blb bl12 blb12 vddh 0 column_load
Xload13 pre_b write_bl write_blb bl13 blb13 vddh 0 column_load
Xload14 pre_b write_bl write_blb bl14 blb14 vddh 0 column_load
Xload15 pre_b write_bl write_blb bl15 blb15 vddh 0 column_load

.control
save v(vdd) v(row_b0) v(bl0) v(blb0) v(bl15) v(blb15)
tran 5p 10.5n
let half = v(vdd)[0] / 2
let split_near = v(blb0) - v(bl0)
let split_far = v(blb15) - v(bl15)
meas tran near_s trig v(row_b0) val=$&half td=7n fall=1 targ split_near val=0.1 td=7n rise=1
meas tran far_s trig v(row_b0) val=$&half td=7n fall=1 targ split_far val=0.1 td=7n rise=1
let split_near_ns = near_s * 1e9
let split_ns = far_s * 1e9
echo split_near_ns = $&split_near_ns
echo split_ns = $&split_ns
.endc
.end
