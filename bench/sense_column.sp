sense column read, hot and cold bitline pairs into one output multiplexer
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* Reads at each clock fall (5, 15, 25 and 35 ns): hot row 0 holding 1, cold row 4 holding 0,
* cold row 5 holding 1, hot row 1 holding 0, so Q changes on every read.
* The timing block drops PRE_REQ at the fall and raises GO and the wordline request 0.35 ns
* later. The wordline request ends at 2.5 ns, and GO and PRE_REQ return at the clock rise.
Vpre_h pre_h_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd})
Vgo_h go_h_src 0 pwl(0 0 5.35n 0 5.45n {vdd} 10n {vdd} 10.1n 0 35.35n 0 35.45n {vdd} 40n {vdd} 40.1n 0)
Vrow_h0 row_h0_src 0 pwl(0 0 5.35n 0 5.45n {vdd} 7.5n {vdd} 7.6n 0)
Vrow_h1 row_h1_src 0 pwl(0 0 35.35n 0 35.45n {vdd} 37.5n {vdd} 37.6n 0)
Vpre_c pre_c_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
Vgo_c go_c_src 0 pwl(0 0 15.35n 0 15.45n {vdd} 20n {vdd} 20.1n 0 25.35n 0 25.45n {vdd} 30n {vdd} 30.1n 0)
Vrow_c4 row_c4_src 0 pwl(0 0 15.35n 0 15.45n {vdd} 17.5n {vdd} 17.6n 0)
Vrow_c5 row_c5_src 0 pwl(0 0 25.35n 0 25.45n {vdd} 27.5n {vdd} 27.6n 0)
Vsel_h sel_h_src 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 30.3n 0 30.4n {vdd})
Vsel_c sel_c_src 0 pwl(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0)

* drivers of the block inputs
Xbuf_pre_h pre_h_src 0 0 vdd vdd pre_req_h sky130_fd_sc_hd__buf_2
Xbuf_go_h go_h_src 0 0 vdd vdd go_h sky130_fd_sc_hd__buf_2
Xbuf_pre_c pre_c_src 0 0 vdd vdd pre_req_c sky130_fd_sc_hd__buf_2
Xbuf_go_c go_c_src 0 0 vdd vdd go_c sky130_fd_sc_hd__buf_2
Xbuf_sel_h sel_h_src 0 0 vdd vdd sel_h sky130_fd_sc_hd__buf_2
Xbuf_sel_c sel_c_src 0 0 vdd vdd sel_c sky130_fd_sc_hd__buf_2

* decoder path of one selected row: buffer as the WLEN driver, the predecoder's NAND3, the row NOR2,
* and a kit inverter in place of the 1/1 um row inverter
.subckt decoder_path REQ ROW_B VDD
Xbuf REQ 0 0 VDD VDD wlen sky130_fd_sc_hd__buf_2
Xnand wlen VDD VDD pb_b VDD 0 gate_nand3
Cpb_b pb_b 0 5.4f $ wire estimate, predecode line over 16 rows
Xnor pb_b 0 row VDD 0 gate_nor2
Cdec row 0 0.5f $ wire estimate
Xinv row 0 0 VDD VDD ROW_B sky130_fd_sc_hd__inv_2
.ends

* hot rows add a small inverter for the driver's pull-down
.subckt decoder_path_hot REQ ROW_B ROW_OFF VDD
Xbuf REQ 0 0 VDD VDD wlen sky130_fd_sc_hd__buf_2
Xnand wlen VDD VDD pb_b VDD 0 gate_nand3
Cpb_b pb_b 0 5.4f $ wire estimate, predecode line over 16 rows
Xnor pb_b 0 row VDD 0 gate_nor2
Cdec row 0 0.5f $ wire estimate
Xinv row 0 0 VDD VDD ROW_B sky130_fd_sc_hd__inv_2
Xoff row 0 0 VDD VDD ROW_OFF sky130_fd_sc_hd__inv_1
.ends
Xdec_h0 row_h0_src row_b_h0 row_off_h0 vdd decoder_path_hot
Xdec_h1 row_h1_src row_b_h1 row_off_h1 vdd decoder_path_hot
Xdec_c4 row_c4_src row_b_c4 vdd decoder_path
Xdec_c5 row_c5_src row_b_c5 vdd decoder_path

