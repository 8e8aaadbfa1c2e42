* gd_wldrv_cmos: wordline buffer after gd_nand4_cmos (A low when selected), 64 columns:
* three inverters (fingers of 0.74 / 1.0 um) drive WL high when A is low.
.SUBCKT gd_wldrv_cmos A WL VDD VSS
*.PININFO A:I WL:O VDD:B VSS:B
MN0_0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0_0 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_0 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_0 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_1 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_1 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1_2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_2 Z Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_0 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_0 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_1 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_1 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_2 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_2 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_3 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_3 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_4 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_4 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_5 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_5 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_6 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_6 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_7 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_7 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2_8 WL Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2_8 WL Z VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
