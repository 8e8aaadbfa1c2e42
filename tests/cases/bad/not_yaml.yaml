name: [unclosed
words: 16
