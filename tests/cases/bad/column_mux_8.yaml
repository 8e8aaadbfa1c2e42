name: bad_mux
words: 16
bits: 4
column_mux: 8
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: ../rom16x4.hex
