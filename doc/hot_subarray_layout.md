# Hot subarray layout

The hot subarray is the one drawn block of QUESP: 4 x 16 hot cells, the four dual-rail wordline drivers and the
rail switch with its gates, exactly as `netlist/hot_subarray.spice` connects them. `layout/hot_subarray.py` draws
it with klayout.db under the kit's logic rules (not the SRAM rules) and writes `build/gds/hot_subarray.gds`.
`make layout` runs it, and `layout/plot_layout.py` renders the picture below from that GDS.

![Hot subarray layout](hot_subarray_layout.png)

The array sits on the right, with the bitlines leaving at the bottom edge where the column periphery goes. The
drivers are the column on the left of the array, and the rail switch, its capacitor and its gate row fill the
corner below them.

## Floorplan

| Part | Size | Notes |
|---|---|---|
| Bitcell | 5.35 x 1.92 um | rows mirrored in y, columns in x |
| Array | 85.6 x 7.68 um | 16 columns by 4 rows |
| Tap rows | 1.5 um above and below the array | substrate taps on VSS, n-well taps on VDDH, VSS and VDDH rails |
| Drivers | 4.4 um wide, left of the array | one per row, pitch-matched |
| Rail switch and gate row | 11.4 x 9.9 um, below the drivers | VWL capacitor left of the switch |
| Bounding box | 97.1 x 19.1 um, 1856 um2 (`hot_subarray.area_um2`) | includes the space under the array that the column periphery takes |

Every port of `hot_subarray` is labelled in the top cell: BL0 to BL15 and BLB0 to BLB15 on met2 at the bottom
edge, ROW_B0 to ROW_B3 on met1 at each driver's input contact, RAIL_W on met2 in the gate row, VSS and VDDH on
the lower tap row's met1 rails, and VDDW on the drivers' met2 well line.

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

The driver PMOS (4.0 um) and NMOS (1.0 um) are each folded into two fingers on vertical strips that run through all
four rows. The sources sit on the row edges and are shared with the next row, and the drains meet in the middle of
the row, where the wordline strap leaves for the array. ROW_B enters on a poly bar beyond the NMOS.

The two 8 um rail switches continue the driver PMOS strip below row 0 as eight 2 um fingers, four on GATE_H and
four on GATE_W, so they share the drivers' n-well and VWL line without any extra well. The gate row of the switch
(the inverter, the two NOR gates, the two switch gate drivers and the two feedback inverters) is a strip of static
gates on VDDW below it, whose n-well merges with the switch's. The n-wells of the switches, the drivers and the
gate row are therefore one well on VDDW, tapped by an n+ strip beside the driver PMOS. It lies at least 3.1 um from the
cells' VDDH wells. The 2 x 2 um VWL capacitor is placed left of the switch.

## Checks

`signoff run signoff/hot_subarray.toml` checks the block: zero DRC errors in KLayout and in Magic, and netgen
matches the extraction to the schematic uniquely (427 devices: 256 nfet_01v8_lvt, 153 pfet_01v8, 18 nfet_01v8).
`signoff extract signoff/hot_subarray.toml hot_subarray` repeats the match in a few seconds.

The block's own row times ROW_B0 falling to a 100 mV split on column 15's bitlines, the far end of the wordline,
on a read of row 0 after it has been written on the raised rail (`bench/hot_subarray_split.sp`). Each bitline pair
carries copies of the devices it sees in the column periphery. The limit of 0.55 ns is the access budget's 0.30 ns
for the wordline driver and half of the 0.50 ns sense timer.

| Corner | Split time, extracted layout |
|---|---|
| tt | 0.213 ns |
| ss_cold | 0.393 ns |
| ff_hot | 0.136 ns |
| sf_cold | 0.366 ns |
| fs_hot | 0.233 ns |

The extraction is capacitance only (the default), so the poly and met1 resistance of the wordline is not in these
figures. The wordline is strapped in met1 at every cell, which keeps that resistance small.

## In the macro

`signoff/quesp.toml` gives hot_subarray its layout, so every macro deck simulates the extraction of the drawn block
while the rest of the macro stays schematic. One `read_access` run at tt, from `signoff sim signoff/quesp.toml
read_access --corner tt`, with and without `--schematic`:

| Figure | Extracted hot subarray | Schematic hot subarray |
|---|---|---|
| Hot read access | 1.727 ns | 1.769 ns |
| Cold read access | 2.018 ns | 2.019 ns |
| Hot less cold | -0.291 ns | -0.249 ns |
| Wrong bits | 0 | 0 |
| VWL above VDDW after a hot write | 34.2 mV | 25.5 mV |
| Hot wordline on reads, away from vhot | 5.9 mV | 1.5 mV |

The schematic column has no wire loads on the hot bitlines and wordlines, because the drawn block's netlist no
longer carries estimates. The other corners of the macro have not been run on the extraction yet.

## Planted fault

The planted layout fault `tests/faults/nwell_vddh.patch` moves the switch's well taps to its VDDH rows. The well
then joins VDDH to VDDW, and LVS fails with the two ports shorted.
