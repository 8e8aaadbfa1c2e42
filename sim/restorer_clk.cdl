* Candidate clocked dot restorer (pre-layout study; not a laid-out cell, hence not in views/cdl).
*
* gd_rclk: one per row. A PMOS-input StrongARM latch compares the ME dot with the bank's REF.
* The dot sits near 0 V (selected) or a few hundred mV (deselected), so the input pair is PMOS
* (its Vsg is large at that common mode; an NMOS pair would be off). SEB high (idle, precharge):
* the tail is off and OUTN, OUTP, X1, X2 are held at VSS, so X is high and WL low with no static
* current. SEB low (access window): the tail conducts; the side whose gate is lower charges first:
* DOT < REF (selected) -> OUTN high, OUTP low -> X low -> WL high through the three inverters of
* gd_wldrv_1 (fingers of 0.74 / 1.0 um). DOT > REF (deselected) -> OUTP high, OUTN stays low, WL
* stays low. SEB rising ends the access: the reset switches pull OUTN low and WL falls; deselect
* is a clock edge plus four inverter delays, no longer the dot's recovery.
.SUBCKT gd_rclk DOT REF SEB WL VDD VSS
*.PININFO DOT:I REF:I SEB:I WL:O VDD:B VSS:B
MPT0 TAIL SEB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT1 TAIL SEB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPD X1 DOT TAIL VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPR X2 REF TAIL VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP4 OUTN OUTP X1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP5 OUTP OUTN X2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN0 OUTN OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 OUTP OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 OUTN SEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 OUTP SEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 X1 SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 X2 SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* output inverter on OUTN (X: high idle, low selected) and its twin on OUTP to balance the latch
MNI X OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPI X OUTN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNJ XD OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPJ XD OUTP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* wordline buffer of gd_wldrv_1 (16 columns): 1, 2, 4 fingers
MN0_0 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0_0 Y X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_0 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_0 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_1 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_1 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_0 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_0 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_1 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_1 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_2 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_2 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_3 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_3 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
*
* gd_rref: the bank's comparison level, shared by every row (one per bank, like gd_vgref).
* QREP/MSREP copy a deselected row with a single follower on (the lowest dot high: base at VDD,
* the same sink on VB); two equal rhigh resistors (~50 kohm each) put REF at half that level,
* midway between the selected dot (~0 V) and the lowest deselected dot, at every corner, supply
* and temperature, since the replica tracks them.
.SUBCKT gd_rref VB REF VCC VDD VSS
*.PININFO VB:I REF:O VCC:B VDD:B VSS:B
QREP VCC VDD RD VSS npn13G2 le=0.9u we=0.07u Nx=1
MSREP RD VB VSS VSS sg13_lv_nmos w=1.0u l=0.26u ng=1 m=1
RA RD REF VSS rhigh w=0.5u l=20u
RB REF VSS VSS rhigh w=0.5u l=20u
MCD0 VDD REF VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
.ENDS
*
* gd_rcg: second candidate, gd_wldrv_1 with its X node clocked. The common-gate MCG (gate on VG
* from gd_vgref) pulls X low through the foot MFT only in the access window (SE high); while SE
* is low MPRE precharges X high, so the end of the window deselects the row in three inverter
* delays. MLD, gd_wldrv_1's weak load, stays as the keeper against MCG's subthreshold current
* of a deselected row.
.SUBCKT gd_rcg DOT VG SE WL VDD VSS
*.PININFO DOT:I VG:I SE:I WL:O VDD:B VSS:B
MFT X SE NX VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MCG NX VG DOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPRE X SE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MLD X VSS VDD VDD sg13_lv_pmos w=0.3u l=1.0u ng=1 m=1
MN0_0 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0_0 Y X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_0 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_0 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_1 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_1 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_0 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_0 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_1 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_1 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_2 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_2 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_3 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_3 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
