name: rom4x1
words: 4
bits: 1
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: rom4x1.hex
