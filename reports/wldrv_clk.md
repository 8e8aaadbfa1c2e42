# Clocked wordline drivers gd_wldrvclk_1 / _2 after extraction

The `cg` candidate of reports/restorer_study.md, laid out: gd_wldrv_<n>'s common-gate restorer
with its X node clocked. MCG (common gate, gate on VG, source on DOT) pulls X low through the foot
MFT (two fingers, 2 x 0.74 um, gate SE) only while SE is high (the access window); MPRE (1.0 um
PMOS, gate SE) precharges X while SE is low; the keeper MLD (0.3 / 1.0 um) holds X against a
deselected row's subthreshold current in the window. The buffer after X is gd_wldrv_<n>'s
(1/2/4 fingers for _1, 1/3/9 for _2). Foot, precharge and keeper sit in the upper half-row (a
flipped standard-cell row) over the buffer's first stage, so the cells are narrower than the
static drivers. SE is a Metal4 spine from edge to edge (one clock per decoder column; rows join
it by abutment, checked in gd_abut_meclk_lvs).

| cell | size um | area um2 | static counterpart |
|---|---|---|---|
| gd_wldrvclk_1 | 8.64 x 7.56 | 65.3 | gd_wldrv_1 10.56 x 7.56, 79.8 |
| gd_wldrvclk_2 | 12.48 x 7.56 | 94.3 | gd_wldrv_2 13.44 x 7.56, 101.6 |

Sign-off: kit DRC clean and LVS matched alone (tests 02/03), in gd_abut_meclk_lvs (two rows of
gd_menand4_n1 | gd_wldrvclk_2 | bits, one SE label: DRC clean, deep LVS matched), beside and
over sg13g2_stdcell cells (gd_abut_std, DRC clean), and routed in the OpenROAD block (`make
block`: wld2 / wld3 are gd_wldrvclk_1 / _2 on the buffered block input `se`; 0 DRVs, DRC clean,
LVS matched). Damaged copies (test 37): NX strap cut (an inner node) and SE gate contact removed
fail LVS; the common-gate device's gate on VSS and MPRE removed fail the bench.

## Bench

`make wldrvclk` (`python -m guidedot.bench.restorer --cands gd_wldrvclk_1 gd_wldrvclk_2`, bench
sim/restorer_tran.sp): every netlist is kpex 2.5D (build/pex): the ME slice gd_menand4_n1 with
gd_clamp / gd_febias (IREF 150 uA, enabled) and gd_vgref (VG), and a bank of 16 rows of the cell
under test on one SE and one VG (the 15 other rows deselected, their dot from a second slice).
Corners: typ mos_tt/hbt_typ 25 C 1.2 V; slow mos_ss/hbt_wcs 125 C 1.08 V; fast mos_ff/hbt_bcs
-40 C 1.32 V (VDD = VCC). Wordline of N columns (bit gates + Metal3), far end. Columns,
definitions and the timing of the windows as in reports/restorer_study.md ("REF or VG" is VG
here; "SEB" is SE's inverse: the window is SE high).

<!-- table: make wldrvclk (build/sim/wldrvclk_table.md) -->
| candidate | corner | columns | dot high / low V | REF or VG V (range in access) | dot crosses REF after A0 rise / fall ps | min setup sel / desel ps | setup used ps | select SEB->WL ps | select A0->WL ps | deselect SEB->WL ps | row restorer fJ selected / deselected | bank restorers + clock fJ | front fJ | restorer idle nA | front enabled uA | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gd_wldrvclk_1 | typ | 16 | 0.394 / 0.015 | 0.929 (0.791..1.013) | - | -200 / 50 | 100 | 234 | 359 | 130 | 109 / 4 | 235 | 2002 | 0.43 | 624 | ok |
| gd_wldrvclk_1 | typ | 64 | 0.394 / 0.015 | 0.929 (0.791..1.013) | - | -200 / 50 | 100 | 260 | 385 | 152 | 155 / 4 | 281 | 2002 | 0.43 | 624 | ok |
| gd_wldrvclk_1 | slow | 16 | 0.381 / 0.013 | 0.885 (0.754..0.953) | - | -200 / 76 | 126 | 389 | 540 | 208 | 76 / 1 | 145 | 1316 | 2.24 | 432 | ok |
| gd_wldrvclk_1 | slow | 64 | 0.381 / 0.013 | 0.885 (0.754..0.953) | - | -200 / 76 | 126 | 429 | 579 | 243 | 112 / 1 | 181 | 1316 | 2.24 | 432 | ok |
| gd_wldrvclk_1 | fast | 16 | 0.458 / 0.021 | 0.997 (0.852..1.096) | - | -200 / 50 | 100 | 149 | 274 | 81 | 155 / 6 | 363 | 2401 | 0.80 | 700 | ok |
| gd_wldrvclk_1 | fast | 64 | 0.458 / 0.021 | 0.997 (0.852..1.096) | - | -200 / 50 | 100 | 167 | 292 | 97 | 214 / 6 | 422 | 2401 | 0.80 | 700 | ok |
| gd_wldrvclk_2 | typ | 16 | 0.394 / 0.015 | 0.929 (0.802..1.004) | - | -200 / 50 | 100 | 263 | 388 | 149 | 158 / 3 | 283 | 2003 | 0.78 | 624 | ok |
| gd_wldrvclk_2 | typ | 64 | 0.394 / 0.015 | 0.929 (0.802..1.004) | - | -200 / 50 | 100 | 278 | 403 | 163 | 205 / 3 | 330 | 2003 | 0.78 | 624 | ok |
| gd_wldrvclk_2 | slow | 16 | 0.381 / 0.013 | 0.884 (0.764..0.944) | - | -200 / 76 | 126 | 435 | 586 | 238 | 115 / 1 | 184 | 1316 | 4.35 | 432 | ok |
| gd_wldrvclk_2 | slow | 64 | 0.381 / 0.013 | 0.884 (0.764..0.944) | - | -200 / 76 | 126 | 457 | 608 | 259 | 151 / 1 | 220 | 1316 | 4.35 | 432 | ok |
| gd_wldrvclk_2 | fast | 16 | 0.458 / 0.021 | 0.998 (0.863..1.087) | - | -200 / 50 | 100 | 169 | 294 | 95 | 218 / 6 | 425 | 2402 | 1.44 | 700 | ok |
| gd_wldrvclk_2 | fast | 64 | 0.458 / 0.021 | 0.998 (0.863..1.087) | - | -200 / 50 | 100 | 180 | 305 | 105 | 276 / 6 | 484 | 2402 | 1.44 | 700 | ok |

Made again with gd_vgref's VCL spine as a pin (it floated in the cell's own extraction) and the cells' extraction checked (guidedot/signoff/pexwrap.py): every figure within 1 ps and 1 fJ of the table before (`make wldrvclk` at 716e673).

