* wl_driver_dual: hot wordline inverter on the switched rail VWL
.subckt wl_driver_dual ROW_B ROW_OFF WL VWL VDDW VSS
XP WL ROW_B VWL VDDW sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls 45 fF of drawn wordline from 1.33 V with 0.65 V of back-bias, so it is wide to settle within the read pulse at sf_cold
XN WL ROW_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the cold driver, on its own gate so it is on before the pull-up lets go
.ends
