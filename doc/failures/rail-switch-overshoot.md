# Wordline rail above VDDW when a hot write ends

## What failed

At the rising edge that ends a hot write, VWL rose 133 to 164 mV above VDDW for about 0.1 ns at every corner
(`rail_switch` bench, the first cut of the switch). No wordline was high then, but the driver PMOS sources and
the p+ junctions in the VDDW well saw the excess.

## Cause

The write switch's gate rose from 0 to VDDW in about 0.1 ns behind a 3 um inverter. During the break-before-make
gap both switches are off and VWL floats, so the edge coupled through the 8 um switch's gate capacitance
straight into VWL before the read switch turned on.

## Fix

The switch gates have their own drivers with 0.42/0.6 pull-ups, so each switch turns off over about half a
nanosecond and most of the coupled charge drains back through its channel while it still conducts. The
pull-downs stay wide, so a switch turns on as fast as before. A 4/3 um nfet_01v8 capacitor (about 100 fF) on VWL
takes what still couples in, and also holds VWL up while a read wordline draws its charge. With the switch
gates alone the overshoot fell to 27 to 47 mV, and with the capacitor it is 10 to 14 mV in `rail_switch` at the
five corners. The project rows rail_switch_overshoot and rail_overshoot hold it to 50 mV in `rail_switch` and
`read_access`.
