hot cell read butterfly at 1.33 V

* read bias, fixed for every corner
Vrail rail 0 1.33
Vwordline wordline 0 1.33
Vbitline bitline 0 1.33

* Each instance gives one half of the butterfly, so the halves draw independent
* mismatch as the two sides of one cell do.
* The sweep forces Q of the left cell and QB of the right one.
Xleft bitline bitline wordline sweep left_qb rail 0 bitcell_hot
Xright bitline bitline wordline right_q sweep rail 0 bitcell_hot
Vsweep sweep 0 0

.control
save v(sweep) v(left_qb) v(right_q)
dc Vsweep 0 1.33 0.001
wrdata butterfly.txt v(left_qb) v(right_q)
.endc
.end
