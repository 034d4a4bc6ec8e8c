sense amplifier input offset, hot and cold, by bisection on the bitline differential
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The offsets are signed. Each is the V(BL) - V(BLB) at which the amplifier turns from
* reading 0 to reading 1, found to 0.07 mV by twelve bisection steps over +-150 mV.
.param dv_hot=0 dv_cold=0

* supplies
Vvddh vddh 0 {vhot}
Vvddc vddc 0 {vdd}

* bitlines precharged to the rail, BLB lowered by dv
Vbl_h bl_h_src 0 {vhot + dv_hot / 2}
Vblb_h blb_h_src 0 {vhot - dv_hot / 2}
Rbl_h bl_h_src bl_h 20k
Rblb_h blb_h_src blb_h 20k
Cbl_h bl_h 0 4f
Cblb_h blb_h 0 4f
Vbl_c bl_c_src 0 {vdd + dv_cold / 2}
Vblb_c blb_c_src 0 {vdd - dv_cold / 2}
Rbl_c bl_c_src bl_c 20k
Rblb_c blb_c_src blb_c 20k
Cbl_c bl_c 0 8f
Cblb_c blb_c 0 8f

* sense enable through a kit buffer on each rail
Vsae sae_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
Xbuf_h sae_src 0 0 vddh vddh sae_h sky130_fd_sc_hd__buf_2
Xbuf_c sae_src 0 0 vddc vddc sae_c sky130_fd_sc_hd__buf_2

Xsa_h sae_h bl_h blb_h d_h db_h vddh 0 sense_amp_hot
Xsa_c sae_c bl_c blb_c d_c db_c vddc 0 sense_amp
Cd_h d_h 0 3f $ multiplexer gate and wire estimate
Cdb_h db_h 0 3f $ multiplexer gate and wire estimate
Cd_c d_c 0 3f $ multiplexer gate and wire estimate
Cdb_c db_c 0 3f $ multiplexer gate and wire estimate

.control
save v(d_h) v(db_h) v(d_c) v(db_c)
setplot const
let low_hot = -0.15
let high_hot = 0.15
let low_cold = -0.15
let high_cold = 0.15
let unresolved = 0
let step = 0

* D high means the amplifier read BL as higher, so the threshold lies below this dv
while step < 12
  let mid_hot = (low_hot + high_hot) / 2
  let mid_cold = (low_cold + high_cold) / 2
  alterparam dv_hot = $&mid_hot
  alterparam dv_cold = $&mid_cold
  reset
  tran 5p 1.6n
  let last = length(v(d_h)) - 1
  let win_hot = v(d_h)[last] - v(db_h)[last]
  let win_cold = v(d_c)[last] - v(db_c)[last]
  set win_hot = $&win_hot
  set win_cold = $&win_cold
  destroy all
  setplot const
  if $win_hot > 0
    let high_hot = mid_hot
  else
    let low_hot = mid_hot
  end
  if $win_cold > 0
    let high_cold = mid_cold
  else
    let low_cold = mid_cold
  end
  let step = step + 1
end

let hot_offset_mv = 500 * (low_hot + high_hot)
let cold_offset_mv = 500 * (low_cold + high_cold)
echo "hot_offset_mv = $&hot_offset_mv"
echo "cold_offset_mv = $&cold_offset_mv"
.endc
.end
