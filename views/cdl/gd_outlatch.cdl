* gd_outlatch: set-reset latch of two NOR2 behind the sense amplifier, with an output inverter.
* S = the sense amplifier's Q, R = its QB. Both are low while SAE is low (precharge): the latch
* holds. After SAE rises one of them pulses high: S sets DOUT = 1, R resets DOUT = 0. With the
* sense amplifier this is an SAE-edge-triggered output register.
* QIB = NOR(S, QI), QI = NOR(R, QIB), DOUT = !QIB.
.SUBCKT gd_outlatch S R DOUT VDD VSS
*.PININFO S:I R:I DOUT:O VDD:B VSS:B
MN0 QIB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 QIB QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 P1 S VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1 QIB QI P1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2 QI R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 QI QIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 P2 R VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP3 QI QIB P2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN4 DOUT QIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 DOUT QIB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
