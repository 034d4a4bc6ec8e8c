hot 8T cell read stack at VDDH, read current, leakage and bitline load

.option method=gear

* supplies and write port at rest
Vvddh vddh 0 {vhot}
Vwrite_bitline write_bitline 0 {vhot}
Vwrite_wordline write_wordline 0 0
Vread_on read_on 0 {vhot}
Vread_off read_off 0 0

* selected, holding 0
Vrbl_zero rbl_zero 0 {vhot}
Xzero write_bitline write_bitline rbl_zero write_wordline read_on zero_q zero_qb vddh 0 bitcell_hot_8t

* selected, holding 1
Vrbl_one rbl_one 0 {vhot}
Xone write_bitline write_bitline rbl_one write_wordline read_on one_q one_qb vddh 0 bitcell_hot_8t

* unselected, holding 0
* RBL steps down 0.2 V in 10 ns at the end, and the extra current gives its load.
Vrbl_idle rbl_idle 0 PWL(0 {vhot} 20u {vhot} 20.01u {vhot - 0.2} 20.02u {vhot - 0.2})
Xidle write_bitline write_bitline rbl_idle write_wordline read_off idle_q idle_qb vddh 0 bitcell_hot_8t

.ic v(zero_q)=0 v(zero_qb)={vhot} v(one_q)={vhot} v(one_qb)=0 v(idle_q)=0 v(idle_qb)={vhot}

.control
save i(vrbl_zero) i(vrbl_one) i(vrbl_idle) v(zero_q) v(one_q) v(idle_q) v(vddh)
tran 1n 20.02u 0 10n uic
linearize

* The off stack's inner node charges from RBL for microseconds, so currents are taken over 19 to 20 us.
* The sources sink the bitline current, so it flows through them from minus to plus.
let read_ua = -1e6 * mean(i(vrbl_zero)[19000,20000])
let leak_na = -1e9 * mean(i(vrbl_one)[19000,20000])
let leak_idle_na = -1e9 * mean(i(vrbl_idle)[19000,20000])
let ramp_current = mean(i(vrbl_idle)[20002,20008])
let rbl_load_ff = 1e15 * (ramp_current + 1e-9 * leak_idle_na) / 20e6

* figures only if every cell kept its state
let last = length(time) - 1
let rail = v(vddh)[last]
let kept = (v(zero_q)[last] lt 0.1) & (v(one_q)[last] gt rail - 0.1) & (v(idle_q)[last] lt 0.1)
if kept
  echo "read_ua = $&read_ua"
  echo "leak_na = $&leak_na"
  echo "leak_idle_na = $&leak_idle_na"
  echo "rbl_load_ff = $&rbl_load_ff"
end
.endc
.end
