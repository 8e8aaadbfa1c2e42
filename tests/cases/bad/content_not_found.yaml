name: bad_path
words: 16
bits: 4
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: ../no_such_file.hex
