cold cell read butterfly at the 1.8 V supply

* read bias on the cold rail
Vrail rail 0 {vdd}
Vwordline wordline 0 {vdd}
Vbitline bitline 0 {vdd}

* Each instance gives one half of the butterfly, so the halves draw independent
* mismatch as the two sides of one cell do.
Xleft bitline bitline wordline rail 0 bitcell_cold
Xright bitline bitline wordline rail 0 bitcell_cold

* Force Q of the left cell and QB of the right one. The sources reach the
* internal nodes by their flattened names, so the cell needs no extra ports.
Vsweep sweep 0 0
Vforce_q Xleft.Q sweep 0
Vforce_qb Xright.QB sweep 0

.dc Vsweep 0 {vdd} 0.001

.control
save v(sweep) v(xleft.qb) v(xright.q)
run
wrdata butterfly.txt v(xleft.qb) v(xright.q)
.endc
.end
