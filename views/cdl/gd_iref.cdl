* gd_iref: the macro's reference current into gd_febias's IREF pin (its diode MREF).
* EN high: ENB low, the PMOS switch MS (6 fingers) joins VDD to X and the kit rppd resistor R0
* (w 1.0 u, l 3.9 u, about 1.1 kOhm) passes (VDD - V(MREF) - V(MS)) / R0 into IREF. EN low:
* MS is off and no bias current flows. R0 lies in the NWell (its bulk on VDD).
.SUBCKT gd_iref EN IREF VDD VSS
*.PININFO EN:I IREF:O VDD:B VSS:B
MIN ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MIP ENB EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_0 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_1 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_2 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_3 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_4 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS_5 X ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
R0 X IREF VDD rppd w=1u l=3.9u m=1
.ENDS
