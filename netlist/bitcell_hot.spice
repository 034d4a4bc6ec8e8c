* hot region 6T bitcell, 1.4 V rail
.subckt bitcell_hot BL BLB WL Q QB VDDH VSS
* The storage nodes are ports, so the drawn array and its schematic name them alike (xc0_0_q) and a
* bench can start both from the same stored word.

* cross-coupled pair
XMpullup_q Q QB VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up so the bitline wins a write at fs_hot
XMpullup_qb QB Q VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up so the bitline wins a write at fs_hot
XMdriver_q Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three access widths (beta 3) for read SNM at sf_cold
XMdriver_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three access widths (beta 3) for read SNM at sf_cold

* access devices
XMaccess_q BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width the model covers
XMaccess_qb BLB WL QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width the model covers

.ends
