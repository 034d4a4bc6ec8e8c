hot 8T read port, one read of row 0 against the replica-timed sense enable

* Row 0's decoder row is not a cell of its own, so its file comes in whole. The deck reads within 3.0 ps of
* one with every cell, sense stage and timing gate whole, on the pessimistic side but for 0.2 ps at sf_cold
* (runs port_full_* against port_v6_*).
.include $ROOT/netlist/row_decoder.spice

* matrix solver and integration
.option klu method=gear

* supplies
Vvdd vdd 0 {vdd}
Vvddw vddw 0 {vdd}
Vvddh vddh 0 {vhot}

* The timing block's read path from its PHASE buffer, whose input falls 0.1 ns in as the clock does.
* Its other gates on PHASE, START and WLEN stay as loads. DONE_B is held high, so the wordline stays up
* and a late crossing is still timed.
Vclock clock 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
Xphase clock phase vdd 0 gate_inv4
Xprecharge_request phase vdd pre_req vdd 0 gate_nand2
Xprecharge_request_cold phase 0 pre_req_cold vdd 0 gate_nand2
Xphase_delay1 phase phase_delay1 vdd 0 gate_inv
Xphase_delay2 phase_delay1 phase_delay vdd 0 gate_inv
Xstart_b phase phase_delay start_b vdd 0 gate_nand2
Xstart start_b start vdd 0 gate_inv
Xwlen_b start vdd vdd wlen_b vdd 0 gate_nand3
Xwlen wlen_b wlen vdd 0 gate_inv4
Xgo_b start vdd vdd go_b vdd 0 gate_nand3
Xgo go_b go vdd 0 gate_inv
Xgo_cold_b start 0 vdd go_cold_b vdd 0 gate_nand3
Xwrite_wlen_b wlen 0 write_wlen_b vdd 0 gate_nand2

* wire estimates, as in quesp_8t
Cwlen wlen 0 3f
Cgo go 0 3f
Cpre_req pre_req 0 3f

* Row 0 through the predecoder's NAND3 and the row's NOR2 and inverters, address 0. The other three NAND3s
* load WLEN and the other three hot rows' NOR2s load PB_B0.
Xaddress3 0 a3_b vdd 0 gate_inv
Xaddress2 0 a2_b vdd 0 gate_inv
Xpredecode a3_b a2_b wlen pb_b0 vdd 0 gate_nand3
Xpredecode1 a3_b 0 wlen pb_b1 vdd 0 gate_nand3
Xpredecode2 0 a2_b wlen pb_b2 vdd 0 gate_nand3
Xpredecode3 0 0 wlen pb_b3 vdd 0 gate_nand3
Xrow 0 pb_b0 row_b0 row_off0 vdd 0 row_decoder_row
Xrow1 vdd pb_b0 row1 vdd 0 gate_nor2
Xrow2 vdd pb_b0 row2 vdd 0 gate_nor2
Xrow3 vdd pb_b0 row3 vdd 0 gate_nor2

* wire estimates, as in quesp_8t
Cpb_b0 pb_b0 0 5.44f
Crow_b0 row_b0 0 0.5f
Crow_off0 row_off0 0 0.5f

* row 0's drivers and wordline wires, as in hot_subarray_8t
Xdriver row_b0 row_off0 vddw wwl0 rwl0 vddh vddw 0 wl_driver_8t
Cwwl0 wwl0 0 27.3f
Crwl0 rwl0 0 27.3f
Cwwl0_rwl0 wwl0 rwl0 7.55f

* The selected cells are whole, and every other cell is its read stack alone, with its driver's gate
* on the stored QB.
.subckt read_stack RBL RWL QB
XMaccess RBL RWL READ 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read access
XMdriver READ QB 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read driver
.ends

* Column 0 reads a 0, so its RBL falls. The cells below it hold 1 and leak nothing into it.
Xc0_0 vddh vddh rbl0 wwl0 rwl0 c0_0_q c0_0_qb vddh 0 bitcell_hot_8t
Xc0_1 rbl0 0 0 read_stack
Xc0_2 rbl0 0 0 read_stack
Xc0_3 rbl0 0 0 read_stack
Crbl0 rbl0 0 1.8f
Xsense0 pre_b sae rbl0 d0 db0 vddh 0 rbl_sense
Cd0 d0 0 2f
Cdb0 db0 0 2f

