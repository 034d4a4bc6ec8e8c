* cold region 6T bitcell, 1.8 V rail
.subckt bitcell_cold BL BLB WL VDDC VSS

* cross-coupled pair
XMpullup_q Q QB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up so the bitline wins a write
XMpullup_qb QB Q VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up so the bitline wins a write
XMdriver_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access widths (beta 2) for read stability at 1.8 V
XMdriver_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access widths (beta 2) for read stability at 1.8 V

* access devices
XMaccess_q BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low bitline load
XMaccess_qb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low bitline load

.ends
