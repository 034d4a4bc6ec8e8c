* gate_inv4
.subckt gate_inv4 A Y VPWR VSS
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives a long control line
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-up
.ends
