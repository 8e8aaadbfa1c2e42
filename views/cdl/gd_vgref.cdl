* gd_vgref: gate bias VG of the wordline drivers' common-gate restorers, from a dummy dot.
* QREP is a follower whose base sits where a deselected row's active input puts it (VDD),
* pulled down by MSREP, a copy of the rows' sink (same VB): RD is the dot-high level of the
* bank at this corner, supply and temperature. MREP, a copy of the restorer's MCG, carries
* MPI's small current on top of it: VG = dot high + Vgs(small current). A deselected row's
* MCG then sees that Vgs (nearly off); a selected row's (dot near 0 V) sees dot high more.
* VCL: the decoder column's VCL spine (gd_clamp below, the slices above) passing through; no device.
.SUBCKT gd_vgref VB VG VCC VCL VDD VSS
*.PININFO VB:I VG:O VCC:B VCL:B VDD:B VSS:B
QREP VCC VDD RD VSS npn13G2 le=0.9u we=0.07u Nx=1
MSREP RD VB VSS VSS sg13_lv_nmos w=1.0u l=0.26u ng=1 m=1
MREP VG VG RD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPI VG VSS VDD VDD sg13_lv_pmos w=0.3u l=4.0u ng=1 m=1
.ENDS
