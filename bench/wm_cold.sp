cold cell bitline write trip, wordline and rail on the 1.8 V supply

Vrail rail 0 {vdd}
Vwordline wordline 0 {vdd}
Vbitline_bar bitline_bar 0 {vdd}

* BL falls at about 1 mV/ns, slow enough that the flip lags the trip by about 1 mV
Vbitline bitline 0 PWL(0 {vdd} 20n {vdd} 1820n 0 1830n 0)

Xcell bitline bitline_bar wordline rail 0 bitcell_cold

* stored 1
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(bitline) v(xcell.q) v(xcell.qb)
tran 0.5n 1830n
wrdata write_trip.txt v(bitline) v(xcell.q) v(xcell.qb)
.endc
.end
