* cold region control on VDDC
.subckt region_control_cold PRE_REQ GO SENSE_D SENSE_DB PRE_B SAE SENSED VPWR VSS

* precharge line driver
XMpre1_p PRE1 PRE_REQ VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage
XMpre1_n PRE1 PRE_REQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage
XMpre2_p PRE2 PRE1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about 3
XMpre2_n PRE2 PRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper of about 3
XMpre3_p PRE_B PRE2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 48 precharge gates and 42 um of line
XMpre3_n PRE_B PRE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the precharge on at the clock rise

* sense timer, its delay set by one long pull-down
XMt1_p T1 GO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast recovery
XMt1_n T1 GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, SAE about 0.1 ns past the wordline's 50% point at sf_cold and fs_hot
XMt2_p T2 T1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise
XMt2_n T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* GO gates the delayed edge, so SAE falls as soon as GO does
XMgate_pa SAE_B GO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path
XMgate_pb SAE_B T2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path
XMgate_na SAE_B GO GATE_N VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series into the line driver
XMgate_nb GATE_N T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series into the line driver

* sense enable line driver
XMsae_p SAE SAE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 latch tails and resets plus 42 um of line, keeps the SAE time that 2 um tails had with 4 um
XMsae_n SAE SAE_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the amplifiers promptly

* sensed return from column 0
XMdone_pa DONE1 SENSE_D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMdone_pb DONE_B SENSE_DB DONE1 VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMdone_na DONE_B SENSE_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the amplifier
XMdone_nb DONE_B SENSE_DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the amplifier
XMsensed_p SENSED DONE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ line back to the timing block
XMsensed_n SENSED DONE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ line back to the timing block
.ends
