8T hot read columns 0 and 15 with replica-timed sense, four reads back to back
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* matrix solver and integration
.option klu method=gear

* supplies
Vvdd vdd 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* Reads at each clock fall (10, 30, 50 and 70 ns) of rows 0, 1, 1 and 0. The timing block drops
* PRE_REQ at the fall and raises GO and WLEN 0.35 ns later. WLEN ends at 2.5 ns, and GO and PRE_REQ
* return at the clock rise. The row address moves 0.3 ns after the rise. The run stops after the first two reads.
Vpre pre_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd})
Vgo go_src 0 pwl(0 0 10.35n 0 10.45n {vdd} 20n {vdd} 20.1n 0 30.35n 0 30.45n {vdd} 40n {vdd} 40.1n 0 50.35n 0 50.45n {vdd} 60n {vdd} 60.1n 0 70.35n 0 70.45n {vdd} 80n {vdd} 80.1n 0)
Vwlen wlen_src 0 pwl(0 0 10.35n 0 10.45n {vdd} 12.5n {vdd} 12.6n 0 30.35n 0 30.45n {vdd} 32.5n {vdd} 32.6n 0 50.35n 0 50.45n {vdd} 52.5n {vdd} 52.6n 0 70.35n 0 70.45n {vdd} 72.5n {vdd} 72.6n 0)
Va0 a0_src 0 pwl(0 0 20.3n 0 20.4n {vdd} 60.3n {vdd} 60.4n 0)
Vwen wen_src 0 0
Vsel_h sel_h_src 0 {vdd}
Vsel_c sel_c_src 0 0

* drivers of the block inputs
Xbuf_pre pre_src 0 0 vdd vdd pre_req sky130_fd_sc_hd__buf_2
Xbuf_go go_src 0 0 vdd vdd go sky130_fd_sc_hd__buf_2
Xbuf_wlen wlen_src 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
Xbuf_a0 a0_src 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbuf_wen wen_src 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xbuf_sel_h sel_h_src 0 0 vdd vdd sel_h sky130_fd_sc_hd__buf_2
Xbuf_sel_c sel_c_src 0 0 vdd vdd sel_c sky130_fd_sc_hd__buf_2

* decoder, row 0 or 1 by A0
Xpredecoder 0 0 0 a0 wlen pa_b0 pa_b1 pa_b2 pa_b3 pb_b0 pb_b1 pb_b2 pb_b3 vdd 0 predecoder
Cpb_b0 pb_b0 0 5.4f $ wire estimate, predecode line over 16 rows
Xdecoder pa_b0 pa_b1 pa_b2 pa_b3 pb_b0 pb_b1 pb_b2 pb_b3 row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7
+ row_b8 row_b9 row_b10 row_b11 row_b12 row_b13 row_b14 row_b15 row_off0 row_off1 row_off2 row_off3 vdd 0 row_decoder

* row drivers, write drivers off
Xdrv0 row_b0 row_off0 vdd wwl0 rwl0 vddh vddw 0 wl_driver_8t
Xdrv1 row_b1 row_off1 vdd wwl1 rwl1 vddh vddw 0 wl_driver_8t
Crwl0 rwl0 0 34.8f $ wire estimate of hot_subarray_8t
Crwl1 rwl1 0 34.8f $ wire estimate of hot_subarray_8t

