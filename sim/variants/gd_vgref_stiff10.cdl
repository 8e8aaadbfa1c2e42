* What-if of gd_vgref (not a cell of the library; reports/readback.md, "Bias nodes"): the VG
* replica made about ten times stiffer. MPI 0.3/0.4 um instead of 0.3/4.0 um (about ten times
* the current) and MREP as ten copies, so VG keeps about the same Vgs above RD.
.SUBCKT gd_vgref VB VG VCC VCL VDD VSS
*.PININFO VB:I VG:O VCC:B VDD:B VSS:B
QREP VCC VDD RD VSS npn13G2 le=0.9u we=0.07u Nx=1
MSREP RD VB VSS VSS sg13_lv_nmos w=1.0u l=0.26u ng=1 m=1
MREP VG VG RD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=10
MPI VG VSS VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1
.ENDS
