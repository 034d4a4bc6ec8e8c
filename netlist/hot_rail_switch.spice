* hot_rail_switch: VWL from VDDH on reads, from VDDW on hot writes, break before make
.subckt hot_rail_switch RAIL_W VWL VDDH VDDW VSS

* rail switches, n-wells on VDDW
XPH VWL GATE_H VDDH VDDW sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with an 8 um driver on every read, back-biased
XPW VWL GATE_W VDDW VDDW sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the rail has the half cycle before the wordline to settle

* Each NOR waits for the other switch's gate to be high, so both gates are never low together.
XI0 RAIL_W RAIL_W_B VDDW VSS gate_inv
XNH RAIL_W W_ON ON_H VDDW VSS gate_nor2
XNW RAIL_W_B H_ON ON_W VDDW VSS gate_nor2
XFH GATE_H H_ON VDDW VSS gate_inv
XFW GATE_W W_ON VDDW VSS gate_inv

* Switch gate drivers. The pull-ups are long so a switch turns off over about half a nanosecond:
* a fast edge couples through the switch's gate into VWL while both switches are off, and lifted
* VWL 0.16 V above VDDW. The pull-downs stay wide so a switch turns on promptly.
XGH_p GATE_H ON_H VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off edge
XGH_n GATE_H ON_H VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ prompt turn-on
XGW_p GATE_W ON_W VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off edge
XGW_n GATE_W ON_W VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ prompt turn-on

* VWL reservoir
XCVWL VSS VWL VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF, takes what the gate edges still couple in and holds VWL up while a read wordline rises
.ends
