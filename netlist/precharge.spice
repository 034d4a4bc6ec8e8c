* bitline precharge and equalize, with a cross-coupled keeper that holds the high bitline of a write
.subckt precharge PRE_B BL BLB VPWR
XMpull_bl BL PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores a full-swing bitline well inside half a cycle
XMpull_blb BLB PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores a full-swing bitline well inside half a cycle
XMequal BL PRE_B BLB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out what the pull-ups leave
* keeper: on only once the other bitline is below VPWR by a threshold, so it is off through the read split
XMkeep_bl BL BLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outruns the written cell's read current at ff 0 C 1.62 V once the driven side is low
XMkeep_blb BLB BL VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outruns the written cell's read current at ff 0 C 1.62 V once the driven side is low
.ends
