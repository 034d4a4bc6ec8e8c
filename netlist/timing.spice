* timing: access phase, precharge-then-wordline order, wordline pulse and write timer
.subckt timing CLK ACC_H ACC_C WR SENSED_H SENSED_C PRE_REQ_H PRE_REQ_C WLEN WEN_H WEN_C GO_H GO_C VDD VSS

* Clock buffer, PHASE high while CLK is low. PHASE reaches four gates of this block only, so a plain
* inverter drives it.
XC1 CLK CLK1 VDD VSS gate_inv
XC2 CLK1 CLK2 VDD VSS gate_inv
XC3 CLK2 PHASE VDD VSS gate_inv

* precharge release
XPH PHASE ACC_H PRE_REQ_H VDD VSS gate_nand2
XPC PHASE ACC_C PRE_REQ_C VDD VSS gate_nand2

* wordline delay behind the precharge release
XD1 PHASE PD1 VDD VSS gate_inv
XD2 PD1 PHASE_D VDD VSS gate_inv

* START rises late and falls early, with the clock
XS1 PHASE PHASE_D START_B VDD VSS gate_nand2
XS2 START_B START VDD VSS gate_inv

* access and write decode
XA1 ACC_H ACC_C ACC_B VDD VSS gate_nor2
XA2 ACC_B ACC VDD VSS gate_inv
XW1 WR WR_B VDD VSS gate_inv

* Write timer, three write times at fs_hot past the wordline. WR gates its input, so its long stages
* stand still on reads. A long stage kicks charge into its output as its input switches: the long gates
* of the next stage soak it up behind the first two stages, the last stage has a wide pull-down for its
* light output, and the small NAND slows the edge into the first stage. Every node stays within 0.43 V
* of the rails at every corner in the timing_chain bench.
XT0 PHASE_D WR PHASE_WR_B VDD VSS gate_nand2_small
XT1 PHASE_WR_B T1 VDD VSS gate_delay
XT2 T1 T2 VDD VSS gate_delay_long
XT3 T2 PHASE_W VDD VSS gate_delay_rise
XT9 WR PHASE_W WDONE_B VDD VSS gate_nand2
XT10 WDONE_B WDONE VDD VSS gate_inv

* end of the pulse
XE1 SENSED_H SENSED_C WDONE DONE_B VDD VSS gate_nor3_sense

* wordline enable
XL1 START ACC DONE_B WLEN_B VDD VSS gate_nand3
XL2 WLEN_B WLEN VDD VSS gate_inv4

* Write enables rise with PHASE_D, a few gates ahead of the wordline, so the driven bitline is mostly
* low before the cell opens and the cell pulls its far bitline down far less. They fall two delay stages
* after the wordline enable, so that the write drivers hold the low bitline until the wordline is
* down (it falls 0.5 to 1.0 ns after WLEN). The hold chain runs on writes only.
XH PHASE_D WR DONE_B WRITE_B VDD VSS gate_nand3
XH0 WLEN WR WLEN_WR_B VDD VSS gate_nand2_small
XH1 WLEN_WR_B WH1 VDD VSS gate_delay
XH2 WH1 WLEN_D_B VDD VSS gate_delay_rise_hold
XH4 WRITE_B WLEN_D_B WLEN_W VDD VSS gate_nand2
XWH WLEN_W WR ACC_H WEN_H_B VDD VSS gate_nand3
XWH2 WEN_H_B WEN_H VDD VSS gate_inv4
XWC WLEN_W WR ACC_C WEN_C_B VDD VSS gate_nand3
XWC2 WEN_C_B WEN_C VDD VSS gate_inv4

* sense go, held through the low phase so the amplifiers keep their result
XGH START ACC_H WR_B GO_H_B VDD VSS gate_nand3
XGH2 GO_H_B GO_H VDD VSS gate_inv
XGC START ACC_C WR_B GO_C_B VDD VSS gate_nand3
XGC2 GO_C_B GO_C VDD VSS gate_inv
.ends
