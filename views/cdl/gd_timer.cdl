* gd_timer: self-timed read control, one read per rising CLK edge (guidedot/cells/ctrl.py).
* Edge detector: SETB = NAND(CLK, CKDB), CKDB = CLK through I1, I2 (long), I3: SETB pulses low
* for about 150 ps after CLK rises (less if CLK falls sooner). RUN latch: RUNI = NAND(SETB, RUNB)
* (two fingers), RUNB = NAND(RUNI, RSTB); RUN = RUNI through B1 and the four fingers of B2.
* Delay chain (5 stages): C1 = INV(RUN) with a long NMOS; Ck = NAND(T<k-1>, RUN) with a long
* NMOS on T<k-1>; Dk = INV(Ak) with a long PMOS: a rising RUN crosses each stage through the long
* devices (Ak falls, then Tk rises), a falling RUN resets every stage through the short ones.
* C5's output is RSTB.
* Outputs: PCHB_N = NAND(RUNI, CSQ) (two fingers); WIN = RUN & A3 & CSQ: the wordlines open with
* RUN and close at stage 3, as the sense amps fire; SAEP = T2 & A4 & CSQ (the SAE pre-driver):
* SAE from stage 2 to stage 4, so it falls a stage before RUN ends and the precharge returns;
* EN = CSQ (two inverters).
.SUBCKT gd_timer CLK CSQ PCHB_N WIN SAEP EN VDD VSS
*.PININFO CLK:I CSQ:I PCHB_N:O WIN:O SAEP:O EN:O VDD:B VSS:B
* edge detector
MI1N CK1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P CK1 CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI2N CK2 CK1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MI2P CK2 CK1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
MI3N CKDB CK2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI3P CKDB CK2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1N0 N1_1 CKDB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N1 SETB CLK N1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1P0 SETB CKDB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P1 SETB CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* RUN latch and buffer
MN2N0 N2_1 SETB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N1 RUNI RUNB N2_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N2 N2_2 RUNB RUNI VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N3 VSS SETB N2_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2P0 RUNI SETB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P1 RUNI RUNB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P2 RUNI RUNB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P3 RUNI SETB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3N0 N3_1 RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3N1 RUNB RSTB N3_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3P0 RUNB RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3P1 RUNB RSTB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB1N RUNBB RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB1P RUNBB RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_0 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_0 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_1 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_1 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_2 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_2 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_3 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_3 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* delay chain
MC1N A1 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.28u ng=1 m=1
MC1P A1 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD1N T1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD1P T1 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.28u ng=1 m=1
MC2N0 C2_1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.28u ng=1 m=1
MC2N1 A2 RUN C2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MC2P0 A2 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MC2P1 A2 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD2N T2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD2P T2 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.28u ng=1 m=1
MC3N0 C3_1 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.28u ng=1 m=1
MC3N1 A3 RUN C3_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MC3P0 A3 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MC3P1 A3 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD3N T3 A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD3P T3 A3 VDD VDD sg13_lv_pmos w=0.3u l=0.28u ng=1 m=1
MC4N0 C4_1 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.28u ng=1 m=1
MC4N1 A4 RUN C4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MC4P0 A4 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MC4P1 A4 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD4N T4 A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD4P T4 A4 VDD VDD sg13_lv_pmos w=0.3u l=0.28u ng=1 m=1
MC5N0 C5_1 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.28u ng=1 m=1
MC5N1 RSTB RUN C5_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MC5P0 RSTB T4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MC5P1 RSTB RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* outputs
ME1N ENB CSQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME1P ENB CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
ME2N_0 EN ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME2P_0 EN ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
ME2N_1 EN ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME2P_1 EN ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1N0 P1_1 RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N1 PCHB_N CSQ P1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N2 P1_2 CSQ PCHB_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N3 VSS RUNI P1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1P0 PCHB_N RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P1 PCHB_N CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P2 PCHB_N CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P3 PCHB_N RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1N0 W1_1 RUN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1N1 W1_2 A3 W1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1N2 WINB CSQ W1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1P0 WINB RUN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1P1 WINB A3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1P2 WINB CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW2N_0 WIN WINB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW2P_0 WIN WINB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW2N_1 WIN WINB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW2P_1 WIN WINB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1N0 S1_1 T2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N1 S1_2 A4 S1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N2 SAEB CSQ S1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1P0 SAEB T2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P1 SAEB A4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P2 SAEB CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS2N_0 SAEP SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS2P_0 SAEP SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS2N_1 SAEP SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS2P_1 SAEP SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
