* predecoder: NAND2 on A[1:0], NAND3 on A[3:2] with the wordline enable
.subckt predecoder A3 A2 A1 A0 WLEN PA_B0 PA_B1 PA_B2 PA_B3 PB_B0 PB_B1 PB_B2 PB_B3 VDD VSS

* address complements
XI0 A0 A0_B VDD VSS gate_inv
XI1 A1 A1_B VDD VSS gate_inv
XI2 A2 A2_B VDD VSS gate_inv
XI3 A3 A3_B VDD VSS gate_inv

* low pair, one of four
XA0 A1_B A0_B PA_B0 VDD VSS gate_nand2
XA1 A1_B A0 PA_B1 VDD VSS gate_nand2
XA2 A1 A0_B PA_B2 VDD VSS gate_nand2
XA3 A1 A0 PA_B3 VDD VSS gate_nand2

* high pair, gated so that no wordline rises outside the pulse
XB0 A3_B A2_B WLEN PB_B0 VDD VSS gate_nand3
XB1 A3_B A2 WLEN PB_B1 VDD VSS gate_nand3
XB2 A3 A2_B WLEN PB_B2 VDD VSS gate_nand3
XB3 A3 A2 WLEN PB_B3 VDD VSS gate_nand3
.ends
