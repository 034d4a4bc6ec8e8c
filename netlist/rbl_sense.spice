* rbl_sense: read bitline sense stage on VDDH. A skewed inverter on RBL, gated by SAE into a cross-coupled set-reset
* latch that SAE low resets: D and DB stay low until one rises, then hold until SAE falls, whatever RBL does meanwhile.
* Each half of the latch is an AND-OR-INVERT gate and an inverter, the NOR latch's function with one PMOS on the rising output.
.subckt rbl_sense PRE_B SAE RBL D DB VPWR VSS

* precharge, two PMOS in series so it stays off until SAE is low
XMpre_line MID PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 6 fF of RBL has the whole low phase to recover
XMpre_sae RBL SAE MID VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the lightest load on SAE

* skewed inverter: LOW_B rises once RBL falls through the threshold
XINV RBL LOW_B VPWR VSS rbl_inverter

* enable
XMfoot FOOT SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one device for both halves, so SAE sees one gate a column

* D half: N_D falls when SAE finds RBL held high and DB low, and D keeps it low
XMd_reset N_D SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets in the low phase
XMd_pa N_DM RBL VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd_pb N_DM N_DB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd_pc N_D D N_DM VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd_na N_D RBL D_S VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RBL itself on the held side, so SAE need not wait for a second inverter
XMd_nb D_S N_DB FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ locked out once N_DB has fallen
XMd_nc N_D D FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the set state
XMd_p D N_D VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the 1.5 um multiplexer gate, the sensed detector and 2 fF of wire
XMd_n D N_D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* DB half: N_DB falls when SAE finds LOW_B high and D low, and DB keeps it low
XMdb_reset N_DB SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets in the low phase
XMdb_pa N_DBM LOW_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdb_pb N_DBM N_D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdb_pc N_DB DB N_DBM VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdb_na N_DB LOW_B DB_S VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the D half
XMdb_nb DB_S N_D FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ locked out once N_D has fallen
XMdb_nc N_DB DB FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the set state
XMdb_p DB N_DB VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as the D half
XMdb_n DB N_DB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
