* gd_sa_ref: sense-amp row slice under the dummy column: rails, ties, supply straps; the SAE and
* REF lines pass through, and the dummy column's DL (arriving at the top edge) is REF.
.SUBCKT gd_sa_ref SAE REF VDD VSS
*.PININFO SAE:B REF:B VDD:B VSS:B
.ENDS
