# Yosys: quesp_sequencer to sky130_fd_sc_hd cells at the typical corner
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SEQUENCER_OUT)] ? $::env(SEQUENCER_OUT) : "build/gen"}]

# Keep abc off the low-power cells, as the stock flow does. Left free it maps plain
# gating to lpflow_isobufsrc, and others of that family carry supply pins (KAPWR,
# VPWRIN) that the SPICE view has no net for.
set dont_use {-dont_use *__lpflow_* -dont_use *__probe_p_* -dont_use *__probec_p_*}

read_liberty -lib $liberty
read_slang rtl/quesp_sequencer.sv
hierarchy -check -top quesp_sequencer

synth -top quesp_sequencer -flatten

# map to the kit
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# tie cells for constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
tee -o $out/quesp_sequencer.stat stat -liberty $liberty
write_json $out/quesp_sequencer.json
write_verilog -noattr -noexpr $out/quesp_sequencer.v
