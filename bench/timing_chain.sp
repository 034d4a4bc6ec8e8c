QUESP timing block alone: write pulse, write enable, chain excursions and VDD energy of a hot write and a hot read
* Times run from the clock fall of the measured cycle, CLK at half the supply, and each energy is VDD into the
* timing block from one rising edge to the next, as the energy breakdown takes it.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: the block alone on VDD, the drivers on their own rails
Vvdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vbufh vbufh 0 {vhot}

* Rising edges at 5, 25, 45, 65 and 85 ns, falling edges at 15, 35, 55 and 75 ns.
* Cycle 0 hot write (settles the chains), cycle 1 hot write (measured), cycle 2 hot read (settles),
* cycle 3 hot read (measured). ACC_H and WR change 0.3 ns after each rising edge, as the sequencer's flops do.
Vsclk sclk 0 PULSE(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
Vsacc_h sacc_h 0 PWL(0 0 5.3n 0 5.4n {vdd})
Vsacc_c sacc_c 0 0
Vswr swr 0 PWL(0 0 5.3n 0 5.4n {vdd} 45.3n {vdd} 45.4n 0)
* The hot column's sensed return on reads: up 1.5 ns after the clock fall, down as the precharge restores
* the sense amplifier after the rising edge. It swings to VDDH. The cold one stays low.
Vssensed_h ssensed_h 0 PWL(0 0 56.5n 0 56.6n {vhot} 65.5n {vhot} 65.6n 0 76.5n 0 76.6n {vhot} 85.5n {vhot} 85.6n 0)
Vssensed_c ssensed_c 0 0

* drivers of the block inputs
Xbclk sclk 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_4
Xbacc_h sacc_h 0 0 vbuf vbuf acc_h sky130_fd_sc_hd__buf_2
Xbacc_c sacc_c 0 0 vbuf vbuf acc_c sky130_fd_sc_hd__buf_2
Xbwr swr 0 0 vbuf vbuf wr sky130_fd_sc_hd__buf_2
Xbsensed_h ssensed_h 0 0 vbufh vbufh sensed_h sky130_fd_sc_hd__buf_2
Xbsensed_c ssensed_c 0 0 vbufh vbufh sensed_c sky130_fd_sc_hd__buf_2
Cclk clk 0 10f $ estimate, the sequencer's clock pins and the clock wire

* the block and its loads
Xdut clk acc_h acc_c wr sensed_h sensed_c pre_req_h pre_req_c wlen wen_h wen_c go_h go_c vdd 0 timing
Cwlen wlen 0 30f $ predecoder gates and the wire across the decoder
Cwen_h wen_h 0 50f $ sixteen write drivers and the wire along the hot columns
Cwen_c wen_c 0 50f $ sixteen write drivers and the wire along the cold columns
Cgo_h go_h 0 10f $ region control and its wire
Cgo_c go_c 0 10f $ region control and its wire
Cpre_req_h pre_req_h 0 10f $ region control and its wire
Cpre_req_c pre_req_c 0 10f $ region control and its wire

.control
save v(clk) v(wlen) v(wen_h) v(wen_c) v(vdd) i(vvdd)
save v(xdut.phase_wr_b) v(xdut.t1) v(xdut.t2) v(xdut.phase_w) v(xdut.wlen_wr_b) v(xdut.wh1) v(xdut.wlen_d_b)
tran 2p 86n
let half = 0.5 * v(vdd)[0]
let supply = v(vdd)[0]
meas tran clk_fall_w when v(clk)=$&half fall=1 from=30n to=40n
meas tran wlen_rise_w when v(wlen)=$&half rise=1 from=30n to=45n
meas tran wlen_fall_w when v(wlen)=$&half fall=1 from=30n to=45n
meas tran wen_h_rise_w when v(wen_h)=$&half rise=1 from=30n to=45n
meas tran wen_h_fall_w when v(wen_h)=$&half fall=1 from=30n to=45n
meas tran clk_fall_r when v(clk)=$&half fall=1 from=70n to=80n
meas tran wlen_rise_r when v(wlen)=$&half rise=1 from=70n to=85n
meas tran wlen_fall_r when v(wlen)=$&half fall=1 from=70n to=85n
meas tran charge_w integ i(vvdd) from=25n to=45n
meas tran charge_r integ i(vvdd) from=65n to=85n
* The edges into the NANDs that end the pulse and the write enables: 10 to 90 % of the write timer's output
* after the wordline rises, and of the hold chain's output after it falls. A long stage's channel charge bumps
* its output as its input switches, so each search starts past the edge that causes the bump.
let lo = 0.1 * supply
let hi = 0.9 * supply
meas tran pw_lo when v(xdut.phase_w)=$&lo rise=1 from=$&wlen_rise_w to=45n
meas tran pw_hi when v(xdut.phase_w)=$&hi rise=1 from=$&wlen_rise_w to=45n
meas tran wdb_lo when v(xdut.wlen_d_b)=$&lo rise=1 from=$&wlen_fall_w to=45n
meas tran wdb_hi when v(xdut.wlen_d_b)=$&hi rise=1 from=$&wlen_fall_w to=45n
* the write timer back low after the rising edge that ends the write
meas tran pw_reset when v(xdut.phase_w)=$&half fall=1 from=45n to=65n
* Highest and lowest voltage of each chain node from just after the first rising edge, and the worst of them
* past the rails
meas tran phase_wr_b_high_v max v(xdut.phase_wr_b) from=6n to=86n
meas tran phase_wr_b_low_v min v(xdut.phase_wr_b) from=6n to=86n
meas tran t1_high_v max v(xdut.t1) from=6n to=86n
meas tran t1_low_v min v(xdut.t1) from=6n to=86n
meas tran t2_high_v max v(xdut.t2) from=6n to=86n
meas tran t2_low_v min v(xdut.t2) from=6n to=86n
meas tran phase_w_high_v max v(xdut.phase_w) from=6n to=86n
meas tran phase_w_low_v min v(xdut.phase_w) from=6n to=86n
meas tran wlen_wr_b_high_v max v(xdut.wlen_wr_b) from=6n to=86n
meas tran wlen_wr_b_low_v min v(xdut.wlen_wr_b) from=6n to=86n
meas tran wh1_high_v max v(xdut.wh1) from=6n to=86n
meas tran wh1_low_v min v(xdut.wh1) from=6n to=86n
meas tran wlen_d_b_high_v max v(xdut.wlen_d_b) from=6n to=86n
meas tran wlen_d_b_low_v min v(xdut.wlen_d_b) from=6n to=86n
let top = phase_wr_b_high_v
let bottom = phase_wr_b_low_v
let top = top + (t1_high_v - top) * (t1_high_v gt top)
let bottom = bottom + (t1_low_v - bottom) * (t1_low_v lt bottom)
let top = top + (t2_high_v - top) * (t2_high_v gt top)
let bottom = bottom + (t2_low_v - bottom) * (t2_low_v lt bottom)
let top = top + (phase_w_high_v - top) * (phase_w_high_v gt top)
let bottom = bottom + (phase_w_low_v - bottom) * (phase_w_low_v lt bottom)
let top = top + (wlen_wr_b_high_v - top) * (wlen_wr_b_high_v gt top)
let bottom = bottom + (wlen_wr_b_low_v - bottom) * (wlen_wr_b_low_v lt bottom)
let top = top + (wh1_high_v - top) * (wh1_high_v gt top)
let bottom = bottom + (wh1_low_v - bottom) * (wh1_low_v lt bottom)
let top = top + (wlen_d_b_high_v - top) * (wlen_d_b_high_v gt top)
let bottom = bottom + (wlen_d_b_low_v - bottom) * (wlen_d_b_low_v lt bottom)
let chain_above_vdd_v = top - supply
let chain_below_ground_v = bottom
let wlen_rise_ns = (wlen_rise_w - clk_fall_w) * 1e9
let wlen_fall_ns = (wlen_fall_w - clk_fall_w) * 1e9
let wen_h_rise_ns = (wen_h_rise_w - clk_fall_w) * 1e9
let wen_h_fall_ns = (wen_h_fall_w - clk_fall_w) * 1e9
let read_wlen_rise_ns = (wlen_rise_r - clk_fall_r) * 1e9
let read_wlen_fall_ns = (wlen_fall_r - clk_fall_r) * 1e9
let write_energy_fj = -charge_w * supply * 1e15
let read_energy_fj = -charge_r * supply * 1e15
let timer_edge_ns = (pw_hi - pw_lo) * 1e9
let hold_edge_ns = (wdb_hi - wdb_lo) * 1e9
let timer_reset_ns = (pw_reset - 45n) * 1e9
echo wlen_rise_ns = $&wlen_rise_ns
echo wlen_fall_ns = $&wlen_fall_ns
echo wen_h_rise_ns = $&wen_h_rise_ns
echo wen_h_fall_ns = $&wen_h_fall_ns
echo read_wlen_rise_ns = $&read_wlen_rise_ns
echo read_wlen_fall_ns = $&read_wlen_fall_ns
echo write_energy_fj = $&write_energy_fj
echo read_energy_fj = $&read_energy_fj
echo timer_edge_ns = $&timer_edge_ns
echo hold_edge_ns = $&hold_edge_ns
echo timer_reset_ns = $&timer_reset_ns
echo chain_above_vdd_v = $&chain_above_vdd_v
echo chain_below_ground_v = $&chain_below_ground_v
.endc
.end
