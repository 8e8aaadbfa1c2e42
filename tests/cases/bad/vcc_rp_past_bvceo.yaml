name: bad_vcc
words: 16
bits: 4
column_mux: 4
vcc_rp: {nominal: 1.3, tolerance: 0.05}
content: ../rom16x4.hex