* the other 14 cells of each read row, all holding 0 so every read port conducts
.subckt row_load RWL VDDH
X1 VDDH VDDH VDDH 0 RWL Q1 QB1 VDDH 0 bitcell_hot_8t
X2 VDDH VDDH VDDH 0 RWL Q2 QB2 VDDH 0 bitcell_hot_8t
X3 VDDH VDDH VDDH 0 RWL Q3 QB3 VDDH 0 bitcell_hot_8t
X4 VDDH VDDH VDDH 0 RWL Q4 QB4 VDDH 0 bitcell_hot_8t
X5 VDDH VDDH VDDH 0 RWL Q5 QB5 VDDH 0 bitcell_hot_8t
X6 VDDH VDDH VDDH 0 RWL Q6 QB6 VDDH 0 bitcell_hot_8t
X7 VDDH VDDH VDDH 0 RWL Q7 QB7 VDDH 0 bitcell_hot_8t
X8 VDDH VDDH VDDH 0 RWL Q8 QB8 VDDH 0 bitcell_hot_8t
X9 VDDH VDDH VDDH 0 RWL Q9 QB9 VDDH 0 bitcell_hot_8t
X10 VDDH VDDH VDDH 0 RWL Q10 QB10 VDDH 0 bitcell_hot_8t
X11 VDDH VDDH VDDH 0 RWL Q11 QB11 VDDH 0 bitcell_hot_8t
X12 VDDH VDDH VDDH 0 RWL Q12 QB12 VDDH 0 bitcell_hot_8t
X13 VDDH VDDH VDDH 0 RWL Q13 QB13 VDDH 0 bitcell_hot_8t
X14 VDDH VDDH VDDH 0 RWL Q14 QB14 VDDH 0 bitcell_hot_8t
.ends
Xload0 rwl0 vddh row_load
Xload1 rwl1 vddh row_load

* column 0, rows 0 to 3, with its write bitlines at rest
Xc0_0 wbl0 wblb0 rbl0 0 rwl0 c0_0_q c0_0_qb vddh 0 bitcell_hot_8t
Xc0_1 wbl0 wblb0 rbl0 0 rwl1 c0_1_q c0_1_qb vddh 0 bitcell_hot_8t
Xc0_2 wbl0 wblb0 rbl0 0 0 c0_2_q c0_2_qb vddh 0 bitcell_hot_8t
Xc0_3 wbl0 wblb0 rbl0 0 0 c0_3_q c0_3_qb vddh 0 bitcell_hot_8t
Crbl0 rbl0 0 1.8f $ wire estimate of hot_subarray_8t
Cwbl0 wbl0 0 1.36f $ wire estimate, 4 rows at 3.4 um
Cwblb0 wblb0 0 1.36f $ wire estimate, 4 rows at 3.4 um
Xwpre0 wpre_b wbl0 wblb0 vddh precharge
Xsense0 pre_b sae rbl0 d0 db0 vddh 0 rbl_sense

* column 15 at the far end of the read wordlines, with the complement of column 0's data
Xc15_0 wbl15 wblb15 rbl15 0 rwl0 c15_0_q c15_0_qb vddh 0 bitcell_hot_8t
Xc15_1 wbl15 wblb15 rbl15 0 rwl1 c15_1_q c15_1_qb vddh 0 bitcell_hot_8t
Xc15_2 wbl15 wblb15 rbl15 0 0 c15_2_q c15_2_qb vddh 0 bitcell_hot_8t
Xc15_3 wbl15 wblb15 rbl15 0 0 c15_3_q c15_3_qb vddh 0 bitcell_hot_8t
Crbl15 rbl15 0 1.8f $ wire estimate of hot_subarray_8t
Cwbl15 wbl15 0 1.36f $ wire estimate, 4 rows at 3.4 um
Cwblb15 wblb15 0 1.36f $ wire estimate, 4 rows at 3.4 um
Xwpre15 wpre_b wbl15 wblb15 vddh precharge
Xsense15 pre_b sae rbl15 d15 db15 vddh 0 rbl_sense

