# Column read: worst case over the data patterns, dummy-column reference

The macro's REF has since gained a load in gd_sa_ref (a PMOS from VDD, gate on VSS) and its timer
closes the wordlines as SAE fires (reports/readback.md); the columns of this bench have neither,
and stand for the column before that change.

One sense amp's 64 bits (4 bitlines x 16 rows, kpex 2.5D CC netlists of the tiled column stack, extracted flat,
3 mux groups, the read group in the middle, plus the reference row) and the dummy column that makes
REF; gd_senseamp from its own kpex netlist. guidedot/bench/column.py, sim/col_read.sp.
Sense amp offset: 100-sample Monte Carlo (kpex, mos_tt_mismatch, REF 0.95 V): sigma 21.9 mV,
3 sigma = 66 mV.

The reads CI gates (t_sae 190 ps, typ and slow) are kept, with the run and the digest of their inputs, in
reports/column_proof.md (`make column-proof`); the tables here are the bench's history and sweeps.

## The macro's sense instant and the offset budget since the replica timer (commit 5019c0f)

This bench times SAE 190 ps after the wordline, as the fixed-chain timer did; the macro now fires
SAE from a replica bitline (reports/readback.md), 296 ps (typ), 474 ps (slow), 200 ps (fast)
after the wordline in the rom16x4, and its sense amps decide with at least 8.8 sigma of the
combined offset on the CDL. The offset terms, `python -m guidedot.bench.sense_margin --mc 100`
(seeds 1..100): the sense amp's input offset on its flat-extracted netlist at the corner's REF
level (typ 0.898 V, slow 0.827 V, fast 0.959 V) 23.6 / 23.6 / 23.7 mV, REF's own spread 5.53 /
4.77 / 6.35 mV. In those units the worst read above (slow, adverse0, 62 mV) is 2.6 sigma. The
column stack has not been run with the replica's sense instant, flat-extracted or otherwise
(reports/unmet.md).

## gd_colmux4p: PMOS pass gates, DL precharged to VDD (the column mux of the bench)