* Column 15 reads a 1, so its RBL is held. The cells below it hold 0, and their off stacks pull it down.
Xc15_0 vddh vddh rbl15 wwl0 rwl0 c15_0_q c15_0_qb vddh 0 bitcell_hot_8t
Xc15_1 rbl15 0 vddh read_stack
Xc15_2 rbl15 0 vddh read_stack
Xc15_3 rbl15 0 vddh read_stack
Crbl15 rbl15 0 1.8f
Xsense15 pre_b sae rbl15 d15 db15 vddh 0 rbl_sense
Cd15 d15 0 2f
Cdb15 db15 0 2f

* The other 14 cells of row 0 hold 0, so every read port on RWL conducts. Their RBLs stay at VDDH.
Xc1_0 vddh rwl0 vddh read_stack
Xc2_0 vddh rwl0 vddh read_stack
Xc3_0 vddh rwl0 vddh read_stack
Xc4_0 vddh rwl0 vddh read_stack
Xc5_0 vddh rwl0 vddh read_stack
Xc6_0 vddh rwl0 vddh read_stack
Xc7_0 vddh rwl0 vddh read_stack
Xc8_0 vddh rwl0 vddh read_stack
Xc9_0 vddh rwl0 vddh read_stack
Xc10_0 vddh rwl0 vddh read_stack
Xc11_0 vddh rwl0 vddh read_stack
Xc12_0 vddh rwl0 vddh read_stack
Xc13_0 vddh rwl0 vddh read_stack
Xc14_0 vddh rwl0 vddh read_stack

* region control with its replica column
Xcontrol pre_req go 0 d0 db0 pre_b wpre_b sae sensed vdd vddh 0 region_control_hot_8t

* wire estimates, as in quesp_8t
Cpre_b pre_b 0 4.16f
Csae sae 0 4.16f
Cwpre_b wpre_b 0 4.16f
Csensed sensed 0 3f

* The other 14 sense stages as the charge that their gates take over a full rise, at the corner where it
* is least (3.16 fF a stage on SAE at ss_cold, 0.76 fF on PRE_B at sf_cold, run port_scratch/cap_*). The
* lighter line brings SAE early, which is the pessimistic side.
Csae_stages sae 0 44.2f
Cpre_b_stages pre_b 0 10.6f

* sense threshold, a copy of the skewed inverter with its input on its output
Xthreshold vm vm vddh 0 rbl_inverter

* stored words
.ic v(c0_0_q)=0 v(c0_0_qb)={vhot} v(c15_0_q)={vhot} v(c15_0_qb)=0

.control
save vddh sae vm rbl0 rbl15 xsense0.low_b rwl0 xcontrol.xrep.rwl xcontrol.xrep.rbl xcontrol.trip
tran 10p 1.8n

* crossings, the threshold taken from the copy at the sense enable
meas tran rail find v(vddh) at=1n > /dev/null
let half = rail / 2
meas tran enable when v(sae)=$&half rise=1 > /dev/null
meas tran threshold find v(vm) at=$&enable > /dev/null
meas tran crossing when v(rbl0)=$&threshold fall=1 > /dev/null
meas tran inverter when v(xsense0.low_b)=$&half rise=1 > /dev/null
meas tran low find v(rbl0) at=$&enable > /dev/null
meas tran high find v(rbl15) at=$&enable > /dev/null
meas tran wordline when v(rwl0)=$&half rise=1 > /dev/null
meas tran replica_wordline when v(xcontrol.xrep.rwl)=$&half rise=1 > /dev/null
meas tran replica_crossing when v(xcontrol.xrep.rbl)=$&threshold fall=1 > /dev/null
meas tran trip when v(xcontrol.trip)=$&half rise=1 > /dev/null

* the race and the margins at the sense enable, then where the time goes
let threshold_to_sae_ps = (enable - crossing) * 1e12
let inverter_to_sae_ps = (enable - inverter) * 1e12
let margin_low_mv = (threshold - low) * 1e3
let margin_high_mv = (high - threshold) * 1e3
let threshold_mv = threshold * 1e3
let replica_wordline_lag_ps = (replica_wordline - wordline) * 1e12
let column_rbl_ps = (crossing - wordline) * 1e12
let replica_rbl_ps = (replica_crossing - replica_wordline) * 1e12
let trip_to_sae_ps = (enable - trip) * 1e12
echo "threshold_to_sae_ps = $&threshold_to_sae_ps"
echo "inverter_to_sae_ps = $&inverter_to_sae_ps"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
echo "threshold_mv = $&threshold_mv"
echo "replica_wordline_lag_ps = $&replica_wordline_lag_ps"
echo "column_rbl_ps = $&column_rbl_ps"
echo "replica_rbl_ps = $&replica_rbl_ps"
echo "trip_to_sae_ps = $&trip_to_sae_ps"
.endc
.end
