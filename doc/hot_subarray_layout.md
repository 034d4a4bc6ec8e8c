# Hot subarray layout

The hot subarray is the one drawn block of QUESP: 4 x 16 hot cells, the four dual-rail wordline drivers and the
rail switch with its gates, exactly as `netlist/hot_subarray.spice` connects them. `layout/hot_subarray.py` draws
it with klayout.db under the kit's logic rules (not the SRAM rules) and writes `build/gds/hot_subarray.gds`.
`make layout` runs it, and `layout/plot_layout.py` renders the picture below from that GDS.

![Hot subarray layout](hot_subarray_layout.png)

The array sits on the right, with the bitlines leaving at the bottom edge where the column periphery goes. The
drivers are the column on the left of the array, with the rail switch below the right half of their PMOS. The
switch's gate row is placed further left, beside the drivers, and the VWL capacitor sits above the gate row.

## Floorplan

| Part | Size | Notes |
|---|---|---|
| Bitcell | 5.35 x 1.92 um | rows mirrored in y, columns in x |
| Array | 85.6 x 7.68 um | 16 columns by 4 rows |
| Tap rows | 1.5 um above and below the array | substrate taps on VSS, n-well taps on VDDH, VSS and VDDH rails |
| Drivers | 11.2 um wide with the well tap strip, left of the array | one per row, pitch-matched |
| Rail switch | 3.2 um tall, below the drivers | seven 4 um fingers under the right half of the driver PMOS strip |
| Gate row | 11.4 x 6.3 um, left of the drivers and the switch | VSS rail along the bottom edge |
| VWL capacitor | 3.7 x 4.0 um of diffusion, above the gate row | gate 4 um wide and 3 um long |
| Bounding box | 108.9 x 12.9 um, 1400 um2 (`hot_subarray.area_um2`) | includes the space under the array that the column periphery takes |

Every port of `hot_subarray` is labelled in the top cell: BL0 to BL15 and BLB0 to BLB15 on met2 at the bottom
edge, ROW_B0 to ROW_B3 on met1 at each driver's PMOS gate contact, ROW_OFF0 to ROW_OFF3 on met1 at its NMOS gate
contact, RAIL_W on met2 in the gate row, VSS and VDDH on the lower tap row's met1 rails, and VDDW on the drivers'
met2 well line.

## Bitcell

The cell is a thin cell with the NMOS at both sides and the two pull-ups in an n-well strip down the middle. Each
side has a vertical diffusion strip: the 1.26 um pull-down at the bottom, narrowing to the 0.42 um access device
above the storage node contact. The wordline crosses both access devices as one poly line, strapped by met1 through
a contact at the cell centre. The cross-coupled gates are horizontal poly, 0.15 um over the pull-down and 0.30 um
over the pull-up, with a branch up beside the pull-up to the gate contact.

Diffusion, poly and the device contacts of the two halves are mirror images, so the two inverters and the two
access devices match. The two cross-couples would cross on the centre line, so Q crosses over in met1 and QB in
li. That is the only difference between the halves.

Neighbouring rows share contacts: the bitline contacts sit on the top edge of a cell, the VSS and VDDH contacts on
its bottom edge. Bitlines, VDDH and VSS run vertically in met2 (VSS on the column boundaries, shared by mirrored
columns), and the wordline strap runs horizontally in met1. LVTN covers the NMOS sides and stops 0.18 um short of
the pull-ups, so the cell extracts as nfet_01v8_lvt and pfet_01v8.

## Drivers and rail switch

The driver PMOS (16 um) and NMOS (1.0 um) are each folded into two fingers on vertical strips that run through all
four rows, so the PMOS strip is 8 um wide. The sources sit on the row edges and are shared with the next row, and
the drains meet in the middle of the row, where the wordline strap leaves for the array. The two devices have
their own gates (see the note on wordline overshoot). The two PMOS gate fingers stop 0.13 um past their strip and
are joined by a poly bar on its left, between the strip and the well tap, with the ROW_B contact on it. The NMOS
fingers start 0.26 um further right and are joined by a bar beyond the NMOS, which carries the ROW_OFF contact.
The well tap strip moved 0.3 um to the left to make room for the ROW_B contact, which keeps 0.19 um from the
tap and 0.11 um from the PMOS implant, and the gate row and the VWL capacitor moved with it.

The PMOS sources are left in li, with a via in the middle of each half of the strip to one of two VWL lines in
met2. A met1 line on each source row, as the 8 um driver had, would sit beside the drain's met1 and load the
wordline (see the capacitance table below). By hand estimate the li adds about 10 ohms at the source, which is
small against the driver itself.

The rail switches (20 um on GATE_H, 8 um on GATE_W) continue the right half of the driver PMOS strip below row 0
as seven 4 um fingers, two on GATE_W next to the drivers and five on GATE_H below them. The contact rows from
row 0 down are VWL, VDDW, VWL, VDDH, VWL, VDDH, VWL and VDDH, so the switches share the drivers' n-well and VWL
line without any extra well. The strip narrows from 8 um to 4 um at row 0's source contacts, and the first
finger sits 0.06 um lower than the pitch would put it, so that its poly end stays 0.075 um from the wide part.
The n-well is tapped on VDDW by an n+ strip beside the driver PMOS, with contacts in every driver row and in
the switch's VDDW row. The upper VDDH row runs on in met1 into the tap row's VDDH rail.

