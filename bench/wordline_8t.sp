hot 8T wordline drivers, a read and a write of row 0 on the whole subarray
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/hot_subarray_8t.spice

* supplies
Vvdd vdd 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* Row 0 is read from 2 ns to 4 ns with RAIL_W low. RAIL_W rises at 7 ns, half a cycle before
* row 0 is written from 17 ns to 19 ns, and falls at 27 ns with the next rising clock edge.
Vrow0 row0_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 17n 0 17.1n {vdd} 19n {vdd} 19.1n 0)
Vrail rail_src 0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0)

* Row select as the decoder makes it: the NOR output into a strong inverter for ROW_B and a
* clkinv_1, whose 0.42 um NMOS matches the decoder's, for ROW_OFF.
Xbuf_row0 row0_src 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2
Xinv_row0 row0 0 0 vdd vdd row_b0 sky130_fd_sc_hd__inv_4
Xoff_row0 row0 0 0 vdd vdd row_off0 sky130_fd_sc_hd__clkinv_1
Xinv_row1 0 0 0 vdd vdd row_b1 sky130_fd_sc_hd__inv_2
Xoff_row1 0 0 0 vdd vdd row_off1 sky130_fd_sc_hd__clkinv_1
Xinv_row2 0 0 0 vdd vdd row_b2 sky130_fd_sc_hd__inv_2
Xoff_row2 0 0 0 vdd vdd row_off2 sky130_fd_sc_hd__clkinv_1
Xinv_row3 0 0 0 vdd vdd row_b3 sky130_fd_sc_hd__inv_2
Xoff_row3 0 0 0 vdd vdd row_off3 sky130_fd_sc_hd__clkinv_1
Xbuf_rail rail_src 0 0 vdd vdd rail_w sky130_fd_sc_hd__buf_2

* wire estimates, as in the top
Crow_b0 row_b0 0 0.5f
Crow_off0 row_off0 0 0.5f
Crail_w rail_w 0 3f

Xdut row_b0 row_b1 row_b2 row_b3 row_off0 row_off1 row_off2 row_off3 rail_w
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vddh vddw 0 hot_subarray_8t

