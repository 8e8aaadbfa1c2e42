"""Wordline drivers: gd_wldrv_1, gd_wldrv_2 (after an ME slice) and gd_wldrv_cmos (after
gd_nand4_cmos). Row cells in the lower half-row; the wordline leaves on Metal3 at WL_Y.

gd_wldrv_<n>  restores the ME dot (about 0 V selected, 0.4 V deselected) to a 1.2 V wordline:
              a common-gate NMOS (gate on the VG rail, source on DOT) pulls X low when the dot
              is low; a weak PMOS (gate on VSS) holds X high otherwise; three inverters drive the
              wordline (X low -> WL high). A deselected row's CG device sits below threshold, so
              only the selected row draws static current.
gd_wldrvclk_<n> the same restorer clocked (reports/restorer_study.md, candidate cg): X is
              precharged by MPRE while SE is low and discharged by the common-gate device
              through the foot MFT only while SE is high (the access window), so the closing
              SE edge deselects the row in three inverter delays instead of the dot's recovery;
              the keeper stays against a deselected row's subthreshold current. SE runs on a
              Metal4 spine from edge to edge (one clock per decoder column).
gd_wldrv_cmos three inverters from the NAND4's output (low when selected) to the wordline.

Inverters are fingers of one shared diffusion (source | gate | drain | gate | source ...),
the gates joined by a poly bar in the contact row, the drains by a Metal2 strap."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import DOT_Y
from guidedot.draw import cont, label, psd_to_edge, rect, row_frame, via, via_stack

N_Y0, N_W, P_Y0, P_W = 0.48, 0.74, 2.15, 1.00
PAD_Y = 1.51
FINGER = 0.51                        # contact + gate pitch
VG_Y = PAD_Y                         # Metal5 VG rail, over the contact row
STAGES = {"gd_wldrv_1": (1, 2, 4), "gd_wldrv_2": (1, 3, 9), "gd_wldrv_cmos": (1, 3, 9),
          "gd_wldrvclk_1": (1, 2, 4), "gd_wldrvclk_2": (1, 3, 9)}
LOAD_W, LOAD_L = 0.30, 1.00          # weak PMOS holding X high
GAP = 0.30                           # between stages' diffusions: Act.b, and their pSD merge


def _col(x0: float, k: int) -> float:
    return x0 + t.CNT_ACT_ENC + t.CNT / 2 + k * FINGER


def _conts(c: gf.Component, x: float, y0: float, w: float) -> tuple[float, float]:
    ys, y = [], y0 + t.CNT_ACT_ENC + t.CNT / 2
    while y + t.CNT / 2 + t.CNT_ACT_ENC <= y0 + w + 1e-9:
        cont(c, x, y)
        ys.append(y)
        y += t.CNT + t.CNT_S
    return ys[0], ys[-1]


def inverter(c: gf.Component, x0: float, fingers: int) -> tuple[float, float, float]:
    """Inverter of `fingers` fingers (NMOS 0.74, PMOS 1.0 um each) from Activ edge x0.
    Returns (input pad x, Metal2 output strap right end x, right Activ edge)."""
    x1 = _col(x0, fingers) + t.CNT / 2 + t.CNT_ACT_ENC
    rect(c, t.ACTIV, x0, N_Y0, x1, N_Y0 + N_W)
    rect(c, t.ACTIV, x0, P_Y0, x1, P_Y0 + P_W)
    px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC)  # a kit cell may abut at x = 0
    rect(c, t.PSD, px0, P_Y0 - t.PSD_GATE_ENC, px1, P_Y0 + P_W + t.PSD_GATE_ENC)
    for i in range(fingers):
        g = _col(x0, i) + FINGER / 2
        rect(c, t.GATPOLY, g - t.GAT_L / 2, N_Y0 - t.GAT_EXT, g + t.GAT_L / 2, P_Y0 + P_W + t.GAT_EXT)
    g_last = _col(x0, fingers - 1) + FINGER / 2
    rect(c, t.GATPOLY, x0, PAD_Y - 0.15, g_last + t.GAT_L / 2, PAD_Y + 0.15)   # gate bar
    xin = _col(x0, 0)
    cont(c, xin, PAD_Y)
    # pad stretched up over the Metal1 track 1.68 (tech.INPUT_PAD_TOP), below the PMOS source
    rect(c, t.METAL1, xin - 0.165, PAD_Y - 0.15, xin + 0.165, t.INPUT_PAD_TOP)
    drains = []
    for k in range(fingers + 1):
        x = _col(x0, k)
        nlo, nhi = _conts(c, x, N_Y0, N_W)
        plo, phi = _conts(c, x, P_Y0, P_W)
        if k % 2:
            rect(c, t.METAL1, x - 0.08, nlo - 0.13, x + 0.08, phi + 0.13)
            rect(c, t.METAL1, x - 0.13, PAD_Y - 0.145, x + 0.13, PAD_Y + 0.145)
            via(c, 1, x, PAD_Y)
            drains.append(x)
        else:
            rect(c, t.METAL1, x - 0.08, 0.0, x + 0.08, nhi + 0.13)
            rect(c, t.METAL1, x - 0.08, plo - 0.13, x + 0.08, t.VDD_Y)
    rect(c, t.METAL2, drains[0] - 0.145, PAD_Y - 0.1, drains[-1] + 0.145, PAD_Y + 0.1)
    return xin, drains[-1] + 0.145, x1


def _link(c: gf.Component, x_from: float, x_in: float) -> None:
    """Metal2 from an output strap's end onto the next stage's input pad."""
    rect(c, t.METAL2, x_from - 0.1, PAD_Y - 0.1, x_in + 0.145, PAD_Y + 0.1)
    via(c, 1, x_in, PAD_Y)


def common_gate(c: gf.Component, x0: float) -> tuple[float, float]:
    """Common-gate NMOS (DOT | VG | drain) with its VG contact stacked to Metal5 and the source
    on the DOT bar; returns the (source, drain) contact columns."""
    x1 = _col(x0, 1) + t.CNT / 2 + t.CNT_ACT_ENC
    rect(c, t.ACTIV, x0, N_Y0, x1, N_Y0 + N_W)
    g = _col(x0, 0) + FINGER / 2
    rect(c, t.GATPOLY, g - t.GAT_L / 2, N_Y0 - t.GAT_EXT, g + t.GAT_L / 2, PAD_Y + 0.15)
    # gate contact left of the source column, VG stacked up to Metal5 there
    gx = x0 - 0.45
    rect(c, t.GATPOLY, gx - 0.15, PAD_Y - 0.15, g + t.GAT_L / 2, PAD_Y + 0.15)
    cont(c, gx, PAD_Y)
    rect(c, t.METAL1, gx - 0.15, PAD_Y - 0.17, gx + 0.15, PAD_Y + 0.17)
    via_stack(c, 1, 5, gx, VG_Y, pad=(0.26, 0.56))
    src, drn = _col(x0, 0), _col(x0, 1)
    for x in (src, drn):
        _conts(c, x, N_Y0, N_W)
    # source: Via1 low in the NMOS, Metal2 up to the DOT bar (Metal3)
    sy = N_Y0 + 0.32
    rect(c, t.METAL1, src - 0.13, N_Y0 + 0.02, src + 0.13, N_Y0 + N_W - 0.02)
    via(c, 1, src, sy)
    rect(c, t.METAL2, src - 0.1, sy - 0.145, src + 0.1, DOT_Y + 0.145)
    via(c, 2, src, DOT_Y)
    rect(c, t.METAL3, 0, DOT_Y - 0.2, src + 0.145, DOT_Y + 0.2)
    return src, drn


def _drain_up(c: gf.Component, drn: float) -> None:
    """The common-gate drain column in Metal1 up to a Via1 at y = 2.70."""
    rect(c, t.METAL1, drn - 0.08, N_Y0 + 0.02, drn + 0.08, 2.70)
    rect(c, t.METAL1, drn - 0.13, 2.70 - 0.145, drn + 0.13, 2.70 + 0.145)
    via(c, 1, drn, 2.70)


def restorer(c: gf.Component, x0: float, diode: bool = False, load_l: float = LOAD_L) -> tuple[float, float]:
    """Common-gate NMOS (DOT | VG | X) and the PMOS load on X; returns (X strap end, next x0).
    diode=True ties X to the VG rail too (the replica in gd_vgref)."""
    src, drn = common_gate(c, x0)
    # X: drain column up into the PMOS band, where the load's drain contact sits
    ly0 = P_Y0 + 0.2
    rect(c, t.ACTIV, drn - 0.15, ly0, drn + 2 * 0.34 + load_l, ly0 + LOAD_W)
    rect(c, t.PSD, drn - 0.15 - t.PSD_ENC, ly0 - t.PSD_GATE_ENC, drn + 2 * 0.34 + load_l + t.PSD_ENC,
         ly0 + LOAD_W + t.PSD_GATE_ENC)
    lg0 = drn + 0.19
    rect(c, t.GATPOLY, lg0, PAD_Y - 0.15, lg0 + load_l, ly0 + LOAD_W + t.GAT_EXT)
    lgx = lg0 + load_l / 2
    cont(c, lgx, PAD_Y)
    rect(c, t.METAL1, lgx - 0.08, 0.0, lgx + 0.08, PAD_Y + 0.13)          # load gate to VSS
    cont(c, drn, ly0 + LOAD_W / 2)
    ls = drn + 0.38 + load_l
    cont(c, ls, ly0 + LOAD_W / 2)
    rect(c, t.METAL1, ls - 0.08, ly0 + 0.02, ls + 0.08, t.VDD_Y)
    _drain_up(c, drn)
    rect(c, t.METAL2, drn - 0.145, 2.60, ls + 0.6, 2.80)
    xs = ls + 0.6
    rect(c, t.METAL2, xs - 0.2, PAD_Y - 0.1, xs, 2.80)
    if diode:
        via_stack(c, 2, 5, xs - 0.1, 2.05)
        rect(c, t.METAL5, xs - 0.3, VG_Y - 0.2, xs + 0.1, 2.05 + 0.2)
    load_right = drn + 2 * 0.34 + load_l
    return xs - 0.1, max(xs + GAP, load_right + 2 * t.PSD_ENC + 0.31)  # pSD.b to the next pSD


# Clocked restorer (gd_wldrvclk_*): the foot and precharge sit in the upper half-row, drawn as
# a flipped sg13g2 row (y -> ROW_PITCH - y of the lower half's bands), above the buffer's first stage.
SE_X = t.TRACK_V                     # SE spine, Metal4 full height, on a Metal4 track
CLK_X0 = 1.48                        # common-gate Activ edge: its VG stack (x0 - 0.45) clears the spine (Mn.b)
U_N0, U_N1 = t.ROW_PITCH - (N_Y0 + N_W), t.ROW_PITCH - N_Y0          # NMOS band 6.34 .. 7.08
U_P0, U_P1 = t.ROW_PITCH - (P_Y0 + P_W), t.ROW_PITCH - P_Y0          # PMOS band 4.41 .. 5.41
U_PAD = t.ROW_PITCH - PAD_Y                                          # contact row 6.05
U_LD = t.ROW_PITCH - (P_Y0 + 0.2 + LOAD_W)                           # keeper strip bottom 4.91
NX_Y, X_Y = 6.70, 5.75               # Via1 of the NX strap (NMOS band) and of the X drop


def clock_foot(c: gf.Component, drn: float) -> float:
    """MFT (NX | SE | X | SE | NX, two fingers of 0.74 um) in series with the common-gate drain
    NX, MPRE (VDD | SE | X, 1.0 um) precharging X while SE is low, and the keeper MLD on X.
    drn: the common-gate drain column (NX), carried up on Metal2. Returns the X column, which
    Metal2 takes down onto the first buffer stage's input."""
    xu = drn - t.CNT / 2 - t.CNT_ACT_ENC
    u0, u1, u2 = (_col(xu, k) for k in range(3))
    g1, g2 = u0 + FINGER / 2, u1 + FINGER / 2
    rect(c, t.ACTIV, xu, U_N0, u2 + 0.15, U_N1)                        # MFT
    rect(c, t.ACTIV, xu, U_P0, u1 + 0.15, U_P1)                        # MPRE
    kd = u2                                                            # keeper drain column
    rect(c, t.ACTIV, kd - 0.15, U_LD, kd + 2 * 0.34 + LOAD_L, U_LD + LOAD_W)
    rect(c, t.PSD, xu - t.PSD_ENC, U_P0 - t.PSD_GATE_ENC, kd + 2 * 0.34 + LOAD_L + t.PSD_ENC,
         U_P1 + t.PSD_GATE_ENC)
    rect(c, t.GATPOLY, g1 - t.GAT_L / 2, U_P0 - t.GAT_EXT, g1 + t.GAT_L / 2, U_N1 + t.GAT_EXT)
    rect(c, t.GATPOLY, g2 - t.GAT_L / 2, U_PAD - 0.15, g2 + t.GAT_L / 2, U_N1 + t.GAT_EXT)
    # SE: poly bar in the contact row out to the spine, stacked up to Metal4 there
    rect(c, t.GATPOLY, SE_X - 0.15, U_PAD - 0.15, g2 + t.GAT_L / 2, U_PAD + 0.15)
    cont(c, SE_X, U_PAD)
    rect(c, t.METAL1, SE_X - 0.15, U_PAD - 0.17, SE_X + 0.15, U_PAD + 0.17)
    via_stack(c, 1, 4, SE_X, U_PAD, pad=(0.26, 0.56))
    rect(c, t.METAL4, SE_X - 0.1, 0, SE_X + 0.1, t.ROW_PITCH)
    for x in (u0, u1, u2):
        _conts(c, x, U_N0, N_W)
    for x in (u0, u1):
        _conts(c, x, U_P0, P_W)
    # NX: both outer MFT columns, a Metal2 strap, down to the common-gate drain's Via1
    for x in (u0, u2):
        rect(c, t.METAL1, x - 0.13, U_N0 + 0.02, x + 0.13, U_N1 - 0.02)
        via(c, 1, x, NX_Y)
    rect(c, t.METAL2, u0 - 0.145, NX_Y - 0.1, u2 + 0.145, NX_Y + 0.1)
    rect(c, t.METAL2, drn - 0.1, 2.70 - 0.145, drn + 0.1, NX_Y + 0.1)
    # MPRE source on the VDD rail; X: the middle column from MPRE through MFT, the keeper's drain
    rect(c, t.METAL1, u0 - 0.08, t.VDD_Y, u0 + 0.08, U_P1 - 0.02)
    rect(c, t.METAL1, u1 - 0.08, U_P0 + 0.02, u1 + 0.08, U_N1 - 0.02)
    ky = U_LD + LOAD_W / 2
    cont(c, kd, ky)
    rect(c, t.METAL1, u1 - 0.08, ky - 0.08, kd + 0.13, ky + 0.08)
    ks = kd + 0.38 + LOAD_L
    cont(c, ks, ky)
    rect(c, t.METAL1, ks - 0.08, t.VDD_Y, ks + 0.08, ky + 0.13)
    # keeper gate: contact in the contact row, Metal1 up to the VSS rail
    lg0 = kd + 0.19
    rect(c, t.GATPOLY, lg0, U_LD - t.GAT_EXT, lg0 + LOAD_L, U_PAD + 0.15)
    cont(c, lg0 + LOAD_L / 2, U_PAD)
    rect(c, t.METAL1, lg0 + LOAD_L / 2 - 0.08, U_PAD - 0.13, lg0 + LOAD_L / 2 + 0.08, t.ROW_PITCH)
    # X down on Metal2 to the first stage's input
    rect(c, t.METAL1, u1 - 0.13, X_Y - 0.145, u1 + 0.13, X_Y + 0.145)
    via(c, 1, u1, X_Y)
    rect(c, t.METAL2, u1 - 0.1, PAD_Y - 0.145, u1 + 0.1, X_Y + 0.145)
    return u1