The gate row of the switch (the inverter, the two NOR gates, the two switch gate drivers and the two feedback
inverters) is a strip of static gates on VDDW, with the NMOS below and the PMOS above. It is placed left of the
drivers, so that the block is no taller than the array and the switch. Its VDDW rail lines up with the well tap
of driver row 1 and joins it in met1, and its n-well is drawn on into the drivers' well. The n-wells of the
switches, the drivers and the gate row are therefore one well on VDDW, and it lies at least 3.6 um from the cells'
VDDH wells. The switch reaches further down than the gate row, so the gate row's VSS rail
steps down at its right end and runs along the bottom edge, under the switch, to the array's VSS line on the
first column boundary. GATE_H and GATE_W cross the drivers' supply lines in met3, from the switch's gate contacts
to their tracks in the gate row.

The VWL capacitor is a 4 um by 3 um NMOS gate above the gate row. Its gate contact sits on the VWL source row
between driver rows 1 and 2, and its source, drain and body tap go to VSS through a met2 line at the right end of
the gate row.

## Checks

`signoff run signoff/hot_subarray.toml` checks the block: zero DRC errors in KLayout and in Magic, and netgen
matches the extraction to the schematic uniquely. The extraction holds 426 devices (256 nfet_01v8_lvt, 152
pfet_01v8, 18 nfet_01v8), which netgen reduces to 413 after it merges the parallel fingers.
`signoff extract signoff/hot_subarray.toml hot_subarray` repeats the match in a few seconds.

The block's own row times ROW_B0 falling to a 100 mV split on column 15's bitlines, the far end of the wordline,
on a read of row 0 after it has been written on the raised rail (`bench/hot_subarray_split.sp`). Each bitline pair
carries copies of the devices it sees in the column periphery. The limit of 0.55 ns is the access budget's 0.30 ns
for the wordline driver and half of the 0.50 ns sense timer.

The figures below are from the extracted layout, in one `signoff run signoff/hot_subarray.toml -j 1` on d67045a
that ended SIGNOFF PASS with zero DRC errors in both decks, a unique LVS match and the planted fault caught. The
bench drives ROW_OFF0 from its own kit inverter on the same input as ROW_B0. The second column is the drawing
with one gate for both driver devices, and the third the one with the 8 um driver and the 12 um read switch,
each from the run of the same command before the next change.

| Corner | Split gate, extracted | One gate, extracted | 8 um driver, extracted |
|---|---|---|---|
| tt | 0.102 ns | 0.103 ns | 0.133 ns |
| ss_cold | 0.178 ns | 0.181 ns | 0.246 ns |
| ff_hot | 0.069 ns | 0.069 ns | 0.085 ns |
| sf_cold | 0.152 ns | 0.152 ns | 0.218 ns |
| fs_hot | 0.115 ns | 0.117 ns | 0.149 ns |

The extraction is capacitance only (the default), so the poly and met1 resistance of the wordline is not in these
figures. The wordline is strapped in met1 at every cell, which keeps that resistance small.

The wiring capacitance of each net is the sum of its capacitors in `build/extracted/hot_subarray.spice`, to
ground and to every other net, as `signoff extract` wrote it for this drawing and for the earlier one. The split
gate leaves them as they were, and each ROW_OFF carries 0.35 fF and each ROW_B 0.70 fF. The device junctions are
not included, because they are in the devices' own areas.

| Net | This drawing | Earlier drawing |
|---|---|---|
| WL0 | 27.2 fF | 26.4 fF |
| WL1 | 27.1 fF | 26.2 fF |
| VWL | 14.5 fF | 11.1 fF |

The twice as long drain of the 16 um driver adds 0.8 fF to the wordline, mostly to VWL, to the VDDW well and to
the next wordline. Most of the wordline's capacitance is in the array, where the strap and the poly cross
every cell. We tried the driver as four 4 um fingers in each row as well, which kept the block narrower. Its
drains sit 0.48 um from the sources instead of 0.96 um, and the wordline came to 28.3 fF with met1 on the
sources and to 27.5 fF with li sources.

## In the macro

`signoff/quesp.toml` gives hot_subarray its layout, so every macro deck simulates the extraction of the drawn block
while the rest of the macro stays schematic. The macro's figures are given in the datasheet.

The `rail_switch` bench (a hot write, then a hot read, on the subarray with its precharge) was run on this
extraction at five corners with `signoff sim signoff/quesp.toml rail_switch --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
-j 2`. VWL stays well inside its 50 mV row when the rail returns to VDDH after the write.

| Corner | VWL above VDDW, extracted hot subarray |
|---|---|
| tt | 12.2 mV |
| ss_cold | 12.6 mV |
| ff_hot | 7.8 mV |
| sf_cold | 11.1 mV |
| fs_hot | 11.6 mV |

## Planted fault

The planted layout fault `tests/faults/nwell_vddh.patch` moves the switch's well tap from its VDDW row to its three
VDDH rows. The well then joins VDDH to VDDW, and LVS fails with the two ports shorted.
