* replica_column: dummy read column on VDDH with an always-conducting stack, whose skewed inverter times SAE
.subckt replica_column ROW_B ROW_OFF PRE_B SAE TRIP VPWR VNW VSS

* read driver, a copy of the row's
XMdrive_p RWL ROW_B VPWR VNW sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the row's read driver
XMdrive_n RWL ROW_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the row's read driver

* read wordline: the other 15 read ports of a row, all conducting, and the wire
XMrow1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow5 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow6 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow7 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow8 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow9 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow10 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow11 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow12 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow13 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow14 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow15 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
Crwl RWL VSS 34.8f $ a read wordline's wire estimate in hot_subarray_8t, its share facing WWL included since WWL is low on reads

* always-conducting stack
XMstack_access RBL RWL STACK VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read access
XMstack_driver STACK VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read driver, gate at the rail

* dummy read bitline: three idle read ports and the wire
XMidle1 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
XMidle2 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
XMidle3 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
Crbl RBL VSS 1.8f $ a read bitline's wire estimate in hot_subarray_8t

* precharge, as the columns'
XMpre_line MID PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rbl_sense
XMpre_sae RBL SAE MID VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rbl_sense

* the columns' skewed inverter
XINV RBL TRIP VPWR VSS rbl_inverter
.ends