* the other 14 columns on the precharge, write precharge and sense enable lines, their read bitlines held
.subckt columns PRE_B WPRE_B SAE VPWR
Xw1 WPRE_B VPWR VPWR VPWR precharge
Xw2 WPRE_B VPWR VPWR VPWR precharge
Xw3 WPRE_B VPWR VPWR VPWR precharge
Xw4 WPRE_B VPWR VPWR VPWR precharge
Xw5 WPRE_B VPWR VPWR VPWR precharge
Xw6 WPRE_B VPWR VPWR VPWR precharge
Xw7 WPRE_B VPWR VPWR VPWR precharge
Xw8 WPRE_B VPWR VPWR VPWR precharge
Xw9 WPRE_B VPWR VPWR VPWR precharge
Xw10 WPRE_B VPWR VPWR VPWR precharge
Xw11 WPRE_B VPWR VPWR VPWR precharge
Xw12 WPRE_B VPWR VPWR VPWR precharge
Xw13 WPRE_B VPWR VPWR VPWR precharge
Xw14 WPRE_B VPWR VPWR VPWR precharge
Xs1 PRE_B SAE VPWR d1 db1 VPWR 0 rbl_sense
Xs2 PRE_B SAE VPWR d2 db2 VPWR 0 rbl_sense
Xs3 PRE_B SAE VPWR d3 db3 VPWR 0 rbl_sense
Xs4 PRE_B SAE VPWR d4 db4 VPWR 0 rbl_sense
Xs5 PRE_B SAE VPWR d5 db5 VPWR 0 rbl_sense
Xs6 PRE_B SAE VPWR d6 db6 VPWR 0 rbl_sense
Xs7 PRE_B SAE VPWR d7 db7 VPWR 0 rbl_sense
Xs8 PRE_B SAE VPWR d8 db8 VPWR 0 rbl_sense
Xs9 PRE_B SAE VPWR d9 db9 VPWR 0 rbl_sense
Xs10 PRE_B SAE VPWR d10 db10 VPWR 0 rbl_sense
Xs11 PRE_B SAE VPWR d11 db11 VPWR 0 rbl_sense
Xs12 PRE_B SAE VPWR d12 db12 VPWR 0 rbl_sense
Xs13 PRE_B SAE VPWR d13 db13 VPWR 0 rbl_sense
Xs14 PRE_B SAE VPWR d14 db14 VPWR 0 rbl_sense
Cpre PRE_B 0 4.2f $ wire estimate, 16 columns at 2.6 um
Cwpre WPRE_B 0 4.2f $ wire estimate, 16 columns at 2.6 um
Csae SAE 0 4.2f $ wire estimate, 16 columns at 2.6 um
.ends
Xcolumns pre_b wpre_b sae vddh columns

* region control with its replica column
Xctl pre_req go wen d0 db0 pre_b wpre_b sae sensed vdd vddh 0 region_control_hot_8t
Csensed sensed 0 5f $ wire estimate, 50 um to the timing block
Xrx sensed 0 0 vdd vdd rx sky130_fd_sc_hd__inv_1

* output multiplexers, the cold legs idle
Cd0 d0 0 2f $ wire estimate, 20 um
Cdb0 db0 0 2f $ wire estimate, 20 um
Cd15 d15 0 2f $ wire estimate, 20 um
Cdb15 db15 0 2f $ wire estimate, 20 um
Xmux0 sel_h sel_c d0 db0 0 0 q0 vdd 0 output_mux
Xmux15 sel_h sel_c d15 db15 0 0 q15 vdd 0 output_mux
Cq0 q0 0 10f
Cq15 q15 0 10f

* sense threshold, a copy of the skewed inverter with its input on its output
Xvm vm vm vddh 0 rbl_inverter

