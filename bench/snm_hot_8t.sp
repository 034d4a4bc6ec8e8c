hot 8T cell hold butterfly at 1.33 V, read port on

* bias, fixed for every corner
Vrail rail 0 1.33
Vread_wordline read_wordline 0 1.33
Vread_bitline read_bitline 0 1.33
Vwrite_bitline write_bitline 0 1.33
Vwrite_wordline write_wordline 0 0

* Each instance gives one half of the butterfly, so the halves draw independent
* mismatch as the two sides of one cell do.
* The sweep forces Q of the left cell and QB of the right one.
Xleft write_bitline write_bitline read_bitline write_wordline read_wordline sweep left_qb rail 0 bitcell_hot_8t
Xright write_bitline write_bitline read_bitline write_wordline read_wordline right_q sweep rail 0 bitcell_hot_8t
Vsweep sweep 0 0

.control
save v(sweep) v(left_qb) v(right_q)
dc Vsweep 0 1.33 0.001
wrdata butterfly.txt v(left_qb) v(right_q)
.endc
.end