Scheme: PCHB precharges the bitlines (gd_precharge) and DL / REF (gd_colmux4p's PCHB_DL, same clock)
to VDD; the mux select (SELB low) stays on through the read, so DL and REF stay on their bitlines
while the sense amps resolve; the wordline pulse ends as SAE rises (self-timed to the same edge),
so the bitlines hold. REF: dummy column, 3 bitlines of its mux merged (MERGE 3), one programmed
bit in the reference row (REFCELLS 1): REF falls at 1/3 of a data line's rate before SAE.
The cells are those joined by abutment (gd_abut_colper): DL, Q / QB on Metal5 spines, SAE and REF
Metal3 lines through every amp of the row, so each of the 16 amps on REF adds its 3.84 um of REF
line (kpex: 0.87 fF per amp on REF, 0.20 fF with the former bare gate pad).

<!-- table:gd_colmux4p -->
`python -m guidedot.bench.column --mux gd_colmux4p`: 16 runs, 376 s. VDD 1.2 / 1.08 V (typ / slow). REF: dummy column, 3 bitlines merged by its mux, 1 programmed bit in the reference row, shared by 16 sense amps. Margin at SAE + 35 ps (after the kickback). Pass: right decision and margin > 3 x offset sigma = 66 mV.

| corner | t_sae ps | pattern | read | BL at WL | BL swing | DL at WL | DL at SAE | REF at SAE | margin at SAE mV | DL regen | REF regen | margin mV | decision | WL->Q ps | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 160 | checker | 1 | 1.355 | 0.793 | 1.346 | 0.774 | 1.161 | 387 | 0.671 | 0.899 | 228 | 1 | 389 | yes |
| typ | 160 | checker | 0 | 1.352 | 0.306 | 1.344 | 1.082 | 1.161 | -79 | 0.995 | 0.899 | 96 | 0 | 406 | yes |
| typ | 160 | adverse1 | 1 | 1.380 | 0.797 | 1.369 | 0.791 | 1.161 | 370 | 0.682 | 0.899 | 216 | 1 | 390 | yes |
| typ | 160 | adverse0 | 0 | 1.335 | 0.306 | 1.329 | 1.065 | 1.161 | -96 | 0.981 | 0.899 | 82 | 0 | 416 | yes |
| typ | 190 | checker | 1 | 1.355 | 0.967 | 1.346 | 0.711 | 1.113 | 403 | 0.626 | 0.857 | 231 | 1 | 449 | yes |
| typ | 190 | checker | 0 | 1.352 | 0.357 | 1.344 | 1.033 | 1.114 | -81 | 0.948 | 0.857 | 91 | 0 | 439 | yes |
| typ | 190 | adverse1 | 1 | 1.380 | 0.981 | 1.369 | 0.723 | 1.113 | 390 | 0.633 | 0.857 | 223 | 1 | 450 | yes |
| typ | 190 | adverse0 | 0 | 1.335 | 0.353 | 1.329 | 1.019 | 1.114 | -95 | 0.937 | 0.857 | 80 | 0 | 447 | yes |
| slow | 160 | checker | 1 | 1.223 | 0.421 | 1.213 | 0.895 | 1.141 | 246 | 0.810 | 0.929 | 118 | 1 | 531 | yes |
| slow | 160 | checker | 0 | 1.220 | 0.169 | 1.212 | 1.085 | 1.141 | -56 | 1.014 | 0.929 | 85 | 0 | 560 | yes |
| slow | 160 | adverse1 | 1 | 1.249 | 0.423 | 1.235 | 0.918 | 1.141 | 224 | 0.830 | 0.929 | 99 | 1 | 550 | yes |
| slow | 160 | adverse0 | 0 | 1.203 | 0.169 | 1.197 | 1.068 | 1.141 | -74 | 0.999 | 0.929 | 70 | 0 | 579 | yes |
| slow | 190 | checker | 1 | 1.223 | 0.514 | 1.213 | 0.827 | 1.113 | 287 | 0.744 | 0.904 | 161 | 1 | 542 | yes |
| slow | 190 | checker | 0 | 1.220 | 0.204 | 1.212 | 1.052 | 1.114 | -62 | 0.982 | 0.905 | 77 | 0 | 594 | yes |
| slow | 190 | adverse1 | 1 | 1.249 | 0.517 | 1.235 | 0.847 | 1.113 | 266 | 0.761 | 0.904 | 143 | 1 | 551 | yes |
| slow | 190 | adverse0 | 0 | 1.203 | 0.204 | 1.197 | 1.034 | 1.114 | -79 | 0.967 | 0.905 | 62 | 0 | 614 | NO |
<!-- end table -->

### Result with gd_colmux4p on the flat extraction: 31 of 32 reads pass; slow adverse0 at 190 ps misses (62 mV)

Chosen: t_sae = 190 ps (WL 50 % -> SAE 50 %), MERGE 3, REFCELLS 1, NSHARE 16. Worst margins
(regeneration point, t_sae 190 ps): read 1 223 mV typ / 143 mV slow; read 0 80 mV typ / 62 mV
slow (adverse0), under the 66 mV of 3 sigma: a row of reports/unmet.md. WL -> Q: 439..450 ps typ,
542..614 ps slow.

The table until now came from kpex run on the tiled hierarchy, which leaves every leaf cell's own
wiring without capacitance and puts the wires of cells that share an internal net name on one
top-level net (guidedot/signoff/pexwrap.py, extraction_problems). Extracted flat (the stack
flattened, only its own labels kept; kpex took 55 s on one stack), every net carries its own
wiring: at 190 ps the bitlines swing more (a 1 by 0.97 against 0.92 V typ), but so does a 0 line,
pulled by its neighbours (0.36 against 0.32 V typ); the 0 reads lose 14..45 mV of margin, the 1
reads move by -1..+12 mV.
The table of the hierarchical extraction (the same bench, commit 36a8fc2), kept for comparison:

| corner | t_sae ps | pattern | read | BL at WL | BL swing | DL at WL | DL at SAE | REF at SAE | margin at SAE mV | DL regen | REF regen | margin mV | decision | WL->Q ps | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 160 | checker | 1 | 1.345 | 0.754 | 1.338 | 0.783 | 1.157 | 374 | 0.680 | 0.898 | 218 | 1 | 390 | yes |
| typ | 160 | checker | 0 | 1.342 | 0.269 | 1.336 | 1.104 | 1.157 | -53 | 1.022 | 0.898 | 123 | 0 | 390 | yes |
| typ | 160 | adverse1 | 1 | 1.366 | 0.785 | 1.358 | 0.788 | 1.157 | 369 | 0.681 | 0.898 | 217 | 1 | 390 | yes |
| typ | 160 | adverse0 | 0 | 1.326 | 0.254 | 1.322 | 1.102 | 1.157 | -55 | 1.022 | 0.898 | 124 | 0 | 390 | yes |
| typ | 190 | checker | 1 | 1.345 | 0.921 | 1.338 | 0.717 | 1.110 | 393 | 0.631 | 0.856 | 225 | 1 | 448 | yes |
| typ | 190 | checker | 0 | 1.342 | 0.316 | 1.336 | 1.058 | 1.110 | -52 | 0.978 | 0.857 | 121 | 0 | 421 | yes |
| typ | 190 | adverse1 | 1 | 1.366 | 0.967 | 1.358 | 0.721 | 1.110 | 389 | 0.633 | 0.856 | 223 | 1 | 449 | yes |
| typ | 190 | adverse0 | 0 | 1.326 | 0.296 | 1.322 | 1.060 | 1.110 | -50 | 0.982 | 0.857 | 125 | 0 | 419 | yes |
| slow | 160 | checker | 1 | 1.213 | 0.399 | 1.206 | 0.900 | 1.135 | 235 | 0.819 | 0.926 | 107 | 1 | 542 | yes |
| slow | 160 | checker | 0 | 1.210 | 0.148 | 1.204 | 1.093 | 1.135 | -42 | 1.026 | 0.927 | 99 | 0 | 544 | yes |
| slow | 160 | adverse1 | 1 | 1.236 | 0.416 | 1.225 | 0.910 | 1.135 | 225 | 0.826 | 0.926 | 100 | 1 | 549 | yes |
| slow | 160 | adverse0 | 0 | 1.195 | 0.139 | 1.191 | 1.085 | 1.135 | -51 | 1.020 | 0.927 | 93 | 0 | 549 | yes |
| slow | 190 | checker | 1 | 1.213 | 0.488 | 1.206 | 0.834 | 1.108 | 274 | 0.753 | 0.902 | 149 | 1 | 549 | yes |
| slow | 190 | checker | 0 | 1.210 | 0.179 | 1.204 | 1.063 | 1.108 | -45 | 0.997 | 0.903 | 94 | 0 | 573 | yes |
| slow | 190 | adverse1 | 1 | 1.236 | 0.509 | 1.225 | 0.841 | 1.108 | 267 | 0.758 | 0.902 | 144 | 1 | 551 | yes |
| slow | 190 | adverse0 | 0 | 1.195 | 0.168 | 1.191 | 1.057 | 1.108 | -51 | 0.993 | 0.903 | 90 | 0 | 577 | yes |

Everything below this point, down to the next section, was measured on the hierarchical
extraction and stays as it was written.

Before / after the abutment joins (t_sae 190 ps; before: separate REF / SAE pins, Metal5 routes
drawn in the stack, MERGE 4):

| | read 1 margin typ / slow | read 0 margin typ / slow | WL -> Q typ / slow |
|---|---|---|---|
| before (MERGE 4) | 260 / 165 mV | 110 / 102 mV | 409..420 / 511..549 ps |
| after, MERGE 4 | 269..271 / 169..173 mV | 75..80 / 66..70 mV | 410..452 / 519..625 ps |
| after, MERGE 3 (chosen) | 223..225 / 144..149 mV | 121..125 / 90..94 mV | 419..449 / 549..577 ps |

With the new stack (gd_colmux4p's DL spine) and the former sense amp netlist the margins stayed
within 4 mV of "before": the change is the sense amp's wiring, mostly its REF line. Per amp on kpex: REF 0.20 -> 0.87 fF (coupling to OUTP 0.25, SAE 0.12, OUTN 0.10,
TAIL 0.08 fF; REF's line crosses OUTP's Metal2 and runs 0.37 um beside its Metal3 bar, its only
track between the half row's bars), DL 0.19 -> 1.87 fF (spine and riser beside OUTP, Q, QB). On REF
that is x16: REF falls slower before SAE (+35 mV at SAE, typ) and SAE's rising edge lifts it
through 16 x 0.12 fF, so with MERGE 4 REF sat ~60 mV higher after the kick and the 0 reads lost
~35 mV. MERGE 3 moves it back between DL0 and DL1. DL1 - DL0 at the regeneration point shrank by
~25 mV (typ) with DL's own wiring. The sense amp alone (tests 31): resolution 169 -> 178 ps (read 1)
and 147 -> 158 ps (read 0) typ, SAE -> DOUT 259 -> 276 / 353 -> 377 ps typ (Q / QB now carry
their spines, which the cells' netlists did not hold when the routes were drawn in the stack);
offset sigma (24 samples, typ) 22.4 -> 22.4 mV.
How it got there (each seen in build/sim/colp_*):
1. With the select falling at SAE (the NMOS bench's timing), REF, isolated from its bitlines,
   fell by ~0.35 V as the 16 sense amps sharing it kicked back: reads failed. Kept selected, REF
   and DL stay on their bitlines, and the wordline pulse ends at SAE so the bitlines hold (with
   the wordline on, DL and REF both fell below ~0.6 V during regeneration and the amp did not resolve).
2. The kickback of 16 amps on REF is still ~4x that of one amp on DL: the margin at the SAE
   instant is *negative* (-53..-72 mV) for every 0 read, and the reference is set so that the
   level after the kick (`REF regen`) sits between DL0 and DL1. MERGE 2 / REFCELLS 1 left REF too
   high (0 reads -10..-19 mV at SAE, 1 reads slow); MERGE 2 / REFCELLS 2 and MERGE 4 / REFCELLS 2 put
   it too low after the kick (1 reads wrong or unresolved at 160 ps).
3. Neighbour coupling still pulls a 0 line down by 0.27..0.34 V at typ (BL swing column); the
   PMOS mux's DL follows it only above ~|Vtp| and the reference absorbs the rest.

### Sense amp offset at the column's common mode

`python -m guidedot.bench.periph --pex --mc 100 --offset-cm 0.85 0.95 1.05` (gd_senseamp kpex,
mos_*_mismatch, DL and REF both at the stated level, trip point by bisection; 427 s on 8 cores):

| corner | VDD | DL = REF (V) | samples | undecided | mean mV | sigma mV | 3 sigma mV |
|---|---|---|---|---|---|---|---|
| typ | 1.20 | 0.85 | 100 | 0 | -1.0 | 19.4 | 58.2 |
| typ | 1.20 | 0.95 | 100 | 1 | -1.8 | 21.9 | 65.7 |
| typ | 1.20 | 1.05 | 100 | 0 | -2.5 | 27.0 | 81.1 |
| slow | 1.08 | 0.85 | 100 | 100 | -1.2 | 21.1 | 63.3 |
| slow | 1.08 | 0.95 | 100 | 96 | -1.9 | 26.3 | 78.8 |
| slow | 1.08 | 1.05 | 100 | 93 | -1.7 | 37.2 | 111.7 |

The offset grows with the common mode and at the slow corner (measured; the causes were not
separated - a plausible one is the input pair's lower gm / I at larger overdrive, which lets the
latch pair's own mismatch count for more). "undecided" counts samples whose last bisection step
(input ~20 uV from the trip point) had not reached full swing by the end of the window; the sign
of Q - QB still decided each step, so the trip points stand, but at slow the amp resolves a
near-zero input slowly. The worst read of the table above (slow adverse0, regeneration point DL
0.97..1.0 V against REF 0.87 V, common mode ~0.93 V) sits between the 0.85 and 0.95 V rows:
3 sigma ~75 mV, not the 66 mV of REF 0.95 V at typ. With the 102 mV margin that leaves ~25 mV for
the reference error at 3 sigma, and less than nothing at 4 sigma. A lower read common mode (DL and
REF precharged below VDD, or a PMOS-input amp) is the lever, with REF buffering (below).

Doubtful / not done: the reference error term is not measured separately (REF after the kick
depends on how the other 15 amps' inputs sit; the bench holds them at VDD - 0.05 / VDD - 0.5 V,
half each); the kickback dependence makes the reference depend on NSHARE; no fast corner;
no Monte Carlo of the whole column (the 66 mV comes from the amp alone at REF 0.95 V, inputs here
sit at 0.58..1.0 V).

## gd_colmux4: NMOS pass gates (recorded negative, previous bench: VDD 1.2 V at both corners, select falling at SAE, MERGE 2)

| corner | t_sae ps | pattern | read | BL at WL | BL swing | DL at WL | DL at SAE | REF at SAE | margin mV | decision | WL->Q ps | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 160 | checker | 1 | 1.337 | 1.002 | 1.002 | 0.790 | 0.861 | 71 | none | - | NO |
| typ | 160 | checker | 0 | 1.332 | 0.390 | 0.791 | 0.672 | 0.861 | -190 | none | - | NO |
| typ | 160 | adverse1 | 1 | 1.368 | 1.075 | 1.005 | 0.781 | 0.862 | 81 | none | - | NO |
| typ | 160 | adverse0 | 0 | 1.313 | 0.349 | 0.791 | 0.657 | 0.860 | -203 | none | - | NO |
| typ | 190 | checker | 1 | 1.337 | 1.091 | 1.002 | 0.490 | 0.751 | 262 | none | - | NO |
| typ | 190 | checker | 0 | 1.332 | 0.444 | 0.790 | 0.662 | 0.754 | -92 | none | - | NO |
| typ | 190 | adverse1 | 1 | 1.368 | 1.152 | 1.005 | 0.437 | 0.752 | 315 | none | - | NO |
| typ | 190 | adverse0 | 0 | 1.312 | 0.397 | 0.787 | 0.645 | 0.754 | -109 | none | - | NO |
| typ | 220 | checker | 1 | 1.337 | 1.166 | 1.002 | 0.225 | 0.613 | 388 | none | - | NO |
| typ | 220 | checker | 0 | 1.332 | 0.481 | 0.787 | 0.655 | 0.617 | 38 | none | - | NO |
| typ | 220 | adverse1 | 1 | 1.368 | 1.228 | 1.005 | 0.192 | 0.613 | 421 | none | - | NO |
| typ | 220 | adverse0 | 0 | 1.312 | 0.429 | 0.786 | 0.640 | 0.617 | 23 | none | - | NO |
| slow | 160 | checker | 1 | 1.336 | 0.769 | 1.058 | 0.950 | 0.914 | -36 | 0 | 568 | NO |
| slow | 160 | checker | 0 | 1.331 | 0.294 | 0.802 | 0.704 | 0.915 | -212 | none | - | NO |
| slow | 160 | adverse1 | 1 | 1.368 | 0.844 | 1.062 | 0.977 | 0.914 | -62 | 0 | 510 | NO |
| slow | 160 | adverse0 | 0 | 1.311 | 0.263 | 0.805 | 0.693 | 0.914 | -221 | none | - | NO |
| slow | 190 | checker | 1 | 1.336 | 0.898 | 1.058 | 0.906 | 0.899 | -7 | none | 663 | NO |
| slow | 190 | checker | 0 | 1.331 | 0.346 | 0.802 | 0.695 | 0.900 | -204 | none | - | NO |
| slow | 190 | adverse1 | 1 | 1.368 | 0.977 | 1.062 | 0.915 | 0.899 | -15 | 0 | 619 | NO |
| slow | 190 | adverse0 | 0 | 1.311 | 0.308 | 0.804 | 0.683 | 0.897 | -214 | none | - | NO |
| slow | 220 | checker | 1 | 1.336 | 0.994 | 1.058 | 0.760 | 0.846 | 86 | none | - | NO |
| slow | 220 | checker | 0 | 1.331 | 0.392 | 0.801 | 0.687 | 0.845 | -158 | none | - | NO |
| slow | 220 | adverse1 | 1 | 1.368 | 1.064 | 1.062 | 0.727 | 0.846 | 119 | none | - | NO |
| slow | 220 | adverse0 | 0 | 1.311 | 0.349 | 0.802 | 0.673 | 0.844 | -171 | none | - | NO |

The same mux on the present bench (VDD 1.08 V at slow, the select kept on, MERGE 3) and the flat
extraction: still no read passes.

<!-- table:gd_colmux4 -->
`python -m guidedot.bench.column --mux gd_colmux4`: 16 runs, 478 s. VDD 1.2 / 1.08 V (typ / slow). REF: dummy column, 3 bitlines merged by its mux, 1 programmed bit in the reference row, shared by 16 sense amps. Margin at SAE + 35 ps (after the kickback). Pass: right decision and margin > 3 x offset sigma = 66 mV.

| corner | t_sae ps | pattern | read | BL at WL | BL swing | DL at WL | DL at SAE | REF at SAE | margin at SAE mV | DL regen | REF regen | margin mV | decision | WL->Q ps | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 160 | checker | 1 | 1.350 | 1.038 | 1.006 | 0.836 | 0.870 | 35 | 0.721 | 0.670 | -51 | none | 658 | NO |
| typ | 160 | checker | 0 | 1.345 | 0.438 | 0.774 | 0.694 | 0.870 | -176 | 0.597 | 0.672 | -75 | none | - | NO |
| typ | 160 | adverse1 | 1 | 1.386 | 1.092 | 1.009 | 0.859 | 0.870 | 12 | 0.745 | 0.670 | -75 | 0 | 581 | NO |
| typ | 160 | adverse0 | 0 | 1.323 | 0.416 | 0.774 | 0.681 | 0.868 | -187 | 0.586 | 0.671 | -85 | none | - | NO |
| typ | 190 | checker | 1 | 1.350 | 1.117 | 1.006 | 0.572 | 0.795 | 223 | 0.481 | 0.617 | 136 | none | - | NO |
| typ | 190 | checker | 0 | 1.345 | 0.495 | 0.773 | 0.687 | 0.794 | -107 | 0.595 | 0.618 | -23 | none | - | NO |
| typ | 190 | adverse1 | 1 | 1.386 | 1.165 | 1.009 | 0.590 | 0.795 | 205 | 0.500 | 0.617 | 116 | none | - | NO |
| typ | 190 | adverse0 | 0 | 1.323 | 0.467 | 0.770 | 0.670 | 0.794 | -124 | 0.580 | 0.618 | -38 | none | - | NO |
| slow | 160 | checker | 1 | 1.216 | 0.599 | 0.949 | 0.895 | 0.811 | -84 | 0.798 | 0.660 | -138 | none | 626 | NO |
| slow | 160 | checker | 0 | 1.210 | 0.246 | 0.670 | 0.622 | 0.810 | -188 | 0.546 | 0.661 | -115 | none | - | NO |
| slow | 160 | adverse1 | 1 | 1.252 | 0.637 | 0.953 | 0.914 | 0.812 | -102 | 0.818 | 0.660 | -158 | 0 | 578 | NO |
| slow | 160 | adverse0 | 0 | 1.190 | 0.236 | 0.672 | 0.615 | 0.810 | -194 | 0.539 | 0.661 | -122 | none | - | NO |
| slow | 190 | checker | 1 | 1.216 | 0.710 | 0.949 | 0.888 | 0.811 | -77 | 0.792 | 0.659 | -132 | none | 662 | NO |
| slow | 190 | checker | 0 | 1.210 | 0.291 | 0.670 | 0.617 | 0.810 | -193 | 0.542 | 0.660 | -118 | none | - | NO |
| slow | 190 | adverse1 | 1 | 1.252 | 0.756 | 0.953 | 0.909 | 0.811 | -98 | 0.814 | 0.660 | -154 | 0 | 612 | NO |
| slow | 190 | adverse0 | 0 | 1.190 | 0.278 | 0.672 | 0.610 | 0.809 | -200 | 0.534 | 0.660 | -126 | none | - | NO |
<!-- end table -->

### Result with gd_colmux4: the column does not read reliably (no pass at typ or slow)

Sense amp offset, 100-sample Monte Carlo (kpex, mos_tt_mismatch, REF 0.95 V): mean -1.8 mV,
sigma 21.9 mV (30 samples gave 19.7 mV); 3 sigma = 66 mV. That budget is met by no row above.
Three causes, each seen in the waveforms (build/sim/col_*_pex_*/):
1. NMOS-only mux: DL is precharged only to ~VDD - Vt (0.79 V typ after a read of 1, 1.0 V after
   a read of 0 because the bitline is kicked to 1.33 V by the PCHB and WL edges), and a bitline
   drop reaches DL only past that threshold: the DL swing lags the bitline swing by 0.2..0.4 V.
2. Neighbour coupling: Metal2 bitline to bitline ~0.43 fF per bit row (kpex) is most of a
   bitline's capacitance; a 0 read beside two neighbours that discharge (checkerboard, adverse0)
   loses 0.39..0.48 V of bitline at SAE, and DL0 sinks to 0.64..0.70 V.
3. The NMOS-input StrongARM does not resolve at input levels below ~0.5 V (decision "none"):
   the signal window of this mux (0.4..0.8 V) sits where its input pair is nearly off. With the
   mux isolating DL/REF at SAE the falling select also kicks DL down by ~0.13 V.
The dummy column does track the corner (REF at SAE 0.75 typ / 0.90 slow at 190 ps), but through
the same NMOS threshold it starts at the same ~VDD - Vt and cannot sit between DL0 and DL1 at
one fixed SAE delay; the fixed-delay window moves by >60 ps from typ to slow.
Leakage (adverse0 against checker, slow 125 C): DL0 lower by 9..14 mV at SAE - small beside 1-3.

What would make it work (needs cells others own): a PMOS or transmission-gate column mux with a
DL/REF precharge to VDD (DL then follows the bitline near VDD, where the NMOS-input StrongARM is
fast and was benched: 500 mV swing, REF 0.95 V), or a PMOS-input sense amp; SAE from the dummy
column (replica timing) instead of a fixed delay; a grounded shield or the bitline on alternate
tracks against the neighbour coupling.

