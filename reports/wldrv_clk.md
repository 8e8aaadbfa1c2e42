# Wordline drivers of the 7.56 um row after extraction: clocked gd_wldrvclk_1 / _2, static gd_wldrv_1 / _2 / _cmos

Run: commit `22056dd`, command `make wldrvclk`.

Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): `979ed474ec2133024ad7ff686e71e43b07777196`

Every figure below is made by the command above and read by CI (tests 33 and 37): the digest
must be today's, every figure must meet its limit, and per limit the case closest to it is
simulated again and must give every figure of its row here within two units of the last digit
(figures to 4 significant digits) or the bench's resolution, whichever is larger: 0.1 ps,
ngspice's VNTOL (1 uV, 0.001 mV) for a level, 0.1 mV for a level in V, its ABSTOL (1 pA) for a
current. (Levels of a wordline held low sit below 1 uV here: a rerun is held to that 1 uV, not to
their digits.) Every netlist is kpex 2.5D (build/pex); WL is the far end of an N-column wordline
(spice.row_load: bit gates + Metal3, 8 sections).

## Clocked drivers

gd_wldrvclk_1 / _2 in the 16-row bank of guidedot/bench/restorer.py (sim/restorer_tran.sp): the ME
slice gd_menand4_n1 with gd_clamp, gd_febias (IREF 150 uA, enabled) and gd_vgref (VG); the 15 other
rows deselected on a second slice's dot. The clock SE opens 100 ps after the address at every corner.
Corners: typ mos_tt/hbt_typ 25 C 1.2 V; slow mos_ss/hbt_wcs 125 C 1.08 V; fast mos_ff/hbt_bcs -40 C
1.32 V (VDD = VCC). Limits: WL below 0.1 VDD in a deselected row's window, in the window after the
selection (from 0.5 ns into it) and after the access; above 0.9 VDD at the end of the selected row's
window; select from A0 inside the access (< 2500 ps), from SE inside its window (< 2500 ps - setup),
deselect before the next window is judged (< setup + 500 ps). dot high / low, VG and idle current:
recorded, compared on rerun, no limit.

| cell | corner | columns | VDD V | setup ps | WL deselected window mV | WL selected V | WL next window mV | WL after access mV | select A0->WL ps | select SE->WL ps | deselect SE->WL ps | dot high V | dot low V | VG V | restorer idle nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gd_wldrvclk_1 | typ | 16 | 1.200 | 100.0 | 0.09994 | 1.200 | -0.00003138 | 0.0004221 | 358.9 | 233.9 | 129.6 | 0.3943 | 0.01465 | 0.9286 | 0.4297 |
| gd_wldrvclk_1 | typ | 64 | 1.200 | 100.0 | 0.05191 | 1.200 | -0.00003246 | 0.0004242 | 385.3 | 260.3 | 151.6 | 0.3943 | 0.01465 | 0.9286 | 0.4297 |
| gd_wldrvclk_1 | slow | 16 | 1.080 | 100.0 | 0.1978 | 1.080 | 0.0005051 | 0.0009403 | 530.5 | 405.5 | 209.5 | 0.3811 | 0.01291 | 0.8848 | 2.242 |
| gd_wldrvclk_1 | slow | 64 | 1.080 | 100.0 | 0.1073 | 1.080 | 0.001152 | 0.0009423 | 569.9 | 444.9 | 243.9 | 0.3811 | 0.01291 | 0.8848 | 2.242 |
| gd_wldrvclk_1 | fast | 16 | 1.320 | 100.0 | 0.08832 | 1.320 | -0.00001255 | 0.0004050 | 274.0 | 149.0 | 81.17 | 0.4584 | 0.02108 | 0.9973 | 0.7986 |
| gd_wldrvclk_1 | fast | 64 | 1.320 | 100.0 | 0.04205 | 1.320 | -0.00001337 | 0.0004077 | 292.1 | 167.1 | 96.63 | 0.4584 | 0.02108 | 0.9973 | 0.7986 |
| gd_wldrvclk_2 | typ | 16 | 1.200 | 100.0 | 0.07993 | 1.200 | -0.000005105 | 0.0002790 | 388.4 | 263.4 | 149.3 | 0.3943 | 0.01465 | 0.9292 | 0.7848 |
| gd_wldrvclk_2 | typ | 64 | 1.200 | 100.0 | 0.05875 | 1.200 | -0.000005292 | 0.0002796 | 403.3 | 278.3 | 163.2 | 0.3943 | 0.01465 | 0.9292 | 0.7848 |
| gd_wldrvclk_2 | slow | 16 | 1.080 | 100.0 | 0.1530 | 1.080 | 0.002099 | 0.0008028 | 576.6 | 451.6 | 244.4 | 0.3811 | 0.01291 | 0.8844 | 4.346 |
| gd_wldrvclk_2 | slow | 64 | 1.080 | 100.0 | 0.1109 | 1.080 | 0.004190 | 0.0008034 | 598.8 | 473.8 | 265.7 | 0.3811 | 0.01291 | 0.8844 | 4.346 |
| gd_wldrvclk_2 | fast | 16 | 1.320 | 100.0 | 0.06621 | 1.320 | 0.000006650 | 0.0002725 | 294.2 | 169.2 | 95.22 | 0.4584 | 0.02108 | 0.9983 | 1.440 |
| gd_wldrvclk_2 | fast | 64 | 1.320 | 100.0 | 0.04038 | 1.320 | 0.000006467 | 0.0002733 | 304.7 | 179.7 | 105.0 | 0.4584 | 0.02108 | 0.9983 | 1.440 |

