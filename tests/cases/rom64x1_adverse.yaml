name: rom64x1_adverse
words: 64
bits: 1
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: rom64x1_adverse.hex
