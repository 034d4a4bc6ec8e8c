* wl_driver: cold wordline inverter on VDDC
.subckt wl_driver ROW_B WL VDDC VSS
XP WL ROW_B VDDC VDDC sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 25 fF wordline in about 0.2 ns
XN WL ROW_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall may be slower than rise
.ends
