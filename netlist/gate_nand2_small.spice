* gate_nand2_small
* Minimum devices, so PHASE_D and WLEN carry less gate and the first delay stage sees a slower edge.
.subckt gate_nand2_small A B Y VPWR VSS
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, minimum
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, minimum
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, minimum
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, minimum
.ends
