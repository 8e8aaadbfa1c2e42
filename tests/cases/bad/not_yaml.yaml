# deliberate test bug: a bad input the reader must refuse, naming this file and line (tests/test_10_romfile.py)
name: [unclosed
words: 16
