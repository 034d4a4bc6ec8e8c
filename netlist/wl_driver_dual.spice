* wl_driver_dual: hot wordline inverter on the switched rail VWL
.subckt wl_driver_dual ROW_B WL VWL VDDW VSS
XP WL ROW_B VWL VDDW sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls from 1.33 V with 0.65 V of back-bias at sf_cold, so it is wide to keep up with the cold driver
XN WL ROW_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the cold driver
.ends
