* gd_fill_dec: decoder-column row filler over a bipolar section: Metal1 rails only.
.SUBCKT gd_fill_dec VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
