* rbl_sense: read bitline sense stage on VDDH. A skewed inverter on RBL, gated by SAE into a cross-coupled NOR latch
* that SAE low resets: D and DB stay low until one rises, then hold until SAE falls, whatever RBL does meanwhile.
.subckt rbl_sense PRE_B SAE RBL D DB VPWR VSS

* precharge, two PMOS in series so it stays off until SAE is low
XMpre_line MID PRE_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores about 6 fF of RBL within a tenth of the low phase
XMpre_sae RBL SAE MID VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the line device, in series

* RBL's level and its complement: LOW_B rises once RBL falls through the threshold
XINV RBL LOW_B VPWR VSS rbl_inverter
XMheld_p HELD LOW_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND gate
XMheld_n HELD LOW_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* set gates: SET_D_B = not (SAE and HELD), SET_DB_B = not (SAE and LOW_B), both high while SAE is low
XMsd_pa SET_D_B SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets during the low phase
XMsd_pb SET_D_B HELD VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsd_na SET_D_B SAE SD1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum for a fast set
XMsd_nb SD1 HELD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum for a fast set
XMsdb_pa SET_DB_B SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets during the low phase
XMsdb_pb SET_DB_B LOW_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsdb_na SET_DB_B SAE SDB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum for a fast set
XMsdb_nb SDB1 LOW_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum for a fast set

* cross-coupled NOR latch: D = not (DB or SET_D_B), DB = not (D or SET_DB_B)
XMd_pa D_M SET_D_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series drive the 1.5 um multiplexer gate, the sensed detector and 2 fF of wire
XMd_pb D DB D_M VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series drive the 1.5 um multiplexer gate, the sensed detector and 2 fF of wire
XMd_na D SET_D_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets D during the low phase
XMd_nb D DB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds D low once DB has risen
XMdb_pa DB_M SET_DB_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the D side
XMdb_pb DB D DB_M VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the D side
XMdb_na DB SET_DB_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets DB during the low phase
XMdb_nb DB D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds DB low once D has risen
.ends
