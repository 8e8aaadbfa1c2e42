* gd_rowctl: the access window onto the driver column and the reference row (its slot in the
* driver column). SE0 = WIN & A2C, SE1 = WIN & A2T (a two-finger NAND2 and a 6-finger inverter each) onto the
* Metal4 spines of the wordline drivers; RWL = WIN (an inverter with a weak NMOS, then one of 2
* fingers) onto the reference row's wordline, which opens after the bitline precharge is off. The
* upper half row's wordline is held at VSS (a blank dummy row);
* VG passes from edge to edge.
.SUBCKT gd_rowctl WIN A2T A2C SE0 SE1 RWL VG VDD VSS
*.PININFO WIN:I A2T:I A2C:I SE0:O SE1:O RWL:O VG:B VDD:B VSS:B
MN0N0 N0_1 WIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0N1 S0B A2C N0_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0N2 N0_2 A2C S0B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0N3 VSS WIN N0_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0P0 S0B WIN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN0P1 S0B A2C VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN0P2 S0B A2C VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN0P3 S0B WIN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_0 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_0 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_1 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_1 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_2 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_2 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_3 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_3 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_4 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_4 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_5 SE0 S0B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_5 SE0 S0B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1N0 N1_1 WIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N1 S1B A2T N1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N2 N1_2 A2T S1B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N3 VSS WIN N1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1P0 S1B WIN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P1 S1B A2T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P2 S1B A2T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P3 S1B WIN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_0 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_0 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_1 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_1 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_2 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_2 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_3 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_3 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_4 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_4 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_5 SE1 S1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_5 SE1 S1B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MR1N RB WIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MR1P RB WIN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MR2N_0 RWL RB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MR2P_0 RWL RB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MR2N_1 RWL RB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MR2P_1 RWL RB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
