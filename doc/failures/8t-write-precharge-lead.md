# 8T write bitline precharge released late

## What failed

On hot writes of the 8T build the write bitline precharge (WPRE_B at 50%) turned off only 77 ps before WWL reached
half of VDDW at sf_cold, against the project row's 0.1 ns (`read_access` at sf_cold, schematic). Reads kept
0.24 ns, since RBL's precharge follows PRE_REQ.

## Cause

WPRE_B follows WEN, which rises with the write's wordline phase, and its two-stage driver ran on VDDH. At sf_cold
that is a 1.33 V rail with slow PMOS, so the rising edge that turns 16 precharges off was the slowest edge of the
write path.

## Fix

The driver runs on VDD with a 4 um output PMOS. A VDD-level gate holds a VDDH precharge PMOS off all the harder, and
the line only switches on writes, so reads cost nothing more. The covering run is `read_access` at every corner
(precharge_lead_hot).
