* output multiplexer and level shifter, differential cascode voltage switch on VDD
.subckt output_mux SEL_H SEL_C D_H DB_H D_C DB_C Q VDD VSS

* hot legs, data gated at VDDH
XMhot_d TRUE_N D_H HOT_D VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt so a 1.33 V gate beats the keeper 3 to 1 at fs_hot
XMhot_sel_d HOT_D SEL_H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as wide as the data device
XMhot_db COMP_N DB_H HOT_DB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt so a 1.33 V gate beats the keeper 3 to 1 at fs_hot
XMhot_sel_db HOT_DB SEL_H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as wide as the data device

* cold legs, data gated at VDDC
XMcold_d TRUE_N D_C COLD_D VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ narrower, matches the hot leg's pull-down time
XMcold_sel_d COLD_D SEL_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ as wide as the data device
XMcold_db COMP_N DB_C COLD_DB VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ narrower, matches the hot leg's pull-down time
XMcold_sel_db COLD_DB SEL_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ as wide as the data device

* keepers
XMkeep_true TRUE_N COMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.30 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ long and weak, a third of the hot leg at fs_hot
XMkeep_comp COMP_N TRUE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.30 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ long and weak, a third of the hot leg at fs_hot

* output driver, and a matching gate load on the other side
XMout_p Q TRUE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF output load
XMout_n Q TRUE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF output load
* The load is two gate capacitors, not an inverter, so it draws no crossover current and has no output to charge.
XMload_p VDD COMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate of the driver's PMOS, so both sides flip alike
XMload_n VSS COMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate of the driver's NMOS, so both sides flip alike
.ends
