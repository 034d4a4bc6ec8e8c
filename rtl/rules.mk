# Sequencer: RTL to kit cells to SPICE

SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_PORTS := CLK RST_N CE WE A3 A2 A1 A0 \
	D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 \
	AR3 AR2 AR1 AR0 \
	DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 \
	ACC_H ACC_C WR RAIL_W SEL_H SEL_C VDD VSS
SEQUENCER_TB_CELLS := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

.PHONY: sequencer sequencer-tb

sequencer: build/gen/quesp_sequencer.spice build/gen/sc_hd_cells.spice

build/gen/quesp_sequencer.json: rtl/quesp_sequencer.sv rtl/synth.tcl
	@mkdir -p build/gen
	TMPDIR=/tmp yosys -q -l build/gen/quesp_sequencer.yosys.log -c rtl/synth.tcl

# Each net of the sequencer gets a wire estimate for its fanout. signoff supplies the kit cells to every deck
# itself, extracted from the kit's layouts (signoff/sequencer_cells.toml), and drops the decks' include of
# sc_hd_cells.spice, whose pin lists gen_benches.py reads.
build/gen/quesp_sequencer.spice build/gen/sc_hd_cells.spice &: build/gen/quesp_sequencer.json scripts/netlist_to_spice.py \
		scripts/gen_netlists.py
	python3 scripts/netlist_to_spice.py $< --top quesp_sequencer \
		--kit $(SC_HD)/spice/sky130_fd_sc_hd.spice \
		--wire-load $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
		--ports "$(SEQUENCER_PORTS)" --out build/gen/quesp_sequencer.spice \
		--cells-out build/gen/sc_hd_cells.spice \
		--extra-cells sky130_fd_sc_hd__buf_2,sky130_fd_sc_hd__buf_4,sky130_fd_sc_hd__inv_1

# RTL bench, then the same bench on the synthesised netlist
sequencer-tb: build/gen/quesp_sequencer.json
	@mkdir -p build/sequencer_tb
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/sequencer_tb/rtl.vvp \
		tb/sequencer_tb.sv rtl/quesp_sequencer.sv $(SEQUENCER_TB_CELLS)
	vvp -n build/sequencer_tb/rtl.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/sequencer_tb/gates.vvp \
		tb/sequencer_tb.sv build/gen/quesp_sequencer.v $(SEQUENCER_TB_CELLS)
	vvp -n build/sequencer_tb/gates.vvp
