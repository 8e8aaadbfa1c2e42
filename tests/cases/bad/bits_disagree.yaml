name: bad_bits
words: 16
bits: 8
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: ../rom16x4.hex
