* gd_febias: follower bias for one bank. IREF (the macro's reference current) feeds the
* diode MREF; the NMOS switch MTN passes its gate voltage to the bank's VB when EN is high
* (VB is a few hundred mV, an NMOS alone passes it), and MOFF holds VB at VSS when the bank
* is idle, so idle rows draw no sink current. MREF matches the rows' MSINK in L; its width (0.74
* against 1.0 um) makes each row's sink 1.35 x IREF.
.SUBCKT gd_febias IREF EN VB VDD VSS
*.PININFO IREF:I EN:I VB:O VDD:B VSS:B
MREF IREF IREF VSS VSS sg13_lv_nmos w=0.74u l=0.26u ng=1 m=1
MTN IREF EN VB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MOFF VB ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MENP ENB EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MENN ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
