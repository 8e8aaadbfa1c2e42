* What-if of gd_clamp (not a cell of the library; reports/readback.md, "Bias nodes"): the cell as
* drawn with an ideal 190 fF capacitor from VCL to VDD (what three gd_decap_vcl cells hold).
.SUBCKT gd_clamp VCL VDD VSS
*.PININFO VCL:B VDD:B VSS:B
D0 VCL VSS VSS schottky_nbl1 m=1
MBIAS VCL VSS VDD VDD sg13_lv_pmos w=0.3u l=4.0u ng=1 m=1
CVCL VCL VDD 190f
.ENDS
