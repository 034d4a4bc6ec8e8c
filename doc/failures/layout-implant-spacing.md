# nsdm spacing between the VWL capacitor, the well taps and the gate row

## What failed

The first DRC of the rail switch region gave nsdm.1 (0.38 um) errors in KLayout: four between the VWL capacitor and
the n-well tap strip of the drivers, then one between that strip and the n-well tap of the gate row below it.

## Cause

Each block was drawn with its own nsdm at the 0.125 um enclosure. The capacitor's nsdm came within 0.31 um of the
tap strip's, and the strip's lower end came within 0.08 um of the gate row's tap, corner to corner. Separate
implants must be 0.38 um apart or merged.

## Fix

The capacitor moved 0.1 um to the left, and the tap strip's nsdm runs down until it overlaps the gate row's tap,
so those two implants are one shape.
