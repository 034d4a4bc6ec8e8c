* wl_driver_dual: hot wordline inverter on the switched rail VWL
.subckt wl_driver_dual ROW_B WL VWL VDDW VSS
XP WL ROW_B VWL VDDW sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider than cold, 0.65 V back-bias on reads
XN WL ROW_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the cold driver
.ends
