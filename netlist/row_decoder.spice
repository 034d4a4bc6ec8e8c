* row_decoder: NOR2 final decode and an inverter for each row
* Hot rows give the driver's pull-down its own gate signal from a small inverter on the NOR output. It
* rises well ahead of ROW_B, so the pull-down holds the wordline while the pull-up's gate charge comes off.
.subckt row_decoder_row PA_B PB_B ROW_B ROW_OFF VDD VSS
XPA M PA_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, rise near the fall
XPB ROW PB_B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, rise near the fall
XNA ROW PA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNB ROW PB_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI ROW_B ROW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the driver off
XNI ROW_B ROW VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall starts the wordline, into a 16 um hot driver gate
XPO ROW_OFF ROW VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast rise into the 1 um pull-down gate only; wider loads ROW and slows ROW_B
XNO ROW_OFF ROW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the NOR output light; ROW_OFF falls up to 28 ps after ROW_B, so the two devices fight briefly as the row opens
.ends

* Cold rows turn their driver off through a slow ROW_B edge. A fast edge couples through the driver's
* pull-up gate before its pull-down conducts and kicked the cold wordline about 50 mV above VDDC.
.subckt row_decoder_row_cold PA_B PB_B ROW_B VDD VSS
XPA M PA_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, rise near the fall
XPB ROW PB_B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, rise near the fall
XNA ROW PA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNB ROW PB_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI ROW_B ROW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, so the pull-down takes the wordline before the pull-up's gate charge lifts it above VDDC
XNI ROW_B ROW VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall starts the wordline
.ends

.subckt row_decoder PA_B0 PA_B1 PA_B2 PA_B3 PB_B0 PB_B1 PB_B2 PB_B3 ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15 ROW_OFF0 ROW_OFF1 ROW_OFF2 ROW_OFF3 VDD VSS
* hot rows
XR0 PA_B0 PB_B0 ROW_B0 ROW_OFF0 VDD VSS row_decoder_row
XR1 PA_B1 PB_B0 ROW_B1 ROW_OFF1 VDD VSS row_decoder_row
XR2 PA_B2 PB_B0 ROW_B2 ROW_OFF2 VDD VSS row_decoder_row
XR3 PA_B3 PB_B0 ROW_B3 ROW_OFF3 VDD VSS row_decoder_row

* cold rows
XR4 PA_B0 PB_B1 ROW_B4 VDD VSS row_decoder_row_cold
XR5 PA_B1 PB_B1 ROW_B5 VDD VSS row_decoder_row_cold
XR6 PA_B2 PB_B1 ROW_B6 VDD VSS row_decoder_row_cold
XR7 PA_B3 PB_B1 ROW_B7 VDD VSS row_decoder_row_cold
XR8 PA_B0 PB_B2 ROW_B8 VDD VSS row_decoder_row_cold
XR9 PA_B1 PB_B2 ROW_B9 VDD VSS row_decoder_row_cold
XR10 PA_B2 PB_B2 ROW_B10 VDD VSS row_decoder_row_cold
XR11 PA_B3 PB_B2 ROW_B11 VDD VSS row_decoder_row_cold
XR12 PA_B0 PB_B3 ROW_B12 VDD VSS row_decoder_row_cold
XR13 PA_B1 PB_B3 ROW_B13 VDD VSS row_decoder_row_cold
XR14 PA_B2 PB_B3 ROW_B14 VDD VSS row_decoder_row_cold
XR15 PA_B3 PB_B3 ROW_B15 VDD VSS row_decoder_row_cold
.ends
