"""Leaf cells, one module each; CELLS maps every cell name to its generator."""
from guidedot.cells.edge import gd_corner, gd_edge_col, gd_edge_row
from guidedot.cells.nand4_cmos import gd_nand4_cmos
from guidedot.cells.rombit import gd_rombit_blank, gd_rombit_via
from guidedot.cells.tap import gd_tap

CELLS = {
    f.__name__: f
    for f in (gd_rombit_via, gd_rombit_blank, gd_nand4_cmos, gd_tap, gd_edge_row, gd_edge_col, gd_corner)
}
