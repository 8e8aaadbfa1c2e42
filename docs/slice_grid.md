# Slice grid and metal assignment

One grid for every leaf cell of the macro; the values live in `guidedot/tech.py`.

| quantity | value | why |
|---|---|---|
| row pitch | 7.56 um | 2 x CoreSite height (3.78); 18 Metal1/Metal3 tracks (0.42). One npn13G2 follower with its substrate-tie ring is 7.1 um tall alone, 6.21 um at the shared-ring pitch, so one follower row fits and a standard-cell pair of rows (the upper one flipped) stands beside it. |
| column pitch | 0.96 um | 2 x CoreSite width (0.48); 2 Metal2/Metal4 tracks (0.48). Every slice is a whole number of columns wide. |
| half row | 3.78 um | column ends, corners and (later) column periphery are multiples of this tall. |
| rails | VSS Metal1 0.44 um on y = 0 and y = 7.56, VDD Metal1 0.44 um on y = 3.78 | the same rail order as two sg13g2_stdcell rows, the upper one flipped, so glue cells abut the row. |
| ties | substrate tie under every VSS rail, NWell tie under every VDD rail (inset from the cell edge) | every cell is tapped by itself; a lone cell is DRC clean. |
| NWell band | y = 1.75 .. 5.81 um, full cell width, in every row cell | neighbours always merge their NWell; N+ Activ stays at y <= 1.44 or >= 6.12 (NW.d). |

Tracks: the grid follows the kit's technology LEF (`sg13g2_tech.lef`: Metal1/3/5 horizontal at
0.42, Metal2/4 vertical at 0.48). OpenROAD-flow-scripts' ihp-sg13g2 `make_tracks.tcl` uses other
pitches (Metal1 0.48, Metal2 0.42, ...); the block flow will state the LEF pitches with
its own `make_tracks`, so pins inside our slices land on tracks.

## Metal assignment

| net | metal | direction |
|---|---|---|
| wordline | Metal3, centred y = 1.60 um in its row | horizontal |
| bitline | Metal2, centred x = 0.72 um in its column | vertical |
| VDD / VSS | Metal1 rails; Metal4 straps in the tap slice (VSS x = 0.24, VDD x = 0.72) | horizontal / vertical |
| read-path supply VCC_RP and follower bias VB | Metal5 (horizontal, along the decoder rows), TopMetal1 straps | never on the Metal1 rails |
| access-window clock SE of gd_wldrvclk_* | Metal4 spine at x = 0.48 in the driver, cell edge to cell edge (rows join it by abutment) | vertical |
| SE0, SE1, VG of gd_wldrvclkh_* | Metal4 spines at x = 0.48, 0.96, 1.44 in the driver, cell edge to cell edge | vertical |
| address lines A<j>T / A<j>C, VB and VG straps of the decoder column | Metal4 over the CMOS section on the tracks of `menand.py` (ADDR_X, VB_X, VG_X), kept free in every cell of the column; input j is tapped by one Via3 on its Metal3 stub at TAP_Y[j] | vertical |
| VCL in the decoder column | Metal4 spine at x = VCL_X (4.80) edge to edge in the ME slices, gd_clamp and gd_vgref (rows join it by abutment) | vertical |
| column periphery joins: mux DL -> sense amp DL, sense amp Q / QB -> latch S / R | Metal5 spines meeting at the cell edges, x = 1.92 (DL), 0.48 / 2.88 (Q / QB) in a 3.84 group | vertical |
| sense amp SAE / REF | Metal3 lines edge to edge, y = 2.10 / 5.46 in the 15.12 sense-amp row | horizontal |
| latch output DOUT | Metal2 at x = 0.48 down to the latch's bottom edge | vertical |

## Cells and area

