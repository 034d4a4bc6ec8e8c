* rbl_inverter: skewed inverter on a read bitline, on VDDH; its threshold sits high so a discharging RBL trips it early
.subckt rbl_inverter IN OUT VPWR VSS
XMp OUT IN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the NMOS: threshold near 0.6 of VDDH, so RBL needs the smaller part of its swing
XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, and standard threshold so the trip point stays high at the fast corners
.ends
