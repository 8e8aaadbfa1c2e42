"""gd_areg: the macro's address / chip-select register (views/cdl/gd_areg.cdl).

Positive-edge master-slave D flip-flop: a local clock pair (CLK -> CKB -> CKI), an input
inverter (D -> DB), a master latch transparent while CLK is low (transmission gate DB -> M1,
inverter M1 -> M2, clocked inverter M2 -> M1 closing the loop while CLK is high), a slave latch
transparent while CLK is high (transmission gate M2 -> S1, inverter S1 -> S2, clocked inverter
S2 -> S1 while CLK is low), and two output buffers sized for an address line (~100 fF): S1 -> QI
-> Q and S2 -> QBI -> QB, each a one-finger predriver and a six-finger inverter.

Floorplan: 7.68 x 7.56 um, the rails of draw.row_frame. The lower half row holds the output
stage in one diffusion (QI | S1 | VSS | six fingers of QI | VSS | six of QBI | VSS | S2 | QBI).
The upper half row (a flipped standard-cell row: NMOS next to the top VSS rail) holds the core:
master | clock pair | slave, with 0.42 / 0.52 um devices, so that its 1.88 um channel holds four
Metal1 rows: A (data pads), L1 and L2 (the two clock lines), C (data pads). A split gate contacts
its NMOS part on one row and its PMOS part on a row further from the NMOS (0.48 um apart, the
poly space). The transmission gates are such split gates on the two clock lines, so the lines
run in the order (CKB, CKI) through the master and (CKI, CKB) through the slave; the clock pair
between them starts each line where its order is needed. The feedback inverters pair a clock
device with a data device at each gate (NMOS clock / PMOS data and the reverse), so their clock
parts reach either line. Drains join NMOS to PMOS on Metal2 verticals; M2 (master -> slave) and
S1 / S2 (slave -> predrivers) cross the VDD rail on Metal2.

Pins: D, CLK, Q, QB on Metal2 (0.26 x 0.56 or larger, on Metal2 tracks) for a Via2 from above;
VDD, VSS on the Metal1 rails. Metal1 and Metal2 only."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import cont, label, psd_to_edge, rect, row_frame, via

W = 8 * t.COL_PITCH                   # 7.68
PIN_W, PIN_H = 0.26, 0.56             # Metal2 pin: a Via2 landing (Mn.d)

# --- upper half row (core), local y from its VSS rail (cell y = ROW_PITCH - y) --------------
UN0, UN1 = 0.48, 0.90                 # NMOS Activ (0.42)
UP0, UP1 = 2.78, 3.30                 # PMOS Activ (0.52)
UNC, UPC = 0.66, 3.04                 # the one contact (and Via1) row of each band; the NMOS one
                                      # low, so its landing keeps M1.b to the Via1 landings on row A
RA, RL1, RL2, RC = 1.12, 1.60, 2.08, 2.56   # channel rows: data, clock line 1, clock line 2, data
CORE_X0 = 0.29                        # M2 contact column (pins D and CLK land on the Metal2 track 2.88)
# contact columns and gates (x from CORE_X0). 0.255: contact to gate (Cnt.f); 0.40 between the
# two gates of a series stack (their split pads keep the poly space); 0.46 where a gate's Via1
# pad sits beside a Metal2 drain join.
CORE = {
    # master: M2 | M1 (fwd) | VSS | M2/CKB (fb) | CKI/M2 (fb) | M1 | CKB/CKI (TG) | DB | D | VSS
    "M2c": 0.0, "g4": 0.46, "VSSa": 0.715, "g3": 0.97, "g2": 1.37, "M1c": 1.625, "TG": 1.88,
    "DBc": 2.135, "gD": 2.39, "VSSd": 2.645,
    # clock pair: CKI | CKB | VSS | CLK | CKB
    "CKIc": 3.155, "gK": 3.41, "VSSk": 3.665, "gC": 3.92, "CKBc": 4.175,
    # slave: M2 | CKI/CKB (TG) | S1 | CKB/S2 (fb) | S2/CKI (fb) | VSS | S1 (fwd) | S2
    "M2s": 4.685, "TS": 4.94, "S1c": 5.195, "g6": 5.45, "g7": 5.85, "VSSs": 6.105, "g8": 6.36, "S2c": 6.82,
}
STRIPS = (("M2c", "VSSd"), ("CKIc", "CKBc"), ("M2s", "S2c"))     # the three diffusions
DRAINS = ("M2c", "M1c", "DBc", "CKIc", "CKBc", "M2s", "S1c", "S2c")  # joined NMOS-PMOS on Metal2
SUPPLY_COLS = ("VSSa", "VSSd", "VSSk", "VSSs")

# --- lower half row (output stage), cell y -------------------------------------------------
LN0, LN1 = 0.48, 1.22                 # NMOS Activ (0.74)
LP0, LP1 = 2.06, 3.30                 # PMOS Activ (1.24)
LNC, LPC = (0.63, 0.97), (2.21, 2.55, 2.89)
LNV, LPV = 0.80, 2.55                 # Via1 rows of the output columns
BAR = 1.44                            # driver gate bars, the predriver outputs' Metal1
SPAD = 1.84                           # predriver input pads (S1, S2), Via1 down from Metal2
DRV_X0 = 0.27                         # first contact column (Q / QB pins on tracks 2.88 / 4.80)
FINGER = 0.51
FINGERS = 6
# column nets, left to right: predriver QI, driver Q (VSS..VSS), driver QB, predriver QBI
LCOLS = ["QI", "VSS"] + ["Q", "VSS"] * 3 + ["QB", "VSS"] * 3 + ["QBI"]
LGATES = ["S1"] + ["QI"] * FINGERS + ["QBI"] * FINGERS + ["S2"]
RAIL_Y = 3.30                         # S1 / S2 on Metal2 down across the VDD rail
M2_Y = 3.82                           # M2 on Metal2 from the master's end to the slave's


def ux(name: str) -> float:
    return round(CORE_X0 + CORE[name], 4)


def uy(y: float) -> float:
    """Upper half row local y -> cell y."""
    return round(t.ROW_PITCH - y, 4)


def lx(k: float) -> float:
    """Lower row contact column k (k + 0.5: the gate after it)."""
    return round(DRV_X0 + FINGER * k, 4)


def urect(c, layer, x0, x1, ya, yb) -> None:
    rect(c, layer, x0, min(uy(ya), uy(yb)), x1, max(uy(ya), uy(yb)))


def m2v(c, x: float, ya: float, yb: float) -> None:
    """Metal2 vertical (cell y) with Via1 end caps."""
    rect(c, t.METAL2, x - 0.1, min(ya, yb) - 0.145, x + 0.1, max(ya, yb) + 0.145)


def m2h(c, y: float, xa: float, xb: float) -> None:
    """Metal2 horizontal (cell y) with Via1 end caps."""
    rect(c, t.METAL2, min(xa, xb) - 0.145, y - 0.1, max(xa, xb) + 0.145, y + 0.1)


def m2path(c, pts: list[tuple[float, float]]) -> None:
    """Metal2 wire (0.20) through the points (cell coordinates), Via1 end caps at both ends and
    square joints (no notch where it turns)."""
    last = len(pts) - 2
    for i, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
        lo, hi = (0.145 if i == 0 else 0.1), (0.145 if i == last else 0.1)
        if xa == xb:
            (y0, e0), (y1, e1) = sorted(((ya, lo), (yb, hi)))
            rect(c, t.METAL2, xa - 0.1, y0 - e0, xa + 0.1, y1 + e1)
        else:
            (x0, e0), (x1, e1) = sorted(((xa, lo), (xb, hi)))
            rect(c, t.METAL2, x0 - e0, ya - 0.1, x1 + e1, ya + 0.1)


def v1(c, x: float, y: float, horizontal: bool = False) -> None:
    """Via1 at (x, y) cell coordinates with its Metal1 landing (V1.c / V1.c1); the Metal2 side
    is the caller's wire (m2v / m2h end caps)."""
    via(c, 1, x, y)
    a, b = (0.145, 0.105) if horizontal else (0.105, 0.145)
    rect(c, t.METAL1, x - a, y - b, x + a, y + b)


