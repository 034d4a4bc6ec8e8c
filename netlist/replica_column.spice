* replica_column: dummy read column on VDDH with always-conducting stacks, whose skewed inverter times SAE
.subckt replica_column ROW_B ROW_OFF PRE_B SAE TRIP VPWR VNW VSS

* read driver and wordline: a quarter of the row's driver and wire. With the stacks' eight gates and four more it
* carries twelve read-port gates, not a quarter row's four, so it rises up to about 38 ps behind a row's wordline at
* ss_cold and sf_cold (read_port), a lag that the SAE timing takes in
XMdrive_p RWL ROW_B VPWR VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the row's read driver
XMdrive_n RWL ROW_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the replica wordline only has to fall within the low phase

* read wordline: four more read-port gates and a quarter of the wire
XMrow1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
XMrow4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port gate
Crwl RWL VSS 8.7f $ a quarter of a read wordline's wire estimate in hot_subarray_8t, with its share facing WWL, which is low on reads

* always-conducting stacks, eight cells' worth, so the replica crosses the threshold early and the chain to SAE
* lands just after a real column's crossing
XMstack_access1 RBL RWL STACK1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver1 STACK1 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access2 RBL RWL STACK2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver2 STACK2 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access3 RBL RWL STACK3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver3 STACK3 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access4 RBL RWL STACK4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver4 STACK4 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access5 RBL RWL STACK5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver5 STACK5 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access6 RBL RWL STACK6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver6 STACK6 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access7 RBL RWL STACK7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver7 STACK7 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail
XMstack_access8 RBL RWL STACK8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read access
XMstack_driver8 STACK8 VPWR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's read driver, gate at the rail

* dummy read bitline: three idle read ports and the wire
XMidle1 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
XMidle2 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
XMidle3 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read port junction
Crbl RBL VSS 1.8f $ a read bitline's wire estimate in hot_subarray_8t

* precharge, as the columns'
XMpre_line MID PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as rbl_sense
XMpre_sae RBL SAE MID VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as rbl_sense

* the columns' skewed inverter
XINV RBL TRIP VPWR VSS rbl_inverter
.ends