* Write bitlines held at VDDH through the precharge's minimum pull-ups, and each RBL with an
* off precharge PMOS. The RBL one is a guess at the read sense stage, which is not designed yet.
XPwbl0 wbl0 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb0 wblb0 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl0 rbl0 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl1 wbl1 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb1 wblb1 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl1 rbl1 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl2 wbl2 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb2 wblb2 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl2 rbl2 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl3 wbl3 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb3 wblb3 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl3 rbl3 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl4 wbl4 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb4 wblb4 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl4 rbl4 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl5 wbl5 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb5 wblb5 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl5 rbl5 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl6 wbl6 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb6 wblb6 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl6 rbl6 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl7 wbl7 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb7 wblb7 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl7 rbl7 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl8 wbl8 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb8 wblb8 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl8 rbl8 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl9 wbl9 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb9 wblb9 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl9 rbl9 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl10 wbl10 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb10 wblb10 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl10 rbl10 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl11 wbl11 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb11 wblb11 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl11 rbl11 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl12 wbl12 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb12 wblb12 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl12 rbl12 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl13 wbl13 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb13 wblb13 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl13 rbl13 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl14 wbl14 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb14 wblb14 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl14 rbl14 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPwbl15 wbl15 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPwblb15 wblb15 0 vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPrbl15 rbl15 vddh vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stored words, alternating along the row and from row to row
.ic v(vdd)={vdd} v(vddw)={vdd} v(vddh)={vhot} v(rail_w)=0 v(xdut.rail_w_b)={vdd}
.ic v(row0)=0 v(row_b0)={vdd} v(row_b1)={vdd} v(row_b2)={vdd} v(row_b3)={vdd}
.ic v(row_off0)={vdd} v(row_off1)={vdd} v(row_off2)={vdd} v(row_off3)={vdd}
.ic v(xdut.wwl0)=0 v(xdut.wwl1)=0 v(xdut.wwl2)=0 v(xdut.wwl3)=0 v(xdut.rwl0)=0 v(xdut.rwl1)=0 v(xdut.rwl2)=0 v(xdut.rwl3)=0
.ic v(wbl0)={vhot} v(wblb0)={vhot} v(rbl0)={vhot} v(wbl1)={vhot} v(wblb1)={vhot} v(rbl1)={vhot} v(wbl2)={vhot} v(wblb2)={vhot} v(rbl2)={vhot} v(wbl3)={vhot} v(wblb3)={vhot} v(rbl3)={vhot}
.ic v(wbl4)={vhot} v(wblb4)={vhot} v(rbl4)={vhot} v(wbl5)={vhot} v(wblb5)={vhot} v(rbl5)={vhot} v(wbl6)={vhot} v(wblb6)={vhot} v(rbl6)={vhot} v(wbl7)={vhot} v(wblb7)={vhot} v(rbl7)={vhot}
.ic v(wbl8)={vhot} v(wblb8)={vhot} v(rbl8)={vhot} v(wbl9)={vhot} v(wblb9)={vhot} v(rbl9)={vhot} v(wbl10)={vhot} v(wblb10)={vhot} v(rbl10)={vhot} v(wbl11)={vhot} v(wblb11)={vhot} v(rbl11)={vhot}
.ic v(wbl12)={vhot} v(wblb12)={vhot} v(rbl12)={vhot} v(wbl13)={vhot} v(wblb13)={vhot} v(rbl13)={vhot} v(wbl14)={vhot} v(wblb14)={vhot} v(rbl14)={vhot} v(wbl15)={vhot} v(wblb15)={vhot} v(rbl15)={vhot}
.ic v(xdut.xc0_0_q)=0 v(xdut.xc0_0_qb)={vhot} v(xdut.xc0_1_q)={vhot} v(xdut.xc0_1_qb)=0 v(xdut.xc0_2_q)=0 v(xdut.xc0_2_qb)={vhot} v(xdut.xc0_3_q)={vhot} v(xdut.xc0_3_qb)=0
.ic v(xdut.xc0_4_q)=0 v(xdut.xc0_4_qb)={vhot} v(xdut.xc0_5_q)={vhot} v(xdut.xc0_5_qb)=0 v(xdut.xc0_6_q)=0 v(xdut.xc0_6_qb)={vhot} v(xdut.xc0_7_q)={vhot} v(xdut.xc0_7_qb)=0
.ic v(xdut.xc0_8_q)=0 v(xdut.xc0_8_qb)={vhot} v(xdut.xc0_9_q)={vhot} v(xdut.xc0_9_qb)=0 v(xdut.xc0_10_q)=0 v(xdut.xc0_10_qb)={vhot} v(xdut.xc0_11_q)={vhot} v(xdut.xc0_11_qb)=0
.ic v(xdut.xc0_12_q)=0 v(xdut.xc0_12_qb)={vhot} v(xdut.xc0_13_q)={vhot} v(xdut.xc0_13_qb)=0 v(xdut.xc0_14_q)=0 v(xdut.xc0_14_qb)={vhot} v(xdut.xc0_15_q)={vhot} v(xdut.xc0_15_qb)=0
.ic v(xdut.xc1_0_q)={vhot} v(xdut.xc1_0_qb)=0 v(xdut.xc1_1_q)=0 v(xdut.xc1_1_qb)={vhot} v(xdut.xc1_2_q)={vhot} v(xdut.xc1_2_qb)=0 v(xdut.xc1_3_q)=0 v(xdut.xc1_3_qb)={vhot}
.ic v(xdut.xc1_4_q)={vhot} v(xdut.xc1_4_qb)=0 v(xdut.xc1_5_q)=0 v(xdut.xc1_5_qb)={vhot} v(xdut.xc1_6_q)={vhot} v(xdut.xc1_6_qb)=0 v(xdut.xc1_7_q)=0 v(xdut.xc1_7_qb)={vhot}
.ic v(xdut.xc1_8_q)={vhot} v(xdut.xc1_8_qb)=0 v(xdut.xc1_9_q)=0 v(xdut.xc1_9_qb)={vhot} v(xdut.xc1_10_q)={vhot} v(xdut.xc1_10_qb)=0 v(xdut.xc1_11_q)=0 v(xdut.xc1_11_qb)={vhot}
.ic v(xdut.xc1_12_q)={vhot} v(xdut.xc1_12_qb)=0 v(xdut.xc1_13_q)=0 v(xdut.xc1_13_qb)={vhot} v(xdut.xc1_14_q)={vhot} v(xdut.xc1_14_qb)=0 v(xdut.xc1_15_q)=0 v(xdut.xc1_15_qb)={vhot}
.ic v(xdut.xc2_0_q)=0 v(xdut.xc2_0_qb)={vhot} v(xdut.xc2_1_q)={vhot} v(xdut.xc2_1_qb)=0 v(xdut.xc2_2_q)=0 v(xdut.xc2_2_qb)={vhot} v(xdut.xc2_3_q)={vhot} v(xdut.xc2_3_qb)=0
.ic v(xdut.xc2_4_q)=0 v(xdut.xc2_4_qb)={vhot} v(xdut.xc2_5_q)={vhot} v(xdut.xc2_5_qb)=0 v(xdut.xc2_6_q)=0 v(xdut.xc2_6_qb)={vhot} v(xdut.xc2_7_q)={vhot} v(xdut.xc2_7_qb)=0
.ic v(xdut.xc2_8_q)=0 v(xdut.xc2_8_qb)={vhot} v(xdut.xc2_9_q)={vhot} v(xdut.xc2_9_qb)=0 v(xdut.xc2_10_q)=0 v(xdut.xc2_10_qb)={vhot} v(xdut.xc2_11_q)={vhot} v(xdut.xc2_11_qb)=0
.ic v(xdut.xc2_12_q)=0 v(xdut.xc2_12_qb)={vhot} v(xdut.xc2_13_q)={vhot} v(xdut.xc2_13_qb)=0 v(xdut.xc2_14_q)=0 v(xdut.xc2_14_qb)={vhot} v(xdut.xc2_15_q)={vhot} v(xdut.xc2_15_qb)=0
.ic v(xdut.xc3_0_q)={vhot} v(xdut.xc3_0_qb)=0 v(xdut.xc3_1_q)=0 v(xdut.xc3_1_qb)={vhot} v(xdut.xc3_2_q)={vhot} v(xdut.xc3_2_qb)=0 v(xdut.xc3_3_q)=0 v(xdut.xc3_3_qb)={vhot}
.ic v(xdut.xc3_4_q)={vhot} v(xdut.xc3_4_qb)=0 v(xdut.xc3_5_q)=0 v(xdut.xc3_5_qb)={vhot} v(xdut.xc3_6_q)={vhot} v(xdut.xc3_6_qb)=0 v(xdut.xc3_7_q)=0 v(xdut.xc3_7_qb)={vhot}
.ic v(xdut.xc3_8_q)={vhot} v(xdut.xc3_8_qb)=0 v(xdut.xc3_9_q)=0 v(xdut.xc3_9_qb)={vhot} v(xdut.xc3_10_q)={vhot} v(xdut.xc3_10_qb)=0 v(xdut.xc3_11_q)=0 v(xdut.xc3_11_qb)={vhot}
.ic v(xdut.xc3_12_q)={vhot} v(xdut.xc3_12_qb)=0 v(xdut.xc3_13_q)=0 v(xdut.xc3_13_qb)={vhot} v(xdut.xc3_14_q)={vhot} v(xdut.xc3_14_qb)=0 v(xdut.xc3_15_q)=0 v(xdut.xc3_15_qb)={vhot}

.control
set filetype=binary
save vdd vddh row_b0 row_off0 rail_w xdut.rail_w_b xdut.rwl0 xdut.rwl1 xdut.rwl2 xdut.rwl3 xdut.wwl0 xdut.wwl1 xdut.wwl2 xdut.wwl3 rbl0 rbl1 wbl0 wblb0 xdut.xc0_0_q xdut.xc0_0_qb xdut.xc0_1_q xdut.xc0_1_qb
tran 2p 29n uic
write tran.raw
.endc
.end
