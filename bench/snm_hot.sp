hot cell read butterfly at 1.33 V

* read bias, fixed for every corner
Vrail rail 0 1.33
Vwordline wordline 0 1.33
Vbitline bitline 0 1.33

* Each instance gives one half of the butterfly, so the halves draw independent
* mismatch as the two sides of one cell do.
Xleft bitline bitline wordline rail 0 bitcell_hot
Xright bitline bitline wordline rail 0 bitcell_hot

* Force Q of the left cell and QB of the right one. The sources reach the
* internal nodes by their flattened names, so the cell needs no extra ports.
Vsweep sweep 0 0
Vforce_q Xleft.Q sweep 0
Vforce_qb Xright.QB sweep 0

.control
save v(sweep) v(xleft.qb) v(xright.q)
dc Vsweep 0 1.33 0.001
wrdata butterfly.txt v(xleft.qb) v(xright.q)
.endc
.end
