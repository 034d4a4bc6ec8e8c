sense amplifier input offset on the real column load, hot and cold, by bisection on the bitline split
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The offsets are signed. Each is the V(BL) - V(BLB) at which the amplifier turns from
* reading 0 to reading 1, found by seven bisection steps over +-250 mV to a 3.9 mV bracket, whose
* middle is printed. That is a tenth of the least sigma of the half-width amplifiers (33 mV), and it
* adds under 0.2% to a sigma. The bracket is more than five of the largest sigma seen (44 mV) either
* side; a threshold outside it leaves the figure missing, so the run fails rather than clips.

* supplies
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vhot}
Vvddc vddc 0 {vdd}

* Both bitlines float at the split set below, as they do when SAE fires. Leaving out the
* read cell's current is the harder case, since in a read it keeps widening the split while
* the amplifier resolves.
* SAE starts to rise 0.1 ns in, after the bitlines are let go, and each step stops 1.3 ns later;
* an amplifier still unresolved then leaves its figure missing.
Vsae sae_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
Vsel_h sel_h_src 0 {vdd}
Vsel_c sel_c_src 0 0
Xbuf_sae_h sae_src 0 0 vddh vddh sae_h sky130_fd_sc_hd__buf_2
Xbuf_sae_c sae_src 0 0 vddc vddc sae_c sky130_fd_sc_hd__buf_2
Xbuf_sel_h sel_h_src 0 0 vdd vdd sel_h sky130_fd_sc_hd__buf_2
Xbuf_sel_c sel_c_src 0 0 vdd vdd sel_c sky130_fd_sc_hd__buf_2
Csae_h sae_h 0 4.2f $ wire estimate, 16 columns at 2.6 um
Csae_c sae_c 0 4.2f $ wire estimate, 16 columns at 2.6 um

* Each bitline is the column's own capacitance without the amplifier, from an AC run of the
* column schematic at 100 MHz (cells with the wordline low, precharge off, write driver off and
* the wire estimate of 3.4 um a row). The least over the corners is taken, sf_cold, since the
* smallest bitline moves most under the amplifier's kick. Hot 4 rows: 3.75 fF (4.33 fF at
* fs_hot). Cold 12 rows: 8.37 fF (9.45 fF at ss_cold).
* The precharge's keeper pair came later and adds about 0.7 fF a bitline (the other keeper's gate
* and its own drain). It is left out: the smaller bitline is the pessimistic one for the kick, and
* the keepers stay off for splits and kicks below a PMOS threshold.
Cbl_h bl_h 0 3.75f
Cblb_h blb_h 0 3.75f
Cbl_c bl_c 0 8.37f
Cblb_c blb_c 0 8.37f
Xsa_h sae_h bl_h blb_h d_h db_h vddh 0 sense_amp_hot
Xsa_c sae_c bl_c blb_c d_c db_c vddc 0 sense_amp

* outputs into the multiplexer, with the top's 20 um of wire on each
Cd_h d_h 0 2f $ wire estimate, 20 um
Cdb_h db_h 0 2f $ wire estimate, 20 um
Cd_c d_c 0 2f $ wire estimate, 20 um
Cdb_c db_c 0 2f $ wire estimate, 20 um
Xmux sel_h sel_c d_h db_h d_c db_c q vdd 0 output_mux
Cq q 0 10f

* Split bitlines: each bitline is held half the split above or below its rail by an ideal switch
* that opens 1 ps into the run, so the bitlines float at the split from then on, as they do when
* SAE fires. Each step sets the two offsets with alter, which keeps the circuit loaded, where
* alterparam would need a reset (a third of the run time) for the same result.
Vset_bl_h set_bl_h vddh 0
Vset_blb_h set_blb_h vddh 0
Vset_bl_c set_bl_c vddc 0
Vset_blb_c set_blb_c vddc 0
Vhold hold 0 pwl(0 1 1p 1 2p 0)
.model hold_sw sw vt=0.5 vh=0 ron=1 roff=1e16
Shold_bl_h bl_h set_bl_h hold 0 hold_sw
Shold_blb_h blb_h set_blb_h hold 0 hold_sw
Shold_bl_c bl_c set_bl_c hold 0 hold_sw
Shold_blb_c blb_c set_blb_c hold 0 hold_sw
.ic v(xmux.true_n)={vdd} v(xmux.comp_n)=0

.control
save v(d_h) v(db_h) v(d_c) v(db_c) v(vddh) v(vddc)
setplot const
let low_hot = -0.25
let high_hot = 0.25
let low_cold = -0.25
let high_cold = 0.25
let unresolved_hot = 0
let unresolved_cold = 0
let step = 0

* D high means the amplifier read BL as higher, so the threshold lies below this dv.
* An output pair still apart by less than half the rail at the end counts as unresolved.
while step < 7
  let mid_hot = (low_hot + high_hot) / 2
  let mid_cold = (low_cold + high_cold) / 2
  let half_hot = mid_hot / 2
  let half_cold = mid_cold / 2
  let minus_hot = -half_hot
  let minus_cold = -half_cold
  alter vset_bl_h dc = $&half_hot
  alter vset_blb_h dc = $&minus_hot
  alter vset_bl_c dc = $&half_cold
  alter vset_blb_c dc = $&minus_cold
  tran 5p 1.4n
  let last = length(v(d_h)) - 1
  let win_hot = v(d_h)[last] - v(db_h)[last]
  let win_cold = v(d_c)[last] - v(db_c)[last]
  let apart_hot = abs(win_hot) > v(vddh)[last] / 2
  let apart_cold = abs(win_cold) > v(vddc)[last] / 2
  set win_hot = $&win_hot
  set win_cold = $&win_cold
  set apart_hot = $&apart_hot
  set apart_cold = $&apart_cold
  destroy all
  setplot const
  if $apart_hot = 0
    let unresolved_hot = unresolved_hot + 1
  end
  if $apart_cold = 0
    let unresolved_cold = unresolved_cold + 1
  end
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

* An offset is printed only if both ends of its bracket moved and every step resolved,
* so a threshold outside +-250 mV or a stuck amplifier leaves the figure missing.
let hot_offset_mv = 500 * (low_hot + high_hot)
let cold_offset_mv = 500 * (low_cold + high_cold)
if (low_hot > -0.25) & (high_hot < 0.25) & (unresolved_hot = 0)
  echo "hot_offset_mv = $&hot_offset_mv"
end
if (low_cold > -0.25) & (high_cold < 0.25) & (unresolved_cold = 0)
  echo "cold_offset_mv = $&cold_offset_mv"
end
.endc
.end