* wordline drivers: the hot ones read through the rail switch, held on its read rail as on every access but a hot write
Xrail 0 vwl vddh vddw 0 hot_rail_switch
Xwl_h0 row_b_h0 row_off_h0 wl_h0 vwl vddw 0 wl_driver_dual
Xwl_h1 row_b_h1 row_off_h1 wl_h1 vwl vddw 0 wl_driver_dual
Xwl_c4 row_b_c4 wl_c4 vddc 0 wl_driver
Xwl_c5 row_b_c5 wl_c5 vddc 0 wl_driver
Cwl_h0 wl_h0 0 4.2f $ wire estimate, 16 columns at 2.6 um
Cwl_h1 wl_h1 0 4.2f $ wire estimate, 16 columns at 2.6 um
Cwl_c4 wl_c4 0 4.2f $ wire estimate, 16 columns at 2.6 um
Cwl_c5 wl_c5 0 4.2f $ wire estimate, 16 columns at 2.6 um

* the other 15 cells of each selected row, bitlines held at the rail
.subckt row_load_hot WL VDDH
X1 VDDH VDDH WL Q1 QB1 VDDH 0 bitcell_hot
X2 VDDH VDDH WL Q2 QB2 VDDH 0 bitcell_hot
X3 VDDH VDDH WL Q3 QB3 VDDH 0 bitcell_hot
X4 VDDH VDDH WL Q4 QB4 VDDH 0 bitcell_hot
X5 VDDH VDDH WL Q5 QB5 VDDH 0 bitcell_hot
X6 VDDH VDDH WL Q6 QB6 VDDH 0 bitcell_hot
X7 VDDH VDDH WL Q7 QB7 VDDH 0 bitcell_hot
X8 VDDH VDDH WL Q8 QB8 VDDH 0 bitcell_hot
X9 VDDH VDDH WL Q9 QB9 VDDH 0 bitcell_hot
X10 VDDH VDDH WL Q10 QB10 VDDH 0 bitcell_hot
X11 VDDH VDDH WL Q11 QB11 VDDH 0 bitcell_hot
X12 VDDH VDDH WL Q12 QB12 VDDH 0 bitcell_hot
X13 VDDH VDDH WL Q13 QB13 VDDH 0 bitcell_hot
X14 VDDH VDDH WL Q14 QB14 VDDH 0 bitcell_hot
X15 VDDH VDDH WL Q15 QB15 VDDH 0 bitcell_hot
.ends
.subckt row_load_cold WL VDDC
X1 VDDC VDDC WL VDDC 0 bitcell_cold
X2 VDDC VDDC WL VDDC 0 bitcell_cold
X3 VDDC VDDC WL VDDC 0 bitcell_cold
X4 VDDC VDDC WL VDDC 0 bitcell_cold
X5 VDDC VDDC WL VDDC 0 bitcell_cold
X6 VDDC VDDC WL VDDC 0 bitcell_cold
X7 VDDC VDDC WL VDDC 0 bitcell_cold
X8 VDDC VDDC WL VDDC 0 bitcell_cold
X9 VDDC VDDC WL VDDC 0 bitcell_cold
X10 VDDC VDDC WL VDDC 0 bitcell_cold
X11 VDDC VDDC WL VDDC 0 bitcell_cold
X12 VDDC VDDC WL VDDC 0 bitcell_cold
X13 VDDC VDDC WL VDDC 0 bitcell_cold
X14 VDDC VDDC WL VDDC 0 bitcell_cold
X15 VDDC VDDC WL VDDC 0 bitcell_cold
.ends
Xrow_h0 wl_h0 vddh row_load_hot
Xrow_h1 wl_h1 vddh row_load_hot
Xrow_c4 wl_c4 vddc row_load_cold
Xrow_c5 wl_c5 vddc row_load_cold

* hot column 0, rows 0 to 3
Xcell_h0 bl_h blb_h wl_h0 xcell_h0_q xcell_h0_qb vddh 0 bitcell_hot
Xcell_h1 bl_h blb_h wl_h1 xcell_h1_q xcell_h1_qb vddh 0 bitcell_hot
Xcell_h2 bl_h blb_h 0 xcell_h2_q xcell_h2_qb vddh 0 bitcell_hot
Xcell_h3 bl_h blb_h 0 xcell_h3_q xcell_h3_qb vddh 0 bitcell_hot
Cbl_h bl_h 0 1.36f $ wire estimate, 4 rows at 3.4 um
Cblb_h blb_h 0 1.36f $ wire estimate, 4 rows at 3.4 um
XMwrite_bl_h bl_h 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwrite_blb_h blb_h 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpre_h pre_b_h bl_h blb_h vddh precharge
Xsa_h sae_h bl_h blb_h d_h db_h vddh 0 sense_amp_hot
Xctl_h pre_req_h go_h d_h db_h pre_b_h sae_h sensed_h vddh 0 region_control_hot

