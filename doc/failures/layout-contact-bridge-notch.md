# Poly spacing errors beside the gate contacts of the rail switch's gate row

## What failed

The first DRC of the gate row gave 18 poly.2 errors in KLayout and 36 in Magic, two at every input contact.

## Cause

Each input contact sits 0.3 um left of its gate, so its 0.27 um poly pad is joined to the gate by a short poly
bridge. The bridge was drawn 0.15 um tall, as a gate finger would be, which left a 0.09 um notch above and below
it between the pad and the gate. Both decks measure a notch inside one polygon as poly spacing.

## Fix

The bridge is as tall as the pad, so pad, bridge and gate form one polygon without a notch.
