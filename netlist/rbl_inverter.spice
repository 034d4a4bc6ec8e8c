* rbl_inverter: skewed inverter on a read bitline, on VDDH; its threshold sits high so a discharging RBL trips it early
.subckt rbl_inverter IN OUT VPWR VSS
XMp OUT IN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times the NMOS: threshold near 0.6 of VDDH, so RBL needs the smaller part of its swing
XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, and standard threshold so the trip point stays high at the fast corners
.ends
