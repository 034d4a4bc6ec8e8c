# Wordline enable late behind the precharge release

## What failed

In the first tt run WLEN rose 0.54 ns after the clock fell, against 0.35 ns budgeted for ss_cold.

## Cause

Four inverters delayed the access phase before START, on top of the clock buffer and the NAND stages. The precharge release needs no such margin, because the wordline path has four more stages behind START (WLEN, predecoder, NOR, inverter) than the precharge path has behind the clock buffer.

## Fix

The delay chain is two inverters. The sense column bench still shows the precharge off at least 0.5 ns before the wordline crosses 50% at every corner.
