# Sequencer: abc maps to low-power cells

With no restriction, abc mapped two of the sequencer's gates to `sky130_fd_sc_hd__lpflow_isobufsrc_1`, an isolation buffer meant for power-gated domains. Other cells of the lpflow family carry supply pins (KAPWR, VPWRIN) that the sequencer's SPICE view has no net for, so a later mapping could fail in the converter or simulate a floating supply.

The synthesis script now gives dfflibmap and abc `-dont_use` for the lpflow and probe cells, as the stock flow does. The converter still fails on any pin that it cannot map.
