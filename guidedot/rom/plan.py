"""The macro's plan from its configuration: address bits, decoder rows, column groups, and the
net every leaf pin of the macro connects to. Layout (guidedot.rom.macro) and netlist both read
it, so the circuit written to the CDL and the cells placed in the GDS come from one intent.

Address A[n-1:0] of word w (n = 2 + ceil(log2(rows)), rows = words / 4):
  A1 A0   the column in the 4:1 mux group (gd_colmux4p select SELB<A1A0>),
  A2      the wordline of the decoder row's pair (SE0: lower, R0 half row; SE1: upper, mirrored);
          a one-wordline macro has no A2 (SE0 always, the upper row blank),
  A[n-1:3] the decoder row d: its ME slice's inputs are tapped to A<3+j>T where bit j of d is 1,
          else to A<3+j>C, so the dot falls only for that address. A slice has at least two
          inputs; an input no address bit needs is tapped to the VDD line (always true).
Bit b of word w sits in wordline r = w // 4 and bit column 4 b + w % 4 (mux group b). A blank
upper half row pads an odd number of wordlines. A reference pair sits under the data: its lower
row (RWL, rising at every read) holds one programmed bit in the dummy group, whose mux joins its
four bitlines onto REF for every sense amp; its upper row is blank with its wordline on VSS."""
from __future__ import annotations

from dataclasses import dataclass
from math import ceil, log2

from guidedot import tech as t
from guidedot.rom.config import RomConfig
from guidedot.rom.content import COLUMN_MUX

ME_SLICES = {2: "gd_menand2", 3: "gd_menand3", 4: "gd_menand4_n1"}
GROUPS_PER_TAP = 4          # a tap column (Metal4 supply straps) after every 16 bit columns
REF_BITS = (True, False, False, False)   # the reference row in the dummy group: one bit of four
# The block's edge (its LEF) lies beyond the footprint: the leaf cells' wells, rails and the
# output latch's pad reach 0.24 / 0.28 um past it, rounded out to the routing pitch (Metal2 and
# Metal4 0.48 um, Metal3 and Metal5 0.42 um) so that the pins stay on tracks on that grid; the
# signal pins at the bottom edge are drawn down to it.
BLOCK_MARGIN_Y = 0.42
REPLICA_COLUMN = 3   # the dummy group's column with a bit on every data wordline: the timer's replica bitline


@dataclass(frozen=True)
class Plan:
    cfg: RomConfig
    rows: int                # wordlines that hold data
    pairs: int               # decoder rows (two wordlines each)
    row_bits: int            # address bits above the mux: A2 .. A[n-1]
    me_inputs: int           # inputs of the ME slice

    @property
    def name(self) -> str:
        return self.cfg.name

    @property
    def addr_bits(self) -> int:
        return 2 + self.row_bits

    @property
    def group_bits(self) -> int:
        """Address bits the ME slices decode (A3 ..)."""
        return max(self.row_bits - 1, 0)

    @property
    def me_slice(self) -> str:
        return ME_SLICES[self.me_inputs]

    @property
    def groups(self) -> int:
        """Mux groups of the array: the dummy (reference) group, then one per output bit."""
        return 1 + self.cfg.bits

    def group_columns(self) -> list[str | int]:
        """Slices of the array left to right: 'tap' or a mux group index (0 = dummy)."""
        out: list[str | int] = []
        for g in range(self.groups):
            if g and g % GROUPS_PER_TAP == 0:
                out.append("tap")
            out.append(g)
        if "tap" not in out:        # every array has supply straps: a tap after the dummy group
            out.insert(1, "tap")
        return out

    def a2_lines(self) -> tuple[str, str]:
        """(true, complement) of A2 as the row control sees them."""
        return ("A2T", "A2C") if self.row_bits else ("VSS", "VDD")

    # --- content -----------------------------------------------------------------------------
    def bit(self, wordline: int, column: int) -> bool:
        """Stored bit at data wordline r and data bit column c (4 b + w % 4)."""
        w = wordline * COLUMN_MUX + column % COLUMN_MUX
        if wordline >= self.rows:
            return False
        return bool((self.cfg.content.words[w] >> (column // COLUMN_MUX)) & 1)

    def me_taps(self, d: int) -> list[str]:
        """The line each ME input of decoder row d is tapped to."""
        taps = []
        for j in range(self.me_inputs):
            if j < self.group_bits:
                taps.append(f"A{3 + j}{'T' if (d >> j) & 1 else 'C'}")
            else:
                taps.append("VDD")
        return taps


def plan(cfg: RomConfig) -> Plan:
    rows = cfg.words // COLUMN_MUX
    row_bits = ceil(log2(rows)) if rows > 1 else 0
    group_bits = max(row_bits - 1, 0)
    me_inputs = max(2, group_bits)
    if me_inputs not in ME_SLICES:
        raise ValueError(f"{cfg.path}: {cfg.words} words need an ME slice of {me_inputs} inputs")
    return Plan(cfg, rows, ceil(rows / 2), row_bits, me_inputs)


# --- geometry that follows from the plan (the macro's layout and its read-back share it) ----------
EDGE = "gd_edge_row"
DRIVERS = ("gd_wldrvclkh_0", "gd_wldrvclkh_1")
H_SA = 2 * t.ROW_PITCH                   # sense-amp and latch rows
ROW = {"latch": 0.0, "sa": H_SA, "mux": 2 * H_SA, "pch": 2 * H_SA + t.ROW_PITCH}
Y_ARRAY = 2 * H_SA + 2 * t.ROW_PITCH     # the reference pair, then the data pairs


def width(cell: str) -> float:
    from guidedot.tile import cell_size

    return cell_size(cell)[0]


@dataclass(frozen=True)
class Geometry:
    x_me: float          # ME slice
    x_drv: float         # driver column
    x_array: float       # first array column
    w_array: float
    y_top: float         # the top row (column ends)

    @property
    def width(self) -> float:
        return round(self.x_array + self.w_array, 4)

    @property
    def height(self) -> float:
        return round(self.y_top + t.HALF_ROW, 4)


def geometry(p: Plan) -> Geometry:
    x_me = width(EDGE)
    x_drv = x_me + width(p.me_slice)
    x_array = x_drv + width(DRIVERS[0]) + width("gd_wlpass")
    cols = sum(4 if s != "tap" else 1 for s in p.group_columns()) + 1       # + the right edge
    return Geometry(round(x_me, 4), round(x_drv, 4), round(x_array, 4), round(cols * t.COL_PITCH, 4),
                    round(Y_ARRAY + (1 + p.pairs) * t.ROW_PITCH, 4))
