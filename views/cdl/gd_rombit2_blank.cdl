* gd_rombit2_blank: blank half-row ROM bit. Same transistor; its drain DRN is not on the bitline.
.SUBCKT gd_rombit2_blank BL WL VDD VSS
*.PININFO BL:B WL:I VDD:B VSS:B
MN0 DRN WL VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ENDS
