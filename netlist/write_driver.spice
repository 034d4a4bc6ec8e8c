* write_driver: NMOS pull-downs behind tri-state inverters, gates clamped low when idle
.subckt write_driver WEN DIN BL BLB VDD VSS

* enable and data complements
XPE WEN_B WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local enable inverter, minimum: its rising edge ends a write whose wordline is already down
XNE WEN_B WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local enable inverter
XPD DIN_B DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: DIN settles half a cycle before the write
XND DIN_B DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local data inverter

* Pull-down gates: GATE_BL high for a 0, GATE_BLB high for a 1. Only one of the two tri-state inverters
* drives high in a write, so they share their enable devices, which halves the gate on WEN and WEN_B.
XPE_S P_EN WEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, drives one 1.5 um gate
XNE_S N_EN WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls a gate low for the other data value
XP1D GATE_BL DIN P_EN VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, drives one 1.5 um gate
XN1D GATE_BL DIN N_EN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate low for the other data value
XP2D GATE_BLB DIN_B P_EN VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, drives one 1.5 um gate
XN2D GATE_BLB DIN_B N_EN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate low for the other data value
XC1 GATE_BL WEN_B CL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp switch, minimum: the write enable drives only its gate
XC2 GATE_BLB WEN_B CL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp switch, minimum: the write enable drives only its gate

* shared clamp resistor, always on: the pull-down's gate falls in about 0.5 ns (90 to 10%, tt), so
* its channel charge drains to VSS and not into the bitline; its gate sits on VDD and never switches,
* so the write enable does not charge a long gate on every write
XCR CL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: sets the fall rate

* bitline pull-downs
XNBL BL GATE_BL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ beats the cold pull-up and 8 fF in 0.2 ns
XNBLB BLB GATE_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ beats the cold pull-up and 8 fF in 0.2 ns
.ends
