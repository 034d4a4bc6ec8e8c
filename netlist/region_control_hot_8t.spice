* region_control_hot_8t: hot region control of the 8T build, with SAE timed by a replica read column
.subckt region_control_hot_8t PRE_REQ GO WEN SENSE_D SENSE_DB PRE_B WPRE_B SAE SENSED VDD VPWR VSS

* read bitline precharge line driver
XMpre1_p PRE1 PRE_REQ VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage
XMpre1_n PRE1 PRE_REQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage
XMpre2_p PRE2 PRE1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about three
XMpre2_n PRE2 PRE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper of about three
XMpre3_p PRE_B PRE2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 17 series precharge gates and the line, released within the high phase
XMpre3_n PRE_B PRE2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the RBL precharges on at the clock fall, ahead of RWL

* write bitline precharge line driver, off while WEN is high. It runs on VDD, which holds the VDDH precharge
* PMOS off all the harder, and at sf_cold its slow PMOS on VDDH left WWL only 77 ps behind.
XMwpre1_p WPRE1 WEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 4 um stage
XMwpre1_n WPRE1 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the 4 um stage
XMwpre2_p WPRE_B WPRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns 16 precharges off well ahead of WWL
XMwpre2_n WPRE_B WPRE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge back on within the high phase

* replica row select on VDD, a copy of the predecoder NAND3, the row NOR2 and the row inverters
XMsel_pa SEL_B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as gate_nand3
XMsel_pb SEL_B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as gate_nand3
XMsel_pc SEL_B GO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as gate_nand3
XMsel_na SEL_B VDD SEL1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as gate_nand3
XMsel_nb SEL1 VDD SEL2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as gate_nand3
XMsel_nc SEL2 GO VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as gate_nand3, GO in the predecoder's WLEN place
Csel SEL_B VSS 5.4f $ wire estimate, predecode line over 16 rows
XMsel_load1_p VDD SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2 input of another row
XMsel_load1_n VSS SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 input of another row
XMsel_load2_p VDD SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2 input of another row
XMsel_load2_n VSS SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 input of another row
XMsel_load3_p VDD SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2 input of another row
XMsel_load3_n VSS SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 input of another row
XMrow_pa ROW_M VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the row NOR2
XMrow_pb ROW SEL_B ROW_M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the row NOR2
XMrow_na ROW VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the row NOR2
XMrow_nb ROW SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the row NOR2
Crow ROW VSS 0.5f $ wire estimate
XMrow_b_p ROW_B ROW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the row inverter
XMrow_b_n ROW_B ROW VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the row inverter
XMrow_off_p ROW_OFF ROW VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the row's ROW_OFF inverter
XMrow_off_n ROW_OFF ROW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the row's ROW_OFF inverter

* replica read column, its driver's n-well on VDD as the row drivers' is on VDDW
XREP ROW_B ROW_OFF PRE_B SAE TRIP VPWR VDD VSS replica_column

* GO gates the replica's edge, so SAE falls as soon as GO does
XMgate_pa SAE_B GO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path
XMgate_pb SAE_B TRIP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path
XMgate_na SAE_B TRIP GATE_N VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so TRIP pulls SAE_B down through the 20 um gate quickly
XMgate_nb GATE_N GO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so TRIP pulls SAE_B down through the 20 um gate quickly

* sense enable line driver
XMsae_p SAE SAE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ SAE on 17 sense stages and the line, its rise is most of the replica-to-SAE time at sf_cold
XMsae_n SAE SAE_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SAE falls within the high phase

* sensed return from column 0
XMdone_pa DONE1 SENSE_D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMdone_pb DONE_B SENSE_DB DONE1 VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMdone_na DONE_B SENSE_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
XMdone_nb DONE_B SENSE_DB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
XMsensed_p SENSED DONE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ line back to the timing block
XMsensed_n SENSED DONE_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ line back to the timing block
.ends
