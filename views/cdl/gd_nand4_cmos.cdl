* gd_nand4_cmos: Y = !(A & B & C & D). Series stack: A next to Y, D next to VSS.
.SUBCKT gd_nand4_cmos A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 N1 B N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 N2 C N3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 N3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP3 Y D VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
