* gd_colmux4: 4:1 column mux, NMOS pass gates BLi -> DL selected by SELi (active high).
* NMOS only: the precharged-high bitline is read by its discharge, which an NMOS passes fully.
* VDD is the row's rail passing through (no device on it in this cell).
.SUBCKT gd_colmux4 BL0 BL1 BL2 BL3 DL SEL0 SEL1 SEL2 SEL3 VDD VSS
*.PININFO BL0:B BL1:B BL2:B BL3:B DL:B SEL0:I SEL1:I SEL2:I SEL3:I VDD:B VSS:B
MN0 BL0 SEL0 DL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN1 BL1 SEL1 DL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN2 BL2 SEL2 DL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MN3 BL3 SEL3 DL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
