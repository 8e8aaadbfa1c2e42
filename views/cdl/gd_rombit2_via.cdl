* gd_rombit2_via: programmed half-row ROM bit. A selected row (WL high) pulls BL to VSS.
.SUBCKT gd_rombit2_via BL WL VDD VSS
*.PININFO BL:B WL:I VDD:B VSS:B
MN0 BL WL VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ENDS
