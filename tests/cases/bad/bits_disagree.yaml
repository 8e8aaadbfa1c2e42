# deliberate test bug: a bad input the reader must refuse, naming this file and line (tests/test_10_romfile.py)
name: bad_bits
words: 16
bits: 8
column_mux: 4
vcc_rp: {nominal: 1.2, tolerance: 0.1}
content: ../rom16x4.hex
