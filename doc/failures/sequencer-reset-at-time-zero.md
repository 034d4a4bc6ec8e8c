# Sequencer: reset asserted at time zero

The first run of the sequencer testbench reported every output unknown after reset. The flags and the address register cleared at the first clock edge, but the data register stayed unknown for the whole reset.

The bench declared RST_N low from time zero. The flops reset on the falling edge of RST_N, and a variable that starts at 0 has no such edge, so the reset branch never ran. The data register is clocked only through the clock gate, which stays closed during reset, so nothing else cleared it.

The bench now starts RST_N high and pulls it low at 0.5 ns. The Icarus reset test must do the same, or it will report the data register as unknown on a sound design.
