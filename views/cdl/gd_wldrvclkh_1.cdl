* gd_wldrvclkh_1: gd_wldrvclk_1 in one half row, its clocked devices on SE1 (the upper wordline of a decoder row, placed mirrored).
* SE1 low: MPRE holds X high, the foot MFT is off, WL low. SE1 high (access window): MCG (common
* gate, gate on VG) pulls X low through MFT when the dot is low; MLD keeps X high against a
* deselected row's subthreshold current. Three inverters drive WL high when X is low.
* MCG has three fingers (MCG_0..2) and the first inverter's PMOS two (MP0_0, MP0_1): X falls
* faster into the dot and Y rises earlier on that slope.
* SE0 only passes through (a Metal4 spine joining the rows).
.SUBCKT gd_wldrvclkh_1 DOT VG SE0 SE1 WL VDD VSS
*.PININFO DOT:I VG:I SE0:I SE1:I WL:O VDD:B VSS:B
MCG_0 NX VG DOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCG_1 NX VG DOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCG_2 NX VG DOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MFT_0 X SE1 NX VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MFT_1 X SE1 NX VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPRE X SE1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MLD X VSS VDD VDD sg13_lv_pmos w=0.3u l=1.0u ng=1 m=1
MN0_0 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0_0 Y X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP0_1 Y X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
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