* cold column 0, rows 4 to 15
Xcell_c4 bl_c blb_c wl_c4 vddc 0 bitcell_cold
Xcell_c5 bl_c blb_c wl_c5 vddc 0 bitcell_cold
Xcell_c6 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c7 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c8 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c9 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c10 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c11 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c12 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c13 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c14 bl_c blb_c 0 vddc 0 bitcell_cold
Xcell_c15 bl_c blb_c 0 vddc 0 bitcell_cold
Cbl_c bl_c 0 4.1f $ wire estimate, 12 rows at 3.4 um
Cblb_c blb_c 0 4.1f $ wire estimate, 12 rows at 3.4 um
XMwrite_bl_c bl_c 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwrite_blb_c blb_c 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpre_c pre_b_c bl_c blb_c vddc precharge
Xsa_c sae_c bl_c blb_c d_c db_c vddc 0 sense_amp
Xctl_c pre_req_c go_c d_c db_c pre_b_c sae_c sensed_c vddc 0 region_control_cold

* the other 15 columns on the precharge and sense enable lines
.subckt columns_hot PRE_B SAE VPWR
Xp1 PRE_B VPWR VPWR VPWR precharge
Xp2 PRE_B VPWR VPWR VPWR precharge
Xp3 PRE_B VPWR VPWR VPWR precharge
Xp4 PRE_B VPWR VPWR VPWR precharge
Xp5 PRE_B VPWR VPWR VPWR precharge
Xp6 PRE_B VPWR VPWR VPWR precharge
Xp7 PRE_B VPWR VPWR VPWR precharge
Xp8 PRE_B VPWR VPWR VPWR precharge
Xp9 PRE_B VPWR VPWR VPWR precharge
Xp10 PRE_B VPWR VPWR VPWR precharge
Xp11 PRE_B VPWR VPWR VPWR precharge
Xp12 PRE_B VPWR VPWR VPWR precharge
Xp13 PRE_B VPWR VPWR VPWR precharge
Xp14 PRE_B VPWR VPWR VPWR precharge
Xp15 PRE_B VPWR VPWR VPWR precharge
Xs1 SAE VPWR 0 d1 db1 VPWR 0 sense_amp_hot
Xs2 SAE VPWR 0 d2 db2 VPWR 0 sense_amp_hot
Xs3 SAE VPWR 0 d3 db3 VPWR 0 sense_amp_hot
Xs4 SAE VPWR 0 d4 db4 VPWR 0 sense_amp_hot
Xs5 SAE VPWR 0 d5 db5 VPWR 0 sense_amp_hot
Xs6 SAE VPWR 0 d6 db6 VPWR 0 sense_amp_hot
Xs7 SAE VPWR 0 d7 db7 VPWR 0 sense_amp_hot
Xs8 SAE VPWR 0 d8 db8 VPWR 0 sense_amp_hot
Xs9 SAE VPWR 0 d9 db9 VPWR 0 sense_amp_hot
Xs10 SAE VPWR 0 d10 db10 VPWR 0 sense_amp_hot
Xs11 SAE VPWR 0 d11 db11 VPWR 0 sense_amp_hot
Xs12 SAE VPWR 0 d12 db12 VPWR 0 sense_amp_hot
Xs13 SAE VPWR 0 d13 db13 VPWR 0 sense_amp_hot
Xs14 SAE VPWR 0 d14 db14 VPWR 0 sense_amp_hot
Xs15 SAE VPWR 0 d15 db15 VPWR 0 sense_amp_hot
Cpre PRE_B 0 4.2f $ wire estimate, 16 columns at 2.6 um
Csae SAE 0 4.2f $ wire estimate, 16 columns at 2.6 um
.ends
.subckt columns_cold PRE_B SAE VPWR
Xp1 PRE_B VPWR VPWR VPWR precharge
Xp2 PRE_B VPWR VPWR VPWR precharge
Xp3 PRE_B VPWR VPWR VPWR precharge
Xp4 PRE_B VPWR VPWR VPWR precharge
Xp5 PRE_B VPWR VPWR VPWR precharge
Xp6 PRE_B VPWR VPWR VPWR precharge
Xp7 PRE_B VPWR VPWR VPWR precharge
Xp8 PRE_B VPWR VPWR VPWR precharge
Xp9 PRE_B VPWR VPWR VPWR precharge
Xp10 PRE_B VPWR VPWR VPWR precharge
Xp11 PRE_B VPWR VPWR VPWR precharge
Xp12 PRE_B VPWR VPWR VPWR precharge
Xp13 PRE_B VPWR VPWR VPWR precharge
Xp14 PRE_B VPWR VPWR VPWR precharge
Xp15 PRE_B VPWR VPWR VPWR precharge
Xs1 SAE VPWR 0 d1 db1 VPWR 0 sense_amp
Xs2 SAE VPWR 0 d2 db2 VPWR 0 sense_amp
Xs3 SAE VPWR 0 d3 db3 VPWR 0 sense_amp
Xs4 SAE VPWR 0 d4 db4 VPWR 0 sense_amp
Xs5 SAE VPWR 0 d5 db5 VPWR 0 sense_amp
Xs6 SAE VPWR 0 d6 db6 VPWR 0 sense_amp
Xs7 SAE VPWR 0 d7 db7 VPWR 0 sense_amp
Xs8 SAE VPWR 0 d8 db8 VPWR 0 sense_amp
Xs9 SAE VPWR 0 d9 db9 VPWR 0 sense_amp
Xs10 SAE VPWR 0 d10 db10 VPWR 0 sense_amp
Xs11 SAE VPWR 0 d11 db11 VPWR 0 sense_amp
Xs12 SAE VPWR 0 d12 db12 VPWR 0 sense_amp
Xs13 SAE VPWR 0 d13 db13 VPWR 0 sense_amp
Xs14 SAE VPWR 0 d14 db14 VPWR 0 sense_amp
Xs15 SAE VPWR 0 d15 db15 VPWR 0 sense_amp
Cpre PRE_B 0 4.2f $ wire estimate, 16 columns at 2.6 um
Csae SAE 0 4.2f $ wire estimate, 16 columns at 2.6 um
.ends
Xcols_h pre_b_h sae_h vddh columns_hot
Xcols_c pre_b_c sae_c vddc columns_cold

