* gd_precharge: clocked bitline precharge, one column. PCHB low pulls BL to VDD.
* Two PMOS in parallel (one per half of the NWell band), W 0.34 / L 0.13 each.
.SUBCKT gd_precharge BL PCHB VDD VSS
*.PININFO BL:B PCHB:I VDD:B VSS:B
MP0 BL PCHB VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
MP1 BL PCHB VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
.ENDS
