* What-if of gd_clamp (not a cell of the library; reports/readback.md, "Bias nodes"): four
* Schottky diodes in parallel instead of one (a stiffer clamp).
.SUBCKT gd_clamp VCL VDD VSS
*.PININFO VCL:B VDD:B VSS:B
D0 VCL VSS VSS schottky_nbl1 m=4
MBIAS VCL VSS VDD VDD sg13_lv_pmos w=0.3u l=4.0u ng=1 m=1
.ENDS