* sensed returns into 1.8 V inputs
Csensed_h sensed_h 0 5f $ wire estimate, 50 um to the timing block
Csensed_c sensed_c 0 5f $ wire estimate, 50 um to the timing block
Xrx_h sensed_h 0 0 vdd vdd rx_h sky130_fd_sc_hd__inv_1
Xrx_c sensed_c 0 0 vdd vdd rx_c sky130_fd_sc_hd__inv_1

* output multiplexer
Xmux sel_h sel_c d_h db_h d_c db_c q vdd 0 output_mux
Cq q 0 10f

* written state: hot rows 0 to 3 hold 1 0 0 1, cold rows 4 to 15 hold 0 1 0 1 ...
.ic v(xcell_h0_q)={vhot} v(xcell_h0_qb)=0 v(xcell_h1_q)=0 v(xcell_h1_qb)={vhot}
.ic v(xcell_h2_q)=0 v(xcell_h2_qb)={vhot} v(xcell_h3_q)={vhot} v(xcell_h3_qb)=0
.ic v(xcell_c4.q)=0 v(xcell_c4.qb)={vdd} v(xcell_c5.q)={vdd} v(xcell_c5.qb)=0
.ic v(xcell_c6.q)=0 v(xcell_c6.qb)={vdd} v(xcell_c7.q)={vdd} v(xcell_c7.qb)=0
.ic v(xcell_c8.q)=0 v(xcell_c8.qb)={vdd} v(xcell_c9.q)={vdd} v(xcell_c9.qb)=0
.ic v(xcell_c10.q)=0 v(xcell_c10.qb)={vdd} v(xcell_c11.q)={vdd} v(xcell_c11.qb)=0
.ic v(xcell_c12.q)=0 v(xcell_c12.qb)={vdd} v(xcell_c13.q)={vdd} v(xcell_c13.qb)=0
.ic v(xcell_c14.q)=0 v(xcell_c14.qb)={vdd} v(xcell_c15.q)={vdd} v(xcell_c15.qb)=0
.ic v(xmux.true_n)={vdd} v(xmux.comp_n)=0 $ Q starts low

.control
save v(vdd) v(vddh) v(go_h) v(go_c) v(wl_h0) v(wl_h1) v(wl_c4) v(wl_c5) v(bl_h) v(blb_h) v(bl_c) v(blb_c) v(sae_h) v(sae_c) v(d_h) v(db_h) v(d_c) v(db_c) v(sensed_h) v(sensed_c) v(rx_h) v(rx_c) v(pre_b_h) v(pre_b_c) v(q) v(xcell_h0_q) v(xcell_h0_qb) v(xcell_c4.q) v(xcell_c4.qb) v(xcell_c5.q) v(xcell_c5.qb) v(xcell_h1_q) v(xcell_h1_qb)
tran 10p 45n
set wr_singlescale
set wr_vecnames
wrdata sense_column.txt v(vdd) v(vddh) v(go_h) v(go_c) v(wl_h0) v(wl_h1) v(wl_c4) v(wl_c5) v(bl_h) v(blb_h) v(bl_c) v(blb_c) v(sae_h) v(sae_c) v(d_h) v(db_h) v(d_c) v(db_c) v(sensed_h) v(sensed_c) v(rx_h) v(rx_c) v(pre_b_h) v(pre_b_c) v(q) v(xcell_h0_q) v(xcell_h0_qb) v(xcell_c4.q) v(xcell_c4.qb) v(xcell_c5.q) v(xcell_c5.qb) v(xcell_h1_q) v(xcell_h1_qb)
.endc
.end
