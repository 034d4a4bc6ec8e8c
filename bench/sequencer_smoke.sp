QUESP sequencer smoke test: reset, hot write, cold read, hot read at 50 MHz

.include $ROOT/build/gen/sc_hd_cells.spice
.include $ROOT/build/gen/quesp_sequencer.spice

* supply
Vvdd vdd 0 {vdd}

* Clock rises at 10, 30, 50, 70 and 90 ns. Commands change on the falling
* edges, D switches to its complement after the write, and RST_N rises at 15 ns.
Vclk   src_clk   0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
Vrst   src_rst_n 0 PWL(0 0 15n 0 15.1n {vdd})
Vce    src_ce    0 PWL(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0)
Vwe    src_we    0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Va3    src_a3    0 PWL(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
Va2    src_a2    0 0
Va1    src_a1    0 PWL(0 0 60n 0 60.1n {vdd})
Va0    src_a0    0 PWL(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)

* write data 0xA5C3, then 0x5A3C from 40 ns
Vd15   src_d15   0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd14   src_d14   0 PWL(0 0 40n 0 40.1n {vdd})
Vd13   src_d13   0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd12   src_d12   0 PWL(0 0 40n 0 40.1n {vdd})
Vd11   src_d11   0 PWL(0 0 40n 0 40.1n {vdd})
Vd10   src_d10   0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd9    src_d9    0 PWL(0 0 40n 0 40.1n {vdd})
Vd8    src_d8    0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd7    src_d7    0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd6    src_d6    0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd5    src_d5    0 PWL(0 0 40n 0 40.1n {vdd})
Vd4    src_d4    0 PWL(0 0 40n 0 40.1n {vdd})
Vd3    src_d3    0 PWL(0 0 40n 0 40.1n {vdd})
Vd2    src_d2    0 PWL(0 0 40n 0 40.1n {vdd})
Vd1    src_d1    0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Vd0    src_d0    0 PWL(0 {vdd} 40n {vdd} 40.1n 0)

* input drivers
Xbclk  src_clk   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_4
Xbrst  src_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_4
Xbce   src_ce    0 0 vdd vdd ce    sky130_fd_sc_hd__buf_2
Xbwe   src_we    0 0 vdd vdd we    sky130_fd_sc_hd__buf_2
Xba3   src_a3    0 0 vdd vdd a3    sky130_fd_sc_hd__buf_2
Xba2   src_a2    0 0 vdd vdd a2    sky130_fd_sc_hd__buf_2
Xba1   src_a1    0 0 vdd vdd a1    sky130_fd_sc_hd__buf_2
Xba0   src_a0    0 0 vdd vdd a0    sky130_fd_sc_hd__buf_2
Xbd15  src_d15   0 0 vdd vdd d15   sky130_fd_sc_hd__buf_2
Xbd14  src_d14   0 0 vdd vdd d14   sky130_fd_sc_hd__buf_2
Xbd13  src_d13   0 0 vdd vdd d13   sky130_fd_sc_hd__buf_2
Xbd12  src_d12   0 0 vdd vdd d12   sky130_fd_sc_hd__buf_2
Xbd11  src_d11   0 0 vdd vdd d11   sky130_fd_sc_hd__buf_2
Xbd10  src_d10   0 0 vdd vdd d10   sky130_fd_sc_hd__buf_2
Xbd9   src_d9    0 0 vdd vdd d9    sky130_fd_sc_hd__buf_2
Xbd8   src_d8    0 0 vdd vdd d8    sky130_fd_sc_hd__buf_2
Xbd7   src_d7    0 0 vdd vdd d7    sky130_fd_sc_hd__buf_2
Xbd6   src_d6    0 0 vdd vdd d6    sky130_fd_sc_hd__buf_2
Xbd5   src_d5    0 0 vdd vdd d5    sky130_fd_sc_hd__buf_2
Xbd4   src_d4    0 0 vdd vdd d4    sky130_fd_sc_hd__buf_2
Xbd3   src_d3    0 0 vdd vdd d3    sky130_fd_sc_hd__buf_2
Xbd2   src_d2    0 0 vdd vdd d2    sky130_fd_sc_hd__buf_2
Xbd1   src_d1    0 0 vdd vdd d1    sky130_fd_sc_hd__buf_2
Xbd0   src_d0    0 0 vdd vdd d0    sky130_fd_sc_hd__buf_2

* device under test
Xdut clk rst_n ce we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ar3 ar2 ar1 ar0
+ dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ acc_h acc_c wr rail_w sel_h sel_c vdd 0 quesp_sequencer

* Output loads: each line gets 5 fF of wire estimate (about 50 um to the
* predecoder, timing or write drivers) and 5 fF for the gates it drives.
Car3    ar3    0 10f
Car2    ar2    0 10f
Car1    ar1    0 10f
Car0    ar0    0 10f
Cdr15   dr15   0 10f
Cdr14   dr14   0 10f
Cdr13   dr13   0 10f
Cdr12   dr12   0 10f
Cdr11   dr11   0 10f
Cdr10   dr10   0 10f
Cdr9    dr9    0 10f
Cdr8    dr8    0 10f
Cdr7    dr7    0 10f
Cdr6    dr6    0 10f
Cdr5    dr5    0 10f
Cdr4    dr4    0 10f
Cdr3    dr3    0 10f
Cdr2    dr2    0 10f
Cdr1    dr1    0 10f
Cdr0    dr0    0 10f
Cacc_h  acc_h  0 10f
Cacc_c  acc_c  0 10f
Cwr     wr     0 10f
Crail_w rail_w 0 10f
Csel_h  sel_h  0 10f
Csel_c  sel_c  0 10f

.control
* The reset pulse writes every flop during the transient, and the clock
* gate's latch is written by the low phase before the first edge.
tran 0.1n 100n

linearize vdd clk ar3 ar2 ar1 ar0
+ dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ acc_h acc_c wr rail_w sel_h sel_c
let half = v(vdd)[0] / 2

* Sample 8 ns after each rising edge, two before the next: during reset,
* then after the hot write, the cold read, the hot read and an idle cycle.
* The flags read ACC_H ACC_C WR RAIL_W SEL_H SEL_C from the top bit down.
compose sample values 80 380 580 780 980
compose want_ar values 0 1 9 2 2
compose want_dr values 0 42435 42435 42435 42435
compose want_flags values 0 44 17 34 0
let errors = 0
let high_min_v = v(vdd)[0]
let low_max_v = 0
let k = 0
foreach step reset hot_write cold_read hot_read idle
  let i = sample[k]
  let ar = 0
  let dr = 0
  let flags = 0
  foreach net ar3 ar2 ar1 ar0
    let ar = 2 * ar + (v($net)[i] gt half)
  end
  foreach net dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
    let dr = 2 * dr + (v($net)[i] gt half)
  end
  foreach net acc_h acc_c wr rail_w sel_h sel_c
    let flags = 2 * flags + (v($net)[i] gt half)
  end
  foreach net ar3 ar2 ar1 ar0 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 acc_h acc_c wr rail_w sel_h sel_c
    let level = v($net)[i]
    if level gt half
      let high_min_v = min(high_min_v, level)
    else
      let low_max_v = max(low_max_v, level)
    end
  end
  let errors = errors + (ar ne want_ar[k]) + (dr ne want_dr[k]) + (flags ne want_flags[k])

  * figures for this step
  let acc_h_level = v(acc_h)[i]
  let acc_c_level = v(acc_c)[i]
  let wr_level = v(wr)[i]
  let rail_w_level = v(rail_w)[i]
  let sel_h_level = v(sel_h)[i]
  let sel_c_level = v(sel_c)[i]
  echo "ar_$step = $&ar"
  echo "dr_$step = $&dr"
  echo "acc_h_v_$step = $&acc_h_level"
  echo "acc_c_v_$step = $&acc_c_level"
  echo "wr_v_$step = $&wr_level"
  echo "rail_w_v_$step = $&rail_w_level"
  echo "sel_h_v_$step = $&sel_h_level"
  echo "sel_c_v_$step = $&sel_c_level"
  let k = k + 1
end
echo "high_min_v = $&high_min_v"
echo "low_max_v = $&low_max_v"
echo "errors = $&errors"
.endc

.end
