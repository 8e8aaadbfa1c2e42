* gd_menand2: multi-emitter NAND2 decoder slice, npn13G2 followers Nx=1.
* One inverter per input drives its own follower's base; the emitters are OR-dotted on DOT.
* DOT is low only when every input is high. Inverter lows return to VCL (gd_clamp's
* reference diode), which limits the reverse Vbe of deselected followers. MSINK is the
* dot's pull-down, mirrored from gd_febias through VB; MKEEP (gate on VCL, near threshold) keeps a dot from floating.
.SUBCKT gd_menand2 A0 A1 DOT VCC VB VCL VDD VSS
*.PININFO A0:I A1:I DOT:O VCC:B VB:I VCL:B VDD:B VSS:B
MP0 BASE0 A0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN0 BASE0 A0 VCL VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Q0 VCC BASE0 DOT VSS npn13G2 le=0.9u we=0.07u Nx=1
MP1 BASE1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1 BASE1 A1 VCL VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Q1 VCC BASE1 DOT VSS npn13G2 le=0.9u we=0.07u Nx=1
MSINK DOT VB VSS VSS sg13_lv_nmos w=1.0u l=0.26u ng=1 m=1
MKEEP DOT VCL VSS VSS sg13_lv_nmos w=0.3u l=4.0u ng=1 m=1
.ENDS
