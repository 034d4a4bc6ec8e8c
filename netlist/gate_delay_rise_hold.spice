* gate_delay_rise_hold
* A gate_delay_rise with a shorter pull-up, for the hold chain's shorter delay.
.subckt gate_delay_rise_hold A Y VPWR VSS
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the rising delay
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.51 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, pulls the light output back after the kick
.ends
