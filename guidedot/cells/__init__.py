"""Leaf cells, one module each; CELLS maps every cell name to its generator."""
from guidedot.cells.clamp import gd_clamp
from guidedot.cells.febias import gd_febias
from guidedot.cells.edge import gd_corner, gd_edge_col, gd_edge_dec, gd_edge_row, gd_fill_dec
from guidedot.cells.menand import gd_menand2, gd_menand3, gd_menand4_n1, gd_menand4_n2
from guidedot.cells.nand4_cmos import gd_nand4_cmos
from guidedot.cells.rombit import gd_rombit_blank, gd_rombit_via
from guidedot.cells.tap import gd_tap
from guidedot.cells.wldrv import gd_wldrv_1, gd_wldrv_2, gd_wldrv_cmos

CELLS = {
    f.__name__: f
    for f in (gd_rombit_via, gd_rombit_blank, gd_nand4_cmos, gd_tap, gd_edge_row, gd_edge_col, gd_corner,
              gd_menand2, gd_menand3, gd_menand4_n1, gd_menand4_n2, gd_clamp, gd_febias, gd_edge_dec, gd_fill_dec,
              gd_wldrv_1, gd_wldrv_2, gd_wldrv_cmos)
}
