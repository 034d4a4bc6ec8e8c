* hot_rail_switch: VWL from VDDH on reads, from VDDW on hot writes, break before make
.subckt hot_rail_switch RAIL_W VWL VDDH VDDW VSS

* rail switches, n-wells on VDDW
XPH VWL GATE_H VDDH VDDW sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in series with a 4 um driver, back-biased
XPW VWL GATE_W VDDW VDDW sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the read switch

* Each NOR waits for the other switch's gate to be high, so both gates are never low together.
XI0 RAIL_W RAIL_W_B VDDW VSS gate_inv
XNH RAIL_W W_ON ON_H VDDW VSS gate_nor2
XNW RAIL_W_B H_ON ON_W VDDW VSS gate_nor2
XGH ON_H GATE_H VDDW VSS gate_inv4
XGW ON_W GATE_W VDDW VSS gate_inv4
XFH GATE_H H_ON VDDW VSS gate_inv
XFW GATE_W W_ON VDDW VSS gate_inv
.ends
