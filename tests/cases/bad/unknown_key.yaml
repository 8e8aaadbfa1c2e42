name: bad_key
words: 16
bits: 4
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: ../rom16x4.hex
colum_mux: 4