| cell | size (um) | area (um^2) |
|---|---|---|
| gd_rombit_via, gd_rombit_blank | 0.96 x 7.56 | 7.26 |
| gd_nand4_cmos | 3.84 x 7.56 | 29.03 |
| gd_tap | 0.96 x 7.56 | 7.26 |
| gd_edge_row | 0.96 x 7.56 | 7.26 |
| gd_edge_col, gd_corner, gd_edge_dec | 0.96 x 3.78 | 3.63 |
| gd_rombit2_via, gd_rombit2_blank, gd_tap2, gd_edge_row2 (half-row bit rows) | 0.96 x 3.78 | 3.63 |
| gd_fill_dec | 0.96 x 7.56 | 7.26 |
| gd_decap_vcl / gd_decap_vg (bias-node decoupling, 62 / 71 fF at typ) | 3.84 x 7.56 | 29.03 |
| gd_menand2 / gd_menand3 | 24.96 / 30.72 x 7.56 | 188.7 / 232.2 |
| gd_menand4_n1 / gd_menand4_n2 | 36.48 / 44.16 x 7.56 | 275.8 / 333.8 |
| gd_clamp | 19.20 x 7.56 | 145.2 |
| gd_febias | 6.72 x 7.56 | 50.8 |
| gd_wldrv_1 / gd_wldrv_2 / gd_wldrv_cmos | 10.56 / 13.44 / 9.60 x 7.56 | 79.8 / 101.6 / 72.6 |
| gd_wldrvclk_1 / gd_wldrvclk_2 | 8.64 / 12.48 x 7.56 | 65.3 / 94.3 |
| gd_wldrvclkh_0 / gd_wldrvclkh_1 (half row, one wordline each) | 8.64 x 3.78 | 32.7 |
| gd_areg | 7.68 x 7.56 | 58.1 |
| gd_precharge | 0.96 x 7.56 | 7.26 |
| gd_colmux4, gd_colmux4p | 3.84 x 7.56 | 29.03 |
| gd_senseamp, gd_outlatch, gd_sa_ref | 3.84 x 15.12 | 58.06 |
| gd_colfill7 / gd_colfill | 0.96 x 7.56 / 15.12 | 7.26 / 14.52 |
| gd_timer | 28.80 x 15.12 | 435.5 |
| gd_rowctl / gd_pchdrv | 11.52 x 7.56 | 87.1 |
| gd_colsel | 14.40 x 7.56 | 108.9 |
| gd_saedrv | 8.64 x 15.12 | 130.6 |
| gd_iref | 8.64 x 7.56 | 65.3 |

## Bipolar sections

A slice with HBTs (ME slices, gd_clamp) has a CMOS section (left, 8.64 um, the usual rails, ties
and NWell band) and a bipolar section (right). Over the bipolar section the Metal1 VSS rails carry
no tie and there is no VDD rail: the npn13G2 tie ring and pSD, and the Schottky's ThickGateOx,
leave no room for a rail tie of the row above or below (Act.b, pSD.b, npnG2.c, TGO.b, TGO.e), and
the HBT's terminal metal sits where the VDD rail would be, so VDD crosses on Metal4 and returns to a
Metal1 stub at the right edge. Hence a bipolar section stacks only on bipolar sections (the
decoder column), on gd_fill_dec, or on the column end gd_edge_dec; `gd_abut_menand*` check this.

## Area cost of the grid

The bit cell needs about 2 um of the 7.56 um row: the row pitch is set by the npn13G2 follower,
not by the bit. A 64 x 16 ROM with a 4:1 column mux has 16 rows of 64 columns, so the bit array is
61.4 x 121 um = 7,430 um^2 for the bits alone (66.2 x 128.5 um with taps, edges and column ends),
where a bit drawn to its own 3.78 um height would take half of that.
The cost buys one grid for decoder, bits and periphery. Ways to win it back: two bit rows per
decoder row (each follower dot then drives a 2:1 row select), or a follower row shared by two
mirrored bit rows. The half-row bit cells (gd_rombit2_*, gd_tap2, gd_edge_row2, 3.78 um tall,
VSS at the bottom and VDD on the top edge) are the bit side of either: a cell in R0 with the
same cell mirrored above it on the shared VDD rail has exactly the rails, ties and NWell band of
one 7.56 row, so the pair stacks on gd_precharge, under gd_edge_col / gd_corner and beside 7.56
cells. The decoder side (the 2:1 row select) is not drawn yet.
