* hot sense amplifier, StrongARM latch on VDDH
.subckt sense_amp_hot SAE BL BLB D DB VPWR VSS

* clocked tail and input pair
XMtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a little wider than one input, so the tail leaves the pair most of the headroom
XMin_bl X_BL BL TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ minimum length, so the pair pulls its side down promptly on 1.33 V with slow NMOS at 0 C; narrow for energy and kick
XMin_blb X_BLB BLB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ minimum length, so the pair pulls its side down promptly on 1.33 V with slow NMOS at 0 C; narrow for energy and kick

* cross-coupled latch
XMn_bl OUT_BL OUT_BLB X_BL VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short and a little wider, pulls its output down on 1.33 V with slow NMOS at 0 C; its mismatch is the second offset term
XMn_blb OUT_BLB OUT_BL X_BLB VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short and a little wider, pulls its output down on 1.33 V with slow NMOS at 0 C; its mismatch is the second offset term
XMp_bl OUT_BL OUT_BLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the winning side high
XMp_blb OUT_BLB OUT_BL VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the winning side high

* reset while SAE is low
XMreset_out_bl OUT_BL SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within the precharge phase
XMreset_out_blb OUT_BLB SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within the precharge phase
XMreset_x_bl X_BL SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the pair's drains so no history is left
XMreset_x_blb X_BLB SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the pair's drains so no history is left

* outputs, low in reset
XMd_p D OUT_BL VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 um multiplexer gate and the sensed detector
XMd_n D OUT_BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdb_p DB OUT_BLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 um multiplexer gate and the sensed detector
XMdb_n DB OUT_BLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
