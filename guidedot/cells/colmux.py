"""4:1 column mux on four bitline pitches: four NMOS pass gates BLi -> DL, gates SELi.

Cell: 4 x COL_PITCH by ROW_PITCH (3.84 x 7.56), VSS rails with substrate ties at y=0 and
y=7.56, the VDD rail at y=3.78 without a tie and no NWell (the cell has no PMOS; the rail
only carries VDD along the row). It stacks under gd_precharge on the shared VSS rail.

NMOS-only pass gates: the bitline is precharged high and is read by the sense amplifier, which
needs the discharge (a bit pulling BL low) passed strongly; an NMOS passes low fully and high
only to VDD - Vt, which the sense amp does not need (DL is precharged through the selected
bitline and compared against a reference), so no PMOS half is spent.

Devices (W 1.00 / L 0.13, channel horizontal) in two shared diffusions BL0|g0|DL|g1|BL1 and
BL2|g2|DL|g3|BL3. Bitlines on Metal2 at x = BL_X + 0.96 i (full height); each BL diffusion
reaches its bitline by Via1 and a Metal2 stub. Gates go up to poly pads, Via1/Metal2 stubs and
Via2 onto their Metal3 track SELi at y = SEL_Y[i] (full width, shared by abutting mux cells).
DL: Metal1 bar under the devices, leaving on Metal2 at x = DL_X from the bottom edge; the DL pin is
a Metal3 pad on the track y = DL_PIN_Y over that Metal2 (Via2)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import cont, label, rect, row_frame, via

W = 4 * t.COL_PITCH
N = 4
ACT_Y0, WN = 1.00, 1.00
ACT_Y1 = ACT_Y0 + WN
PITCH = t.CNT + 2 * t.CNT_GATE_S + t.GAT_L          # 0.51 contact + gate pitch
PAIR_X0 = (0.30, 0.30 + 2 * t.COL_PITCH)            # Activ left edge of each pair
GPAD_Y = 2.45                                       # gate contact row (above the Activ)
GPAD_X = (0.25, 1.20, 2.17, 3.12)                   # gate pad / Metal2 stub centres (free tracks)
SEL_Y = (2.94, 3.78, 4.62, 5.46)                    # Metal3 SEL0..SEL3 track centres
BL_VIA_Y = 1.49                                     # middle contact row: Via1 to the BL stub
DL_BAR = (0.45, 0.75)                               # Metal1 DL bar y-range
DL_X = 1.20                                         # DL Metal2 leaves the bottom edge here
DL_PIN_Y = t.TRACK_H                                # DL pin: Metal3 pad over this track (0.42)
DL_VIA_Y = 0.35                                     # its Via2 on the DL Metal2
DL_PAD_HALF_W = 0.36                                # Metal3 pad half length (Mn.d, Vn.c1)
CNT_YS = (1.15, 1.49, 1.83)


def _cx(pair: int, k: int) -> float:
    """Contact column k (0 = BL, 1 = DL, 2 = BL) of a pair."""
    return PAIR_X0[pair] + t.CNT_ACT_ENC + t.CNT / 2 + k * PITCH


def _gx(pair: int, k: int) -> float:
    """Centre of gate k (0, 1) of a pair."""
    return _cx(pair, k) + PITCH / 2


@gf.cell
def gd_colmux4() -> gf.Component:
    c = gf.Component()
    row_frame(c, W, nwell=False)
    for p in range(2):
        x0 = PAIR_X0[p]
        rect(c, t.ACTIV, x0, ACT_Y0, _cx(p, 2) + t.CNT / 2 + t.CNT_ACT_ENC, ACT_Y1)
        for k in range(3):
            x = _cx(p, k)
            for y in CNT_YS:
                cont(c, x, y)
            if k == 1:   # DL: down to the bar
                rect(c, t.METAL1, x - 0.08, DL_BAR[0], x + 0.08, CNT_YS[-1] + 0.13)
            else:        # BL: Via1 and a Metal2 stub to the bitline
                i = 2 * p + k // 2
                rect(c, t.METAL1, x - 0.145, CNT_YS[0] - 0.13, x + 0.145, CNT_YS[-1] + 0.13)
                via(c, 1, x, BL_VIA_Y)
                blx = t.BL_X + i * t.COL_PITCH
                rect(c, t.METAL2, min(x, blx) - 0.145, BL_VIA_Y - 0.10, max(x, blx) + 0.145, BL_VIA_Y + 0.10)
        for k in range(2):
            i = 2 * p + k
            g, px = _gx(p, k), GPAD_X[i]
            rect(c, t.GATPOLY, g - t.GAT_L / 2, ACT_Y0 - t.GAT_EXT, g + t.GAT_L / 2, GPAD_Y + 0.15)
            rect(c, t.GATPOLY, min(g - t.GAT_L / 2, px - 0.15), GPAD_Y - 0.15,
                 max(g + t.GAT_L / 2, px + 0.15), GPAD_Y + 0.15)
            cont(c, px, GPAD_Y)
            rect(c, t.METAL1, px - 0.15, GPAD_Y - 0.17, px + 0.15, GPAD_Y + 0.17)
            via(c, 1, px, GPAD_Y)
            rect(c, t.METAL2, px - 0.10, GPAD_Y - 0.145, px + 0.10, SEL_Y[i] + 0.145)
            via(c, 2, px, SEL_Y[i])
    for i, y in enumerate(SEL_Y):
        rect(c, t.METAL3, 0, y - 0.15, W, y + 0.15)
        label(c, f"SEL{i}", 3, W / 2 + 0.3, y)
    # DL bar and its Metal2 exit at the bottom edge
    rect(c, t.METAL1, _cx(0, 1) - 0.08, DL_BAR[0], _cx(1, 1) + 0.08, DL_BAR[1])
    via(c, 1, DL_X, sum(DL_BAR) / 2)
    rect(c, t.METAL2, DL_X - 0.10, 0, DL_X + 0.10, DL_BAR[1] + 0.05)
    # DL pin on a Metal3 pad over the Metal3 track DL_PIN_Y: no Metal2 track wire fits between
    # the bitlines (BL_X is centred between two Metal2 tracks, Mn.b), a Metal3 track is free here.
    # The Via2 sits where gd_abut_colsa's DL stack puts its own (abutment.DL_MUX_Y), so they coincide.
    via(c, 2, DL_X, DL_VIA_Y)
    rect(c, t.METAL3, DL_X - DL_PAD_HALF_W, DL_VIA_Y - 0.15, DL_X + DL_PAD_HALF_W, DL_PIN_Y + t.MN_W / 2)
    label(c, "DL", 3, DL_X, DL_PIN_Y)
    for i in range(N):
        x = t.BL_X + i * t.COL_PITCH
        rect(c, t.METAL2, x - 0.10, 0, x + 0.10, t.ROW_PITCH)
        label(c, f"BL{i}", 2, x, t.ROW_PITCH / 2)
    return c
