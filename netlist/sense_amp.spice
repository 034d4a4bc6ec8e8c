* cold sense amplifier, StrongARM latch on VDDC
.subckt sense_amp SAE BL BLB D DB VPWR VSS

* clocked tail and input pair
XMtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as the pair, so the tail leaves the pair most of the headroom
XMin_bl X_BL BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 um2 of gate, offset sigma up to 44 mV against a 769 mV least split
XMin_blb X_BLB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 um2 of gate, offset sigma up to 44 mV against a 769 mV least split

* cross-coupled latch
XMn_bl OUT_BL OUT_BLB X_BL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.30 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, its mismatch is the second offset term
XMn_blb OUT_BLB OUT_BL X_BLB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.30 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, its mismatch is the second offset term
XMp_bl OUT_BL OUT_BLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the winning side high
XMp_blb OUT_BLB OUT_BL VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the winning side high

* reset while SAE is low
XMreset_out_bl OUT_BL SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within the precharge phase
XMreset_out_blb OUT_BLB SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within the precharge phase
XMreset_x_bl X_BL SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the pair's drains so no history is left
XMreset_x_blb X_BLB SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the pair's drains so no history is left

* outputs, low in reset
XMd_p D OUT_BL VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.96 um multiplexer gate and the sensed detector
XMd_n D OUT_BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdb_p DB OUT_BLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.96 um multiplexer gate and the sensed detector
XMdb_n DB OUT_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
