* gd_corner: array corner, VSS rail with its tie.
.SUBCKT gd_corner VSS
*.PININFO VSS:B
.ENDS