(measured in 141 s on 4 cores beside other runs; the table before: 199 s on 8 cores)
<!-- end table -->

## What extraction changed, and where the cell stands

- Against the schematic `cg` (restorer_study.md, 16 columns, gd_wldrvclk_1): SE -> WL 203 -> 234 ps
  typ (+15 %), 344 -> 389 ps slow (+13 %); A0 -> WL 328 -> 359 ps typ (+9 %), 486 -> 540 ps slow
  (+11 %); deselect 117 -> 130 ps typ, 189 -> 208 ps slow. Minimum setups unchanged (the window
  may open before the address; it must close >= 50 / 76 ps typ / slow after the dot of the next
  row is valid). Function right at every corner and load; idle current of a row < 5 nA.
- Against the static drivers (me_vs_cmos.md, ME-4 + gd_wldrv_2, A0 -> WL): select 321 / 336 ps
  typ at 16 / 64 columns there; here 359 / 385 ps (gd_wldrvclk_1) with the window 100 ps after the
  address. Deselect 603 / 618 ps there, 130 / 152 ps from the closing SE edge here, at or below
  the CMOS path (kit NAND4 + gd_wldrv_cmos ~175 / 190 ps). The clocked driver trades ~40 ps of
  select for ~450 ps of deselect: the cycle is no longer set by the dot's recovery. It does not
  change the ME front's static current (624 uA enabled, two slices and the bank's shared cells),
  which remains the ME path's cost.
- gd_wldrvclk_2 (1/3/9 buffer) is slower than gd_wldrvclk_1 (1/2/4) at 64 columns too (278 vs
  260 ps SE -> WL typ): 64 columns of wordline are light enough that the smaller chain wins. The
  same sizing holds for gd_wldrv_2; _2 earns its area only past ~128 columns (not measured here).
- VG moves 0.75..1.10 V during the windows (16 rows on gd_vgref's weak output); the function held
  at every corner, but a VG decoupling capacitor in the decoder column is still worth drawing.
- Not done: no Liberty view for the clocked drivers yet (the block places them without timing;
  OpenROAD warns ORD-2011 for them as for the bias cells), no mismatch Monte Carlo of the restore
  threshold.