def pin(c, name: str, x: float, y: float) -> None:
    rect(c, t.METAL2, x - PIN_W / 2, y - PIN_H / 2, x + PIN_W / 2, y + PIN_H / 2)
    label(c, name, 2, x, y)


def pcont(c, x: float, y: float) -> None:
    """Poly contact pad (Cnt.d) at (x, y) cell coordinates, no metal."""
    rect(c, t.GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cont(c, x, y)


# --- upper half row ---------------------------------------------------------------------------
def _split_gate(c, x: float, n: float, p: float) -> None:
    """Gate at x in two parts: NMOS part up to channel row n, PMOS part down to row p (further
    from the NMOS by the poly space), each contacted there."""
    urect(c, t.GATPOLY, x - t.GAT_L / 2, x + t.GAT_L / 2, UN0 - t.GAT_EXT, n)
    urect(c, t.GATPOLY, x - t.GAT_L / 2, x + t.GAT_L / 2, p, UP1 + t.GAT_EXT)
    pcont(c, x, uy(n))
    pcont(c, x, uy(p))


def _gate(c, x: float, row: float) -> None:
    """Gate at x, one poly from NMOS to PMOS, contacted on channel row `row`."""
    urect(c, t.GATPOLY, x - t.GAT_L / 2, x + t.GAT_L / 2, UN0 - t.GAT_EXT, UP1 + t.GAT_EXT)
    pcont(c, x, uy(row))


def _pad(c, x: float, row: float, up: float = 0.13, down: float = 0.13) -> None:
    """Metal1 over a poly contact (end enclosure across the row)."""
    urect(c, t.METAL1, x - 0.08, x + 0.08, row - down, row + up)


def _row(c, row: float, xa: float, xb: float) -> None:
    """Metal1 along a channel row from xa to xb (contact end enclosure at both ends)."""
    urect(c, t.METAL1, min(xa, xb) - 0.13, max(xa, xb) + 0.13, row - 0.08, row + 0.08)


def core(c) -> None:
    x = ux
    # diffusions, contacts, supply columns, drain joins
    for a, b in STRIPS:
        for y0, y1 in ((UN0, UN1), (UP0, UP1)):
            urect(c, t.ACTIV, x(a) - 0.15, x(b) + 0.15, y0, y1)
        px0, px1 = psd_to_edge(x(a) - 0.15 - t.PSD_ENC, x(b) + 0.15 + t.PSD_ENC, W)
        urect(c, t.PSD, px0, px1, UP0 - t.PSD_GATE_ENC, UP1 + t.PSD_GATE_ENC)
    for name in (*DRAINS, *SUPPLY_COLS):
        for yc in (UNC, UPC):
            cont(c, x(name), uy(yc))
    for name in SUPPLY_COLS:
        urect(c, t.METAL1, x(name) - 0.08, x(name) + 0.08, 0.0, UNC + 0.13)
        urect(c, t.METAL1, x(name) - 0.08, x(name) + 0.08, UPC - 0.13, t.HALF_ROW)
    for name in DRAINS:
        for yc in (UNC, UPC):
            via(c, 1, x(name), uy(yc))
            urect(c, t.METAL1, x(name) - 0.15, x(name) + 0.15, yc - 0.15, yc + 0.15)   # M1.d
        m2v(c, x(name), uy(UNC), uy(UPC))

    # gates and the rows their contacts sit on
    _gate(c, x("g4"), RL1)                 # master fwd M1 -> M2 (no clock line reaches it)
    _split_gate(c, x("g3"), RA, RL1)       # N: M2 (pad), P: CKB (line 1)
    _split_gate(c, x("g2"), RL2, RC)       # N: CKI (line 2), P: M2 (pad)
    _split_gate(c, x("TG"), RL1, RL2)      # N: CKB, P: CKI
    _gate(c, x("gD"), RA)                  # D
    _gate(c, x("gK"), RL1)                 # CKB into the second clock inverter, on line 1
    _gate(c, x("gC"), RC)                  # CLK
    _split_gate(c, x("TS"), RL1, RL2)      # N: CKI, P: CKB
    _split_gate(c, x("g6"), RL2, RC)       # N: CKB (line 2), P: S2 (pad)
    _split_gate(c, x("g7"), RA, RL1)       # N: S2 (pad), P: CKI (line 1)
    _gate(c, x("g8"), RL1)                 # slave fwd S1 -> S2

    # clock lines. Master: L1 = CKB (from CKBc), L2 = CKI (from CKIc).
    # Slave: L1 = CKI (from CKIc along row A, up at M2s), L2 = CKB (from CKBc).
    _row(c, RL1, x("g3"), x("CKBc"))
    _row(c, RL2, x("g2"), x("CKIc"))
    _row(c, RA, x("CKIc"), x("M2s"))
    urect(c, t.METAL1, x("M2s") - 0.08, x("M2s") + 0.08, RA, RL1)
    _row(c, RL1, x("M2s"), x("g7"))
    _row(c, RL2, x("CKBc"), x("g6"))
    for name, row in (("CKBc", RL1), ("CKIc", RL2), ("CKIc", RA), ("CKBc", RL2)):
        v1(c, x(name), uy(row), horizontal=row == RA)

    # M2: Via1 onto rows A and C at M2c, to the fb data pads (g3 NMOS on A, g2 PMOS on C)
    _row(c, RA, x("M2c"), x("g3"))
    _row(c, RC, x("M2c"), x("g2"))
    v1(c, x("M2c"), uy(RA), horizontal=True)
    v1(c, x("M2c"), uy(RC))
    # M1: Metal2 from M1c to the fwd gate's pad on row L1
    m2h(c, uy(RL1), x("g4"), x("M1c"))
    via(c, 1, x("g4"), uy(RL1))
    _pad(c, x("g4"), RL1, up=0.28, down=0.20)           # M1.d; row A below
    rect(c, t.METAL1, x("g4") - 0.145, uy(RL1) - 0.105, x("g4") + 0.145, uy(RL1) + 0.105)
    # S2: rows A and C from S2c to the slave fb data pads (g7 NMOS on A, g6 PMOS on C)
    _row(c, RA, x("g7"), x("S2c"))
    _row(c, RC, x("g6"), x("S2c"))
    v1(c, x("S2c"), uy(RA), horizontal=True)
    v1(c, x("S2c"), uy(RC))
    # S1: Metal2 from S1c to the slave fwd gate's pad on row L1
    m2h(c, uy(RL1), x("S1c"), x("g8"))
    via(c, 1, x("g8"), uy(RL1))
    _pad(c, x("g8"), RL1, up=0.28, down=0.20)
    rect(c, t.METAL1, x("g8") - 0.145, uy(RL1) - 0.105, x("g8") + 0.145, uy(RL1) + 0.105)

    # pins D (row A) and CLK (row C) on the Metal2 track at 2.88, Metal1 from their gates
    px = round(t.TRACK_V * 6, 4)
    _row(c, RA, x("gD"), px)
    v1(c, px, uy(RA), horizontal=True)
    pin(c, "D", px, uy(RA))
    _row(c, RC, px, x("gC"))
    v1(c, px, uy(RC))
    # the CLK pad also spans the Metal1 track 5.04 with a Via1's end enclosure (tech.INPUT_PAD_TOP)
    trk = round(12 * t.TRACK_H, 4)
    rect(c, t.METAL1, px - 0.105, trk - t.VIA_W / 2 - t.VIA_ENC_END, px + 0.105, trk + t.VIA_W / 2 + t.VIA_ENC_END)
    pin(c, "CLK", px, uy(RC))

    # M2 to the slave, S1 / S2 down to the predrivers: Metal2 across the VDD rail
    m2path(c, [(x("M2c"), uy(UNC)), (x("M2c"), M2_Y), (x("M2s"), M2_Y), (x("M2s"), uy(UPC))])
    m2path(c, [(x("S1c"), uy(UPC)), (x("S1c"), RAIL_Y), (lx(1), RAIL_Y), (lx(1), SPAD)])
    m2path(c, [(x("S2c"), uy(UPC)), (x("S2c"), RAIL_Y), (lx(len(LCOLS) - 2), RAIL_Y), (lx(len(LCOLS) - 2), SPAD)])


# --- lower half row -----------------------------------------------------------------------------
def drivers(c) -> None:
    x0, x1 = lx(0) - 0.15, lx(len(LCOLS) - 1) + 0.15
    rect(c, t.ACTIV, x0, LN0, x1, LN1)
    rect(c, t.ACTIV, x0, LP0, x1, LP1)
    px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC, W)
    rect(c, t.PSD, px0, LP0 - t.PSD_GATE_ENC, px1, LP1 + t.PSD_GATE_ENC)
    for k in range(len(LGATES)):
        g = lx(k + 0.5)
        rect(c, t.GATPOLY, g - t.GAT_L / 2, LN0 - t.GAT_EXT, g + t.GAT_L / 2, LP1 + t.GAT_EXT)
        if k in (0, len(LGATES) - 1):      # predriver inputs S1, S2
            pcont(c, g, SPAD)
    # gate bars of the two drivers (QI, QBI), each contacted over a VSS column between its fingers
    for first, kc in ((1, 3), (1 + FINGERS, len(LCOLS) - 4)):
        g0, g1 = lx(first + 0.5), lx(first + FINGERS - 0.5)
        rect(c, t.GATPOLY, g0 - t.GAT_L / 2, BAR - 0.15, g1 + t.GAT_L / 2, BAR + 0.15)
        cont(c, lx(kc), BAR)
    for k, net in enumerate(LCOLS):
        xc = lx(k)
        # beside a predriver input pad the PMOS column starts one contact higher (M1.b to the pad)
        pys = LPC[1:] if k in (0, 1, len(LCOLS) - 2, len(LCOLS) - 1) else LPC
        for y in (*LNC, *pys):
            cont(c, xc, y)
        nlo, nhi = LNC[0] - 0.13, LNC[-1] + 0.13
        plo, phi = pys[0] - 0.13, pys[-1] + 0.13
        if net == "VSS":
            rect(c, t.METAL1, xc - 0.08, 0.0, xc + 0.08, nhi)
            rect(c, t.METAL1, xc - 0.08, plo, xc + 0.08, t.VDD_Y)
            continue
        rect(c, t.METAL1, xc - 0.08, nlo, xc + 0.08, nhi)
        rect(c, t.METAL1, xc - 0.08, plo, xc + 0.08, phi)
        v1(c, xc, LNV)
        v1(c, xc, LPV)
        m2v(c, xc, LNV, LPV)
    # outputs: Metal2 strap over the NMOS band, pin beside the middle VSS column
    for cols, name, px in (((2, 4, 6), "Q", 6 * t.TRACK_V), ((8, 10, 12), "QB", 10 * t.TRACK_V)):
        m2h(c, LNV, lx(cols[0]), lx(cols[-1]))
        pin(c, name, round(px, 4), LNV)
    # predriver outputs on Metal1 along the bar row to the bar contacts
    kq, kqb = len(LCOLS) - 1, len(LCOLS) - 4
    rect(c, t.METAL1, lx(0) - 0.13, BAR - 0.08, lx(3) + 0.13, BAR + 0.08)
    rect(c, t.METAL1, lx(kqb) - 0.13, BAR - 0.08, lx(kq) + 0.13, BAR + 0.08)
    v1(c, lx(0), BAR, horizontal=True)
    v1(c, lx(kq), BAR, horizontal=True)
    # predriver inputs: Metal1 from the gate contact to a Via1 over the VSS column beside it
    for g, k in ((lx(0.5), 1), (lx(kq - 0.5), kq - 1)):
        rect(c, t.METAL1, min(g, lx(k)) - 0.145, SPAD - 0.105, max(g, lx(k)) + 0.145, SPAD + 0.105)
        via(c, 1, lx(k), SPAD)


@gf.cell
def gd_areg() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    drivers(c)
    core(c)
    return c
