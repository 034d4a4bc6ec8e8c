* bitline precharge and equalize
.subckt precharge PRE_B BL BLB VPWR
XMpull_bl BL PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores a full-swing bitline well inside half a cycle
XMpull_blb BLB PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores a full-swing bitline well inside half a cycle
XMequal BL PRE_B BLB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out what the pull-ups leave
.ends
