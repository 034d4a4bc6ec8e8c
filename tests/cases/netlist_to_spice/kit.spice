* Two-cell library in the kit's format, for the converter's tests

.subckt test__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt test__dff_1 CLK D VGND VNB VPB VPWR
+ Q
X0 a_1# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q a_1# D VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt test__buf_2 A VGND VNB VPB VPWR X
Xstage0 A VGND VNB VPB VPWR mid test__inv_1
Xstage1 mid VGND VNB VPB VPWR X test__inv_1
.ends

.subckt test__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
