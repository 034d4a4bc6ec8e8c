* gate_delay_long
.subckt gate_delay_long A Y VPWR VSS
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, load of the stage before
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.71 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the falling delay
.ends
