* gd_sa_ref: sense-amp row slice under the dummy (reference) column: the dummy column's DL
* (arriving at the top edge) is REF, which runs through every sense amp of the row.
* The REF load: a PMOS from VDD, always on (gate on VSS). REF is precharged to VDD with the data
* lines; at every read the reference row's bit pulls it down through the dummy group's mux, and
* this load holds it at a level set by the two (about 0.9 V typ): below a data line that stays
* high (stored 0), above one that a programmed bit pulls towards |Vtp| (stored 1), and low in
* impedance against the kickback of every amp on REF. Its length (0.25 um) sets REF's level.
* TBL: the dummy group's fourth bitline (the read timer's replica), passing through; no device.
.SUBCKT gd_sa_ref SAE REF TBL VDD VSS
*.PININFO SAE:B REF:B TBL:B VDD:B VSS:B
MLD REF VSS VDD VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1
.ENDS
