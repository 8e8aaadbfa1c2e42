name: rom64x4_adverse
words: 64
bits: 4
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: rom64x4_adverse.hex
