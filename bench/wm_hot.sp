hot cell bitline write trip, wordline 1.62 V, rail 1.47 V

* write bias, fixed for every corner
Vrail rail 0 1.47
Vwordline wordline 0 1.62
Vbitline_bar bitline_bar 0 1.47

* BL falls at 1 mV/ns, slow enough that the flip lags the trip by about 1 mV
Vbitline bitline 0 PWL(0 1.47 20n 1.47 1490n 0 1500n 0)

Xcell bitline bitline_bar wordline q qb rail 0 bitcell_hot

* stored 1
.ic v(q)=1.47 v(qb)=0

.control
save v(bitline) v(q) v(qb)
tran 0.5n 1500n
wrdata write_trip.txt v(bitline) v(q) v(qb)
.endc
.end
