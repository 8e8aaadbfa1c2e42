* gd_wlpass: the wordline from a half-row driver to the bits, rails and ties.
.SUBCKT gd_wlpass WL VDD VSS
*.PININFO WL:B VDD:B VSS:B
.ENDS