* Written state. Column 0 holds 0 1 0 0 in rows 0 to 3, column 15 holds 1 0 0 0. The read node of
* each cell holding 1 starts at ground, so the first read of it shares the most charge with its RBL.
.ic v(c0_0_q)=0 v(c0_0_qb)={vhot} v(c0_1_q)={vhot} v(c0_1_qb)=0 v(xc0_1.read)=0
.ic v(c0_2_q)=0 v(c0_2_qb)={vhot} v(c0_3_q)=0 v(c0_3_qb)={vhot}
.ic v(c15_0_q)={vhot} v(c15_0_qb)=0 v(xc15_0.read)=0 v(c15_1_q)=0 v(c15_1_qb)={vhot}
.ic v(c15_2_q)=0 v(c15_2_qb)={vhot} v(c15_3_q)=0 v(c15_3_qb)={vhot}
.ic v(xload0.q1)=0 v(xload0.qb1)={vhot} v(xload0.q2)=0 v(xload0.qb2)={vhot} v(xload0.q3)=0 v(xload0.qb3)={vhot}
.ic v(xload0.q4)=0 v(xload0.qb4)={vhot} v(xload0.q5)=0 v(xload0.qb5)={vhot} v(xload0.q6)=0 v(xload0.qb6)={vhot}
.ic v(xload0.q7)=0 v(xload0.qb7)={vhot} v(xload0.q8)=0 v(xload0.qb8)={vhot} v(xload0.q9)=0 v(xload0.qb9)={vhot}
.ic v(xload0.q10)=0 v(xload0.qb10)={vhot} v(xload0.q11)=0 v(xload0.qb11)={vhot} v(xload0.q12)=0 v(xload0.qb12)={vhot}
.ic v(xload0.q13)=0 v(xload0.qb13)={vhot} v(xload0.q14)=0 v(xload0.qb14)={vhot}
.ic v(xload1.q1)=0 v(xload1.qb1)={vhot} v(xload1.q2)=0 v(xload1.qb2)={vhot} v(xload1.q3)=0 v(xload1.qb3)={vhot}
.ic v(xload1.q4)=0 v(xload1.qb4)={vhot} v(xload1.q5)=0 v(xload1.qb5)={vhot} v(xload1.q6)=0 v(xload1.qb6)={vhot}
.ic v(xload1.q7)=0 v(xload1.qb7)={vhot} v(xload1.q8)=0 v(xload1.qb8)={vhot} v(xload1.q9)=0 v(xload1.qb9)={vhot}
.ic v(xload1.q10)=0 v(xload1.qb10)={vhot} v(xload1.q11)=0 v(xload1.qb11)={vhot} v(xload1.q12)=0 v(xload1.qb12)={vhot}
.ic v(xload1.q13)=0 v(xload1.qb13)={vhot} v(xload1.q14)=0 v(xload1.qb14)={vhot}
.ic v(xmux0.true_n)=0 v(xmux0.comp_n)={vdd} v(xmux15.true_n)={vdd} v(xmux15.comp_n)=0 $ Q0 starts high, Q15 low

.control
save v(vm) v(vdd) v(vddh) v(go) v(pre_b) v(rwl0) v(rwl1) v(rbl0) v(rbl15) v(sae) v(d0) v(db0) v(d15) v(db15) v(q0) v(q15) v(sensed) v(wpre_b) v(xctl.xrep.rwl) v(xctl.xrep.rbl) v(xctl.trip) v(xctl.sae_b) v(xsense0.low_b) v(xsense0.low_b) v(xsense15.low_b) v(xsense15.low_b) v(xsense0.n_d) v(xsense0.n_db) v(xsense15.n_d) v(xsense15.n_db) v(xctl.xrep.rwl) v(xctl.row_b) v(xctl.sel_b) v(xctl.sae_b)
tran 10p 40n
rusage all
wrdata read_column_8t.txt v(vm) v(vdd) v(vddh) v(go) v(pre_b) v(rwl0) v(rwl1) v(rbl0) v(rbl15) v(sae) v(d0) v(db0) v(d15) v(db15) v(q0) v(q15) v(sensed) v(wpre_b) v(xctl.xrep.rwl) v(xctl.xrep.rbl) v(xctl.trip) v(xctl.sae_b) v(xsense0.low_b) v(xsense0.low_b) v(xsense15.low_b) v(xsense15.low_b) v(xsense0.n_d) v(xsense0.n_db) v(xsense15.n_d) v(xsense15.n_db) v(xctl.xrep.rwl) v(xctl.row_b) v(xctl.sel_b) v(xctl.sae_b)
.endc
.end
