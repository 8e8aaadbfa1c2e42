* gd_colmux4p: 4:1 column mux, PMOS pass gates BLi -> DL selected by SELBi (active low),
* and a DL precharge to VDD (PCHB low). PMOS: the bitline signal sits near VDD, where a PMOS
* passes it fully (an NMOS leaves DL at VDD - Vt). Precharge: two fingers W 0.90 in parallel.
.SUBCKT gd_colmux4p BL0 BL1 BL2 BL3 DL SELB0 SELB1 SELB2 SELB3 PCHB VDD VSS
*.PININFO BL0:B BL1:B BL2:B BL3:B DL:B SELB0:I SELB1:I SELB2:I SELB3:I PCHB:I VDD:B VSS:B
MP0 BL0 SELB0 DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1 BL1 SELB1 DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP2 BL2 SELB2 DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP3 BL3 SELB3 DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP4 DL PCHB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP5 DL PCHB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