## Static drivers

gd_wldrv_1 / _2 / _cmos alone (sim/wl_drv.sp): gd_wldrv_1 / _2 from an ideal ME dot between the
corner's lowest dot high with the clamp (reports/safety.md, worst case per corner) and 0 V, VG 0.75 V
ideal; gd_wldrv_cmos from a full-swing A. Input falls (select) at 3 ns and rises at 8 ns; select /
deselect: input at half its swing to the far end at VDD/2. WL selected at 7.9 ns, before at 3 ns,
after at 16 ns. Limits: WL selected above 0.9 VDD, before and after below 0.1 VDD, select inside
(0, 5000) ps, deselect inside (0, 8000) ps. Currents: recorded, no limit.

| cell | corner | columns | VDD V | input high V | select ps | deselect ps | WL selected V | WL before mV | WL after mV | I(VDD) selected uA | I(VDD) deselected uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gd_wldrv_1 | typ | 16 | 1.200 | 0.2820 | 245.1 | 515.7 | 1.200 | 0.00005044 | 0.00005044 | 10.38 | 1.513 |
| gd_wldrv_1 | typ | 64 | 1.200 | 0.2820 | 271.5 | 539.2 | 1.200 | 0.00005044 | 0.00005044 | 10.38 | 1.513 |
| gd_wldrv_1 | slow | 16 | 1.080 | 0.3800 | 320.0 | 770.3 | 1.080 | 0.0005858 | 0.0005858 | 5.660 | 0.1518 |
| gd_wldrv_1 | slow | 64 | 1.080 | 0.3800 | 359.3 | 806.4 | 1.080 | 0.0005858 | 0.0005858 | 5.660 | 0.1518 |
| gd_wldrv_2 | typ | 16 | 1.200 | 0.2820 | 270.3 | 556.2 | 1.200 | 0.00005044 | 0.00005044 | 10.38 | 1.513 |
| gd_wldrv_2 | typ | 64 | 1.200 | 0.2820 | 285.2 | 571.2 | 1.200 | 0.00005044 | 0.00005044 | 10.38 | 1.513 |
| gd_wldrv_2 | slow | 16 | 1.080 | 0.3800 | 357.9 | 831.6 | 1.080 | 0.0005858 | 0.0005858 | 5.661 | 0.1539 |
| gd_wldrv_2 | slow | 64 | 1.080 | 0.3800 | 380.0 | 854.3 | 1.080 | 0.0005858 | 0.0005858 | 5.661 | 0.1539 |
| gd_wldrv_cmos | typ | 16 | 1.200 | 1.200 | 141.2 | 130.3 | 1.200 | 0.00005044 | 0.00005043 | 0.0005254 | 0.0007211 |
| gd_wldrv_cmos | typ | 64 | 1.200 | 1.200 | 155.9 | 144.3 | 1.200 | 0.00005044 | 0.00005044 | 0.0005254 | 0.0007211 |
| gd_wldrv_cmos | slow | 16 | 1.080 | 1.080 | 214.3 | 198.7 | 1.080 | 0.0005858 | 0.0005858 | 0.002424 | 0.004325 |
| gd_wldrv_cmos | slow | 64 | 1.080 | 1.080 | 236.3 | 219.9 | 1.080 | 0.0005858 | 0.0005858 | 0.002424 | 0.004325 |

<!-- Written by hand below this line: `make wldrvclk` keeps it as it is; CI reads only the tables above. -->

## The cells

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
fail LVS; the common-gate device's gate on VSS and MPRE removed fail the bench (in CI its smallest
form, one row without the bank at typ into 16 columns, which the undamaged cell passes).

## The operating-point study (a record: not made by `make wldrvclk`, not read by CI)

Made by `python -m guidedot.bench.restorer --cands gd_wldrvclk_1 gd_wldrvclk_2` (then the recipe of
`make wldrvclk`), bench sim/restorer_tran.sp on the same kpex netlists and bank as the kept table
above, but with the smallest setups found by bisection (one row, no bank) and the clock placed 50
ps after the larger of them: 100 ps at typ and fast, where its figures are the kept table's to the
ps, and 126 ps at slow. The kept table runs slow at 100 ps too: there its select from A0 is 9..10 ps
shorter, from SE 16..17 ps longer (the window opens before the dot has settled) and its deselect
1..7 ps longer than here. Columns and the timing of the windows as in reports/restorer_study.md
("REF or VG" is VG here; "SEB" is SE's inverse: the window is SE high).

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

Made again with gd_vgref's VCL spine as a pin (it floated in the cell's own extraction) and the cells' extraction checked (guidedot/signoff/pexwrap.py): every figure within 1 ps and 1 fJ of the table before (the same command at 716e673).

(measured in 141 s on 4 cores beside other runs; the table before: 199 s on 8 cores)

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