def wldrv(name: str, restore: bool, clocked: bool = False) -> gf.Component:
    c = gf.Component()
    x = CLK_X0 if clocked else 1.0 if restore else 0.48
    out = None
    if clocked:
        _, drn = common_gate(c, x)
        _drain_up(c, drn)
        xin = clock_foot(c, drn)
        x = xin - t.CNT / 2 - t.CNT_ACT_ENC       # first stage's input column under the X drop
    elif restore:
        out, x = restorer(c, x)
    for i, fingers in enumerate(STAGES[name]):
        xin, strap_end, x1 = inverter(c, x, fingers)
        if clocked and i == 0:
            via(c, 1, xin, PAD_Y)
        elif out is None:
            label(c, "A", 1, xin, PAD_Y)
        else:
            _link(c, out, xin)
        out, x = strap_end, x1 + GAP
    w = round(-(-(x + 0.6) // t.COL_PITCH) * t.COL_PITCH, 4)
    row_frame(c, w)
    via(c, 2, out - 0.145, PAD_Y)
    rect(c, t.METAL3, out - 0.29, PAD_Y - 0.15, w, t.WL_Y + 0.15)
    label(c, "WL", 3, w - 0.3, t.WL_Y)
    if restore or clocked:
        rect(c, t.METAL5, 0, VG_Y - 0.2, w, VG_Y + 0.2)
        label(c, "VG", 5, 0.3, VG_Y)
        label(c, "DOT", 3, 0.3, DOT_Y)
    if clocked:
        label(c, "SE", 4, SE_X, t.ROW_PITCH / 2)
    return c


@gf.cell
def gd_wldrv_1() -> gf.Component:
    return wldrv("gd_wldrv_1", True)


@gf.cell
def gd_wldrv_2() -> gf.Component:
    return wldrv("gd_wldrv_2", True)


@gf.cell
def gd_wldrv_cmos() -> gf.Component:
    return wldrv("gd_wldrv_cmos", False)


@gf.cell
def gd_wldrvclk_1() -> gf.Component:
    return wldrv("gd_wldrvclk_1", True, clocked=True)


@gf.cell
def gd_wldrvclk_2() -> gf.Component:
    return wldrv("gd_wldrvclk_2", True, clocked=True)
