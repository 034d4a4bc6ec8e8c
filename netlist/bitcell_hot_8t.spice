* hot region 8T bitcell, 1.4 V rail, with a separate read port
.subckt bitcell_hot_8t WBL WBLB RBL WWL RWL Q QB VDDH VSS

* cross-coupled pair
XMpullup_q Q QB VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the write bitline still wins by far at fs_hot
XMpullup_qb QB Q VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the write bitline still wins by far at fs_hot
XMdriver_q Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access width (beta 1): no read opens the storage nodes
XMdriver_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access width (beta 1): no read opens the storage nodes

* write port
XMaccess_q WBL WWL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width the model covers
XMaccess_qb WBLB WWL QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width the model covers

* read port, RBL falls when the cell holds 0
XMread_access RBL RWL READ VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access widths, the read current that RWL and the sense timing are designed for
XMread_driver READ QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access widths, the read current that RWL and the sense timing are designed for
.ends
