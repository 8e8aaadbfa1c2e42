* gd_colsel: column select of the 4:1 mux row, beside the first gd_colmux4p.
* SELBk = NOR(A1x', A0x') and a 3-finger inverter: low when (A1, A0) = k (x' is the other
* polarity of bit k's value); each drives 17 mux cells. PCHB = !PCHB_N (5 fingers): the muxes'
* data-line precharge. SE0, SE1 and VG (the driver column's Metal4 lines) pass from edge to edge.
.SUBCKT gd_colsel A0T A0C A1T A1C PCHB_N SELB0 SELB1 SELB2 SELB3 PCHB SE0 SE1 VG VDD VSS
*.PININFO A0T:I A0C:I A1T:I A1C:I PCHB_N:I SELB0:O SELB1:O SELB2:O SELB3:O PCHB:O SE0:B SE1:B VG:B VDD:B VSS:B
MN0N0 S0 A0T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0N1 S0 A1T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0P0 N0_1 A0T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN0P1 S0 A1T N0_1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_0 SELB0 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_0 SELB0 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_1 SELB0 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_1 SELB0 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI0N_2 SELB0 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI0P_2 SELB0 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1N0 S1 A1T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N1 S1 A0C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1P0 N1_1 A1T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P1 S1 A0C N1_1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_0 SELB1 S1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_0 SELB1 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_1 SELB1 S1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_1 SELB1 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI1N_2 SELB1 S1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P_2 SELB1 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3N0 S3 A0C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3N1 S3 A1C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3P0 N3_1 A0C VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3P1 S3 A1C N3_1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI3N_0 SELB3 S3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI3P_0 SELB3 S3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI3N_1 SELB3 S3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI3P_1 SELB3 S3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI3N_2 SELB3 S3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI3P_2 SELB3 S3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2N0 S2 A1C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N1 S2 A0T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2P0 N2_1 A1C VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P1 S2 A0T N2_1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI2N_0 SELB2 S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI2P_0 SELB2 S2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI2N_1 SELB2 S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI2P_1 SELB2 S2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI2N_2 SELB2 S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI2P_2 SELB2 S2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPN_0 PCHB PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPP_0 PCHB PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPN_1 PCHB PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPP_1 PCHB PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPN_2 PCHB PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPP_2 PCHB PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPN_3 PCHB PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPP_3 PCHB PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPN_4 PCHB PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPP_4 PCHB PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
