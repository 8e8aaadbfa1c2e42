name: rom44x7
words: 44
bits: 7
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: rom44x7.hex
