hot 8T cell write-bitline trip, write wordline 1.62 V, rail 1.47 V

* write bias, fixed for every corner
Vrail rail 0 1.47
Vwrite_wordline write_wordline 0 1.62
Vwrite_bitline_bar write_bitline_bar 0 1.47
Vread_wordline read_wordline 0 0
Vread_bitline read_bitline 0 1.47

* WBL falls at 1 mV/ns, slow enough that the flip lags the trip by about 1 mV
Vwrite_bitline write_bitline 0 PWL(0 1.47 20n 1.47 1490n 0 1500n 0)

Xcell write_bitline write_bitline_bar read_bitline write_wordline read_wordline q qb rail 0 bitcell_hot_8t

* stored 1
.ic v(q)=1.47 v(qb)=0

.control
save v(write_bitline) v(q) v(qb)
tran 0.5n 1500n
wrdata write_trip.txt v(write_bitline) v(q) v(qb)
.endc
.end
