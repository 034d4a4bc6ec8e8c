* wl_driver_8t: read wordline on VDDH and write wordline on VDDW for one hot row
.subckt wl_driver_8t ROW_B ROW_OFF RAIL_W_B WWL RWL VDDH VDDW VSS

* read driver
XPread RWL ROW_B VDDH VDDW sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the 6T hot driver: 45 fF of read wordline from 1.33 V with 0.65 V of back-bias at sf_cold
XNread RWL ROW_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 6T hot driver, on its own early gate

* write driver
XPwrite_row WRITE_SOURCE ROW_B VDDW VDDW sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the rail device, so twice the width that a write with 2 ns of slack needs
XPwrite_rail WWL RAIL_W_B WRITE_SOURCE VDDW sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the row device
XNwrite_row WWL ROW_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on ROW_OFF, early, so ROW_B rising cannot lift WWL
XNwrite_rail WWL RAIL_W_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds WWL low on reads, when ROW_B falls but RAIL_W is low
.ends
