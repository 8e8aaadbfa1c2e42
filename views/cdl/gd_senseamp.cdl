* gd_senseamp: clocked StrongARM latch sense amplifier (4 bit columns wide, 2 half rows).
* SAE low: OUTN/OUTP precharged to VDD (MP2/MP3), tail off, Q = QB = 0.
* SAE high: the tail (two fingers) draws current through the input pair DL/REF; the side
* whose gate is higher discharges its internal node first and the cross-coupled pair latches.
* DL < REF (a programmed bit pulled the data line low, stored 1): OUTP falls, Q = 1, QB = 0.
* DL > REF (blank bit, line stays precharged, stored 0): OUTN falls, Q = 0, QB = 1.
.SUBCKT gd_senseamp DL REF SAE Q QB VDD VSS
*.PININFO DL:I REF:I SAE:I Q:O QB:O VDD:B VSS:B
MN0 TAIL SAE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 TAIL SAE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 X1 DL TAIL VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 X2 REF TAIL VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 OUTN OUTP X1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 OUTP OUTN X2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 OUTN OUTP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1 OUTP OUTN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP2 OUTN SAE VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP3 OUTP SAE VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN6 Q OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 Q OUTP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN7 QB OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 QB OUTN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
