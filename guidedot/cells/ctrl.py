"""gd_timer: the macro's self-timed read control (one clock edge per read).

Circuit (views/cdl/gd_timer.cdl):
- Edge detector: SETB = NAND(CLK, CKDB), CKDB = CLK through three inverters (the middle one long),
  so SETB pulses low for about 150 ps after CLK rises (shorter only if CLK falls sooner).
- RUN latch: two NAND2 (RUNI = NAND(SETB, RUNB), two fingers; RUNB = NAND(RUNI, RSTB)), set by
  the pulse and reset by RSTB; RUN = RUNI buffered (1 + 4 fingers).
- The sense instant follows the array: TBL is the dummy group's fourth bitline, which a bit on
  every data wordline discharges as the selected wordline discharges a data bitline (the
  replica; gd_sa_ref, guidedot.rom.netlist). SAEF = NAND(A<N_FB>, CSQ, TBL) rises when TBL has
  fallen through F1's trip point, at once on a deselected
  edge (CSQ low), and, when an address beyond the words opens no wordline, when the fallback
  chain has run out. F1's pull-up is strong (PMOS fingers 2, 2, 3 on A<N_FB>, CSQ, TBL; one NMOS
  per input): SAEF rises early on TBL's slope and drives gd_saedrv's four-finger NAND.
- Fallback chain of N_FB stages, skewed inverters in pairs (C<k>: long NMOS, D<k>: long PMOS,
  LC_FB): a rising RUN crosses it slowly, a falling RUN resets it stage by stage through the
  short devices. It is slower than TBL in the largest macro at every corner (guidedot.bench.ctrl,
  read e). Its last stage C<N_FB> is a NAND2 of T<N_FB-1> and RUN: the chain is about as long
  as RUN's high time, and without it the slow edge reached A<N_FB> just after RUN fell and held
  SAEF high for the whole reset (reports/read_speed.md, "The period's reset traced").
- TU: two PMOS from VDD onto TBL with the gate on RUN: the replica bitline is back above F1's
  trip point about 30 ps after RUN ends (through the precharge row alone about 0.2 ns), so SAEF
  falls and the stages after it reset before the next edge.
- After SAEF three skewed stages (R1/V1, R2/V2, R3; long devices LC, 0.20 um): Q1 closes the wordline
  window (WIN = RUNI & Q1 & CSQ), U2 ends SAE, R3's output RSTB resets the RUN latch, so the
  precharge returns after SAE has fallen. They reset
  when SAEF falls (TBL precharged after RUN's end, or the fallback chain reset), so SAE cannot
  fire again while the lines precharge.
- SAE, three stages from TBL: SAEF, then in gd_saedrv SAEB = NAND(SAEW, SAEF) (four fingers,
  SAEF nearest the output) and its 16-finger inverter; SAEW = NOR(U2, ENB): the window, closed
  at stage 2 and whenever CSQ is low. SAEW and SAEF leave at the right edge, where gd_saedrv
  abuts (SAE_EDGE_Y). PCHB_N = NAND(RUNI, CSQ) (the precharge drivers invert it); EN = CSQ.
  With CSQ low neither the precharge, the wordlines nor the amps move: DOUT keeps its value.
- Half rows: 0 the edge detector, the RUN latch, its buffer and EN; 2 the fallback chain, SAEF
  and TU; 3 PCHB_N, WIN, the stages after SAEF and SAEW.

Layout: 15.12 tall (two row frames). Devices in half rows 0, 2 and 3 (the third one mirrored),
logic gates on a 0.96 contact pitch so every gate pad and contact column lies on a Metal2 track;
half row 1 is a routing channel of Metal1 tracks between the VDD rail (3.78) and the VSS rail
(7.56). A gate's output joins the next gate's first input by a Metal1 bar in the gate contact
row; every other connection drops on Metal2 (vertical, on a track) into the channel. Pins: Metal2
on Metal2 tracks (x = 0.48 k), each long enough for a Via2 from above; SAEW and SAEF rise from
the channel on the tracks 26.88 / 27.36 and run on to the right edge at SAE_EDGE_Y.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import boundary, cont, label, nwell_band, psd_to_edge, rail, rect, via

# --- half-row device geometry (local y of an unmirrored half row: VSS rail at 0, VDD at 3.78) ----
N_Y0 = 0.48                          # NMOS Activ bottom (pSD.j / tie spacing as the other cells)
WN = 0.74                            # widest NMOS finger
P_Y1 = 3.15                          # PMOS Activ top (below the NWell tie)
WP = 0.90                            # widest PMOS finger
PAD = 1.51                           # gate contact row
JOG = (1.84, 2.00)                   # Metal1 joining a gate's PMOS and NMOS outputs
OUT_VIA = 1.92                       # Via1 on an output column (on the jog)
PITCH = 2 * t.TRACK_V                # 0.96: contact column to contact column across one gate
HALF = PITCH / 2
PSD_Y = (P_Y1 - WP - t.PSD_GATE_ENC, P_Y1 + t.PSD_GATE_ENC)   # one pSD strip for every PMOS
CNT_STEP = t.CNT + t.CNT_S


@dataclass(frozen=True)
class Half:
    """A half row: `base` is its VSS rail; d = +1 devices above it, -1 mirrored below it."""
    base: float
    d: int = 1

    def y(self, ly: float) -> float:
        return round(self.base + self.d * ly, 4)

    def box(self, c, layer, x0: float, ly0: float, x1: float, ly1: float) -> None:
        a, b = sorted((self.y(ly0), self.y(ly1)))
        rect(c, layer, x0, a, x1, b)


def _conts_n(w: float) -> list[float]:
    ys, y = [], N_Y0 + t.CNT_ACT_ENC + t.CNT / 2
    while y + t.CNT / 2 + t.CNT_ACT_ENC <= N_Y0 + w + 1e-9:
        ys.append(round(y, 4))
        y += CNT_STEP
    return ys


def _conts_p(w: float) -> list[float]:
    ys, y = [], P_Y1 - t.CNT_ACT_ENC - t.CNT / 2
    while y - t.CNT / 2 - t.CNT_ACT_ENC >= P_Y1 - w - 1e-9:
        ys.append(round(y, 4))
        y -= CNT_STEP
    return sorted(ys)


# column kinds: (NMOS side, PMOS side); S = supply (VSS / VDD), Y = the output, M = inner node
KINDS = {
    "inv": ["SS", "YY"],
    "nand2": ["SS", "MY", "YS"],
    "nand3": ["SS", "MY", "MS", "YY"],
    "nor2": ["SS", "YM", "SY"],
    # NAND3 with a strong pull-up: PMOS gates a a b b c c c, NMOS only under the second, third
    # and fifth (" ": no NMOS there; the stack's diffusion runs on under the fourth)
    "nand3p": [" Y", "SS", "MY", "MS", "MY", "YS", " Y", " S"],
}
NMOS_GATES = {"nand3p": (False, True, True, False, True, False, False)}   # gates with an NMOS
# pup<n>: n PMOS fingers from VDD onto the output, no NMOS (a pull-up on a line another cell drives)


@dataclass
class G:
    """One static CMOS gate: kind (inv, inv<n> = n fingers, nand2, nand3, nand2x<n> = n NAND2
    fingers on inputs a, b, b, a, ..., nand3p, pup<n> = n PMOS fingers only), inputs in gate order (left to right; the NMOS
    stack runs VSS, first input, ..., last input, output), output net. ln / lp: channel length of
    each gate's NMOS / PMOS (one per gate of gate_nets); wn / wp: widths."""
    name: str
    kind: str
    ins: tuple[str, ...]
    out: str
    wn: float = WN
    wp: float = WP
    ln: tuple[float, ...] | None = None
    lp: tuple[float, ...] | None = None
    # filled by draw_gate
    x0: float = 0.0
    pads: list[tuple[str, float, float]] = field(default_factory=list)   # (net, x, y)
    out_x: float = 0.0
    out_y: float = 0.0

    def columns(self) -> list[str]:
        if self.kind == "gap":
            return ["  "]
        if self.kind.startswith("inv") and self.kind != "inv":
            n = int(self.kind[3:])
            return ["SS" if k % 2 == 0 else "YY" for k in range(n + 1)]
        if self.kind.startswith("pup"):
            return [" S" if k % 2 == 0 else " Y" for k in range(int(self.kind[3:]) + 1)]
        if self.kind.startswith("nand2x"):
            n = int(self.kind[6:])
            if n < 2 or n % 2:
                raise ValueError(f"{self.name}: {self.kind}: an even number of fingers")
            return ["SS", "MY", "YS", "MY"] * (n // 2) + ["SS"]
        return KINDS[self.kind]

    def gate_nets(self) -> list[str]:
        if self.kind.startswith(("inv", "pup")):
            return [self.ins[0]] * (len(self.columns()) - 1)
        if self.kind.startswith("nand2x"):
            a, b = self.ins
            return [a, b, b, a] * (int(self.kind[6:]) // 2)
        if self.kind == "nand3p":
            a, b, c = self.ins
            return [a, a, b, b, c, c, c]
        return list(self.ins)

    def nmos_gates(self) -> tuple[bool, ...]:
        """Whether each gate of gate_nets has an NMOS under it (all but a nand3p's extra PMOS)."""
        if self.kind.startswith("pup"):
            return (False,) * len(self.gate_nets())
        return NMOS_GATES.get(self.kind, (True,) * len(self.gate_nets()))

    @property
    def width(self) -> float:
        return len(self.columns()) * PITCH


def draw_gate(c, h: Half, g: G, x0: float) -> G:
    """Draw g with its first contact column at x0 + 0.48 (x0 on the 0.96 grid): Activ, pSD is
    drawn per half row (pdiff_strip), gates with their pads, contacts, Metal1 columns, the output jog.
    Fills g.pads (one per run of gates on one input, left to right) and g.out_x / g.out_y
    (the output's Via1 spot)."""
    cols = g.columns()
    nets = g.gate_nets()
    ng = len(nets)
    ln = g.ln or (0.13,) * ng
    lp = g.lp or (0.13,) * ng
    if len(ln) != ng or len(lp) != ng:
        raise ValueError(f"{g.name}: {ng} gates, lengths {ln} / {lp}")
    if max(*ln, *lp) > PITCH - 2 * (t.CNT / 2 + t.CNT_GATE_S) + 1e-9:
        raise ValueError(f"{g.name}: gate too long for the {PITCH} pitch")
    g.x0 = x0
    cx = [x0 + HALF + k * PITCH for k in range(len(cols))]
    gx = [x + HALF for x in cx[:-1]]
    a0, a1 = cx[0] - 0.15, cx[-1] + 0.15
    ncols = [x for x, (nk, _) in zip(cx, cols) if nk != " "]
    if ncols:
        h.box(c, t.ACTIV, ncols[0] - 0.15, N_Y0, ncols[-1] + 0.15, N_Y0 + g.wn)
    h.box(c, t.ACTIV, a0, P_Y1 - g.wp, a1, P_Y1)
    ncont, pcont = _conts_n(g.wn), _conts_p(g.wp)
    # gates: the NMOS part up to the contact row, the PMOS part from it (lengths may differ)
    for x, a, b, n in zip(gx, ln, lp, g.nmos_gates()):
        if n:
            h.box(c, t.GATPOLY, x - a / 2, N_Y0 - t.GAT_EXT, x + a / 2, PAD)
        h.box(c, t.GATPOLY, x - b / 2, PAD, x + b / 2, P_Y1 + t.GAT_EXT)
    # pads: one per run of gates on the same net (a poly bar joins a run under the columns)
    g.pads = []
    k = 0
    while k < ng:
        j = k
        while j + 1 < ng and nets[j + 1] == nets[k]:
            j += 1
        h.box(c, t.GATPOLY, gx[k] - 0.15, PAD - 0.15, gx[j] + 0.15, PAD + 0.15)
        cont(c, gx[k], h.y(PAD))
        h.box(c, t.METAL1, gx[k] - 0.17, PAD - 0.145, gx[k] + 0.17, PAD + 0.145)
        g.pads.append((nets[k], gx[k], h.y(PAD)))
        k = j + 1
    # contact columns and their Metal1
    ys = []
    for x, (nk, pk) in zip(cx, cols):
        if nk not in "M ":
            for y in ncont:
                cont(c, x, h.y(y))
        if pk != "M":
            for y in pcont:
                cont(c, x, h.y(y))
        nlo, nhi = ncont[0] - 0.13, ncont[-1] + 0.13
        plo, phi = pcont[0] - 0.13, pcont[-1] + 0.13
        if nk == "S":
            h.box(c, t.METAL1, x - 0.08, 0.0, x + 0.08, nhi)
        if pk == "S":
            h.box(c, t.METAL1, x - 0.08, plo, x + 0.08, t.VDD_Y)
        if nk == "Y" and pk == "Y":
            h.box(c, t.METAL1, x - 0.08, nlo, x + 0.08, phi)
        elif nk == "Y":
            h.box(c, t.METAL1, x - 0.08, nlo, x + 0.08, JOG[1])
        elif pk == "Y":
            h.box(c, t.METAL1, x - 0.08, JOG[0], x + 0.08, phi)
        if "Y" in (nk, pk):
            ys.append(x)
    if len(ys) > 1:
        h.box(c, t.METAL1, ys[0] - 0.08, JOG[0], ys[-1] + 0.08, JOG[1])
    # the output leaves from the last column with an NMOS drain (it crosses the contact row), or
    # a pull-up's last drain
    g.out_x = max(x for x, (nk, pk) in zip(cx, cols) if nk == "Y" or (not ncols and pk == "Y"))
    g.out_y = h.y(OUT_VIA)
    return g


FINGER = t.CNT + 2 * t.CNT_GATE_S + t.GAT_L     # 0.51: contact + gate pitch of a driver


def draw_inv_tight(c, h: Half, col0: float, nf: int, wn: float = WN, wp: float = WP) -> tuple[float, float, float]:
    """Inverter of nf fingers on the 0.51 pitch (S | g | D | g | S ...): its input pad sits on the
    first source column in the contact row (that column's Metal1 is split there), a poly bar joins
    the gates, a Metal1 jog the drains. Returns (pad x, output column x, Activ right edge)."""
    cx = [col0 + k * FINGER for k in range(nf + 1)]
    a0, a1 = cx[0] - 0.15, cx[-1] + 0.15
    h.box(c, t.ACTIV, a0, N_Y0, a1, N_Y0 + wn)
    h.box(c, t.ACTIV, a0, P_Y1 - wp, a1, P_Y1)
    for x in cx[:-1]:
        g = x + FINGER / 2
        h.box(c, t.GATPOLY, g - t.GAT_L / 2, N_Y0 - t.GAT_EXT, g + t.GAT_L / 2, P_Y1 + t.GAT_EXT)
    h.box(c, t.GATPOLY, col0 - 0.15, PAD - 0.15, cx[-2] + FINGER / 2 + t.GAT_L / 2, PAD + 0.15)
    cont(c, col0, h.y(PAD))
    h.box(c, t.METAL1, col0 - 0.17, PAD - 0.145, col0 + 0.17, PAD + 0.145)
    ncont, pcont = _conts_n(wn), _conts_p(wp)
    drains = []
    for k, x in enumerate(cx):
        for y in ncont + pcont:
            cont(c, x, h.y(y))
        if k % 2:
            h.box(c, t.METAL1, x - 0.08, ncont[0] - 0.13, x + 0.08, pcont[-1] + 0.13)
            drains.append(x)
        else:
            h.box(c, t.METAL1, x - 0.08, 0.0, x + 0.08, ncont[-1] + 0.13)
            h.box(c, t.METAL1, x - 0.08, pcont[0] - 0.13, x + 0.08, t.VDD_Y)
    if len(drains) > 1:
        h.box(c, t.METAL1, drains[0] - 0.08, JOG[0], drains[-1] + 0.08, JOG[1])
    return col0, drains[-1], a1


def pdiff_strip(c, h: Half, x0: float, x1: float, w: float) -> None:
    """One pSD strip over every PMOS of a half row (pSD.b between neighbours), cell-edge aware."""
    px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC, w)
    h.box(c, t.PSD, px0, PSD_Y[0], px1, PSD_Y[1])


def out_landing(c, x: float, y: float) -> None:
    """Via1 on an output column, with its Metal1 landing (V1.c1) and Metal2 cap."""
    rect(c, t.METAL1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    via(c, 1, x, y)


def link(c, h: Half, x_out: float, x_pad: float) -> None:
    """Metal1 bar in the contact row from an output column to a pad on its right."""
    h.box(c, t.METAL1, x_out - 0.08, PAD - 0.08, x_pad, PAD + 0.08)


def m2v(c, x: float, y0: float, y1: float) -> None:
    """Vertical Metal2 between two Via1 centres (end caps V1.c1 / M2.c1)."""
    a, b = sorted((y0, y1))
    b = max(b, a + t.MN_AREA / t.MN_W - 0.29 + 0.005)   # Mn.d: 0.2 wide needs 0.72 long
    rect(c, t.METAL2, x - 0.10, a - 0.145, x + 0.10, b + 0.145)


def frame2(c, w: float, rows: int) -> None:
    """`rows` row frames stacked (rails every 3.78: VSS, VDD, VSS, ...), labelled rails."""
    for i in range(2 * rows + 1):
        y = i * t.HALF_ROW
        rail(c, w, y, "p" if i % 2 == 0 else "n")
        if i % 2:
            nwell_band(c, 0, w, y - (t.HALF_ROW - t.NWELL_LO), y + (t.HALF_ROW - t.NWELL_LO))
        label(c, "VDD" if i % 2 else "VSS", 1, w / 2, y)
    boundary(c, w, rows * t.ROW_PITCH)


# --- channel routing ---------------------------------------------------------------------
CH_W = 0.21                          # Metal1 channel track (V1.c on a 0.19 via)
M1_S_LONG = 0.22                     # M1.e: long parallel runs beside a line wider than 0.15
CH_PITCH = CH_W + M1_S_LONG


def channel_tracks(lo: float, hi: float) -> list[float]:
    """Track centres between two rails' Metal1 (lo / hi: the rails' inner edges)."""
    y, out = lo + M1_S_LONG + CH_W / 2, []
    while y + CH_W / 2 + M1_S_LONG <= hi + 1e-9:
        out.append(round(y, 4))
        y += CH_PITCH
    return out


def pack(spans: dict[str, tuple[float, float]], ntracks: int, side: dict[str, int]) -> dict[str, int]:
    """Assign each net's x-span a track, spans on one track M1.e apart (first fit). side -1:
    the net's drops all come from below (it takes the lowest free track), +1: all from above
    (the highest), 0: both (the lowest, after the -1 nets); so a drop from below and one from
    above on the same Metal2 track pass each other."""
    used: list[list[tuple[float, float]]] = [[] for _ in range(ntracks)]
    out = {}
    for net in sorted(spans, key=lambda n: (side[n] if side[n] < 1 else 2, spans[n][0])):
        a, b = spans[net]
        ks = range(ntracks - 1, -1, -1) if side[net] > 0 else range(ntracks)
        for k in ks:
            if all(b + M1_S_LONG <= u or a >= v + M1_S_LONG for u, v in used[k]):
                used[k].append((a, b))
                out[net] = k
                break
        else:
            raise ValueError(f"channel full at net {net}")
    return out


# --- gd_timer -------------------------------------------------------------------------------
LC = 0.20                            # long devices of the stages after the sense instant (um)
LC_FB = 0.58                         # long devices of the fallback chain (the longest the 0.96 pitch takes)
L_PULSE = 0.50                       # the edge detector's middle inverter
HR = (Half(0.0, 1), Half(t.ROW_PITCH, 1), Half(2 * t.ROW_PITCH, -1))   # device half rows 0, 2, 3
CHANNEL = (t.VDD_Y + t.RAIL_W / 2, t.ROW_PITCH - t.RAIL_W / 2)        # half row 1


def timer_gates(n_fb: int, lc: float = LC, lc_fb: float = LC_FB) -> list[list[G]]:
    """The gates of gd_timer by device half row (see the module text). Before the sense instant:
    the fallback chain of n_fb stages from RUN (long devices lc_fb) and the trip gate SAEF =
    NAND(A<n_fb>, CSQ, TBL), high when the replica bitline TBL has fallen or the chain has run out.
    After it, three stages (long devices lc) from SAEF: the wordlines close at the first (Q1),
    SAE ends at the second (U2), the third resets RUN (RSTB)."""
    if n_fb < 1:
        raise ValueError(f"the fallback chain needs at least one stage, got {n_fb}")
    sk = dict(wn=0.30, wp=0.50)
    edge = [G("I1", "inv", ("CLK",), "CK1"),
            G("I2", "inv", ("CK1",), "CK2", wn=0.30, wp=0.50, ln=(L_PULSE,), lp=(L_PULSE,)),
            G("I3", "inv", ("CK2",), "CKDB"),
            G("N1", "nand2", ("CKDB", "CLK"), "SETB"),
            G("N2", "nand2x2", ("SETB", "RUNB"), "RUNI"),
            G("N3", "nand2", ("RUNI", "RSTB"), "RUNB"),
            G("E1", "inv", ("CSQ",), "ENB"),
            G("E2", "inv2", ("ENB",), "EN")]
    buf = [G("B1", "inv", ("RUNI",), "RUNBB"),
           G("B2", "inv4", ("RUNBB",), "RUN")]
    # a plain skewed chain: a falling RUN resets it stage by stage through the short devices.
    # Its last stage is a NAND with RUN: the chain is about as long as RUN's high time, so its
    # slow edge can reach the end just after RUN falls; RUN's end resets that stage at once
    fallback = [G("C1", "inv", ("RUN",), "A1", ln=(lc_fb,), **sk)]
    for k in range(1, n_fb):
        fallback.append(G(f"D{k}", "inv", (f"A{k}",), f"T{k}", wn=0.50, wp=0.30, lp=(lc_fb,)))
        last = k + 1 == n_fb
        fallback.append(G(f"C{k + 1}", "nand2" if last else "inv", (f"T{k}", "RUN") if last else (f"T{k}",),
                          f"A{k + 1}", ln=(lc_fb, 0.13) if last else (lc_fb,), lp=(0.13, 0.13) if last else None, **sk))
    # TBL nearest the output; with CSQ low (a deselected edge) SAEF rises at once. Its PMOS
    # fingers (2, 2, 3) pull SAEF up early on TBL's slope, into gd_saedrv's four-finger NAND
    trip = [G("F1", "nand3p", (f"A{n_fb}", "CSQ", "TBL"), "SAEF")]
    # plain skewed stages too: they reset when SAEF falls (TBL precharged, or the fallback chain
    # reset by RUN's end), so RSTB and the window hold until then and SAE cannot fire again
    after = []
    for k, (inp, out) in enumerate((("SAEF", "Q1"), ("U1", "Q2"), ("U2", "RSTB")), 1):
        after.append(G(f"R{k}", "inv", (inp,), out, ln=(lc,), **sk))
        if k < 3:
            after.append(G(f"V{k}", "inv", (out,), f"U{k}", wn=0.50, wp=0.30, lp=(lc,)))
    # TBL pulled up while RUN is low: the replica is back above F1's trip point soon after RUN
    # ends (the precharge row alone takes about 0.25 ns), so SAEF can fall before the next read
    pull = G("TU", "pup2", ("RUN",), "TBL", lp=(0.13, 0.13))
    outs = [G("P1", "nand2x2", ("RUNI", "CSQ"), "PCHB_N"),
            G("W1", "nand3", ("CSQ", "Q1", "RUNI"), "WINB"),     # RUNI, the late input, nearest the output
            G("W2", "inv2", ("WINB",), "WIN")]
    # the sense enable's window SAEW, into gd_saedrv's NAND(SAEW, SAEF): after stage 2 SAE ends,
    # and never with CSQ low (a deselected edge runs the fallback chain only to end RUN)
    sae = [G("S0", "nor2", ("U2", "ENB"), "SAEW")]
    # an order the channel router can take (one empty column first in half row 3 and one before
    # S0, so U2's drop clears TBL's pin; S0 last, so SAEW's channel track runs only from it to
    # the edge pin; the pull-up after F1, beside TBL's pads)
    gap = G("gap", "gap", (), "")
    # a shorter chain starts with empty columns: the trip gate and the pull-up keep their places
    # under half row 3, the only ones the channel router was found to take
    pad = [G("gap", "gap", (), "") for _ in range(4 * max(0, N_FB - n_fb))]
    return [edge + buf, pad + fallback + trip + [pull], [gap] + outs + after + [gap] + sae]


def gate_cdl(g: G) -> list[str]:
    """The CDL device lines of one gate (the NMOS stack from VSS in input order, inner nodes
    <gate>_<k>), as views/cdl/gd_timer.cdl lists them."""
    nets = g.gate_nets()
    ln = g.ln or (0.13,) * len(nets)
    lp = g.lp or (0.13,) * len(nets)

    def dev(name, d, gate, s, kind, w, l):
        b = "VSS" if kind == "n" else "VDD"
        return f"M{name} {d} {gate} {s} {b} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng=1 m=1"

    if g.kind == "gap":
        return []
    if g.kind == "inv":
        return [dev(f"{g.name}N", g.out, g.ins[0], "VSS", "n", g.wn, ln[0]),
                dev(f"{g.name}P", g.out, g.ins[0], "VDD", "p", g.wp, lp[0])]
    if g.kind.startswith("inv"):
        return [x for k in range(len(nets)) for x in (dev(f"{g.name}N_{k}", g.out, g.ins[0], "VSS", "n", g.wn, ln[k]),
                                                      dev(f"{g.name}P_{k}", g.out, g.ins[0], "VDD", "p", g.wp, lp[k]))]
    if g.kind.startswith("pup"):
        return [dev(f"{g.name}P_{k}", g.out, g.ins[0], "VDD", "p", g.wp, lp[k]) for k in range(len(nets))]
    if g.kind == "nor2":
        a, b = g.ins
        return [dev(f"{g.name}N0", g.out, a, "VSS", "n", g.wn, ln[0]), dev(f"{g.name}N1", g.out, b, "VSS", "n", g.wn, ln[1]),
                dev(f"{g.name}P0", f"{g.name}_1", a, "VDD", "p", g.wp, lp[0]),
                dev(f"{g.name}P1", g.out, b, f"{g.name}_1", "p", g.wp, lp[1])]
    if g.kind.startswith("nand2x"):
        # device k between columns k and k + 1: VSS, <g>_1, out, <g>_2, VSS, <g>_3, out, ...
        node, j = [], 0
        for nk, _ in g.columns():
            j += nk == "M"
            node.append({"S": "VSS", "Y": g.out, "M": f"{g.name}_{j}"}[nk])
        n = [(node[k + 1], gate, node[k]) for k, gate in enumerate(nets)]
        nl = ln
    elif g.kind in ("nand2", "nand3", "nand3p"):
        on = [k for k, m in enumerate(g.nmos_gates()) if m]
        inner = [f"{g.name}_{k + 1}" for k in range(len(on) - 1)]
        n = list(zip([*inner, g.out], [nets[k] for k in on], ["VSS", *inner]))
        nl = [ln[k] for k in on]
    else:
        raise ValueError(f"{g.name}: no CDL for a {g.kind}")
    return ([dev(f"{g.name}N{k}", d, gate, s, "n", g.wn, nl[k]) for k, (d, gate, s) in enumerate(n)]
            + [dev(f"{g.name}P{k}", g.out, gate, "VDD", "p", g.wp, lp[k]) for k, gate in enumerate(nets)])


TIMER_PINS = {"CLK": "in", "CSQ": "in", "TBL": "in", "PCHB_N": "out", "WIN": "out", "SAEW": "out", "SAEF": "out",
              "EN": "out"}
# gd_saedrv abuts the timer's right edge: SAEW and SAEF meet its pins there, Metal2 0.2 tall
SAE_EDGE_Y = {"SAEF": t.ROW_PITCH + 0.84, "SAEW": 2 * t.ROW_PITCH - 0.84}     # 8.40, 14.28


def logic_block(c, rows: list[list[G]], pins: dict[str, str], extra_x: float = 0.0,
                edge: dict[str, float] | None = None) -> float:
    """Place the gates of each device half row (HR) left to right, join chained gates in the
    contact row and every other connection through the channel; returns the cell width.
    edge: pins that run on to the right edge at a y above the channel (net -> y)."""
    widths = [sum(g.width for g in r) for r in rows]
    w = math.ceil((max(widths) + extra_x) / t.COL_PITCH - 1e-9) * t.COL_PITCH
    # terminals: net -> list of (half-row index, x, y, kind); a chained input is covered locally
    term: dict[str, list[tuple[int, float, float]]] = {}
    for i, (h, row) in enumerate(zip(HR, rows)):
        x, prev = 0.0, None
        pmin, pmax = None, None
        for g in row:
            if g.kind == "gap":          # an empty column: aligns the pads of two half rows
                x += g.width
                prev = None
                continue
            draw_gate(c, h, g, x)
            lo, hi = g.x0 + HALF - 0.15, g.x0 + g.width - HALF + 0.15
            pmin = lo if pmin is None else pmin
            pmax = hi
            for k, (net, px, py) in enumerate(g.pads):
                # a chained input joins the previous output in the contact row, unless a pad of
                # the previous gate lies right of its output column (a two-finger NAND)
                if k == 0 and prev is not None and prev.out == net and all(q[1] < prev.out_x for q in prev.pads):
                    link(c, h, prev.out_x, px)
                else:
                    term.setdefault(net, []).append((i, px, py))
            term.setdefault(g.out, []).append((i, g.out_x, g.out_y, "out"))
            x += g.width
            prev = g
        pdiff_strip(c, h, pmin, pmax, w)
    # an edge pin: a terminal on a track near the right edge (index 3: routed first, straight up
    # from the channel); the highest pin takes the innermost track, so each one's stub to the
    # edge passes over the rises right of it
    edge = edge or {}
    for k, net in enumerate(sorted(edge, key=edge.get)):
        if edge[net] < CHANNEL[1] + PIN_STUB:
            raise ValueError(f"edge pin {net} at y {edge[net]}: not above the channel")
        term.setdefault(net, []).append((3, round(w - (k + 1) * t.TRACK_V, 4), edge[net], "edge"))
    # nets that need the channel: more than one terminal (a chained output counts once)
    drops = {net: ts for net, ts in term.items() if len(ts) > 1}
    tracks = channel_tracks(*CHANNEL)
    plan = Metal2Plan()
    for net in pins:                     # pin stubs first, towards the channel
        if net not in drops:
            i, x, y, *k = term[net][0]
            plan.add(plan.vertical(x, y, y + (PIN_STUB if i == 0 else -PIN_STUB)), net)
    # edge pins first, then drops from half row 2 (they cross nothing), 0, 3 (through half row 2)
    order = [(i, net, tt) for i in (3, 1, 0, 2) for net, ts in drops.items() for tt in ts if tt[0] == i]
    spans: dict[str, tuple[float, float]] = {}
    for _, net, tt in order:
        a, b = spans.get(net, (tt[1], tt[1]))
        spans[net] = (min(a, tt[1]), max(b, tt[1]))
    # a jog lands inside its net's track, which reaches SPAN_MARGIN past the terminals
    spans = {n: (a - SPAN_MARGIN - 0.145, b + SPAN_MARGIN + 0.145) for n, (a, b) in spans.items()}
    rows_of = {n: {tt[0] for tt in ts} for n, ts in drops.items()}
    side = {n: -1 if rs == {0} else 1 if 0 not in rs else 0 for n, rs in rows_of.items()}
    assign = pack(spans, len(tracks), side)
    landed: dict[str, list[float]] = {}
    for i, net, (r, x, y, *kind) in order:
        ty = tracks[assign[net]]
        if kind == ["edge"]:
            boxes = [plan.vertical(x, y, ty), (round(x - 0.10, 4), round(y - 0.10, 4), w, round(y + 0.10, 4))]
            if not all(plan.free(b, net) for b in boxes):
                raise ValueError(f"no straight Metal2 from the channel to the edge pin {net}")
            for b in boxes:
                plan.add(b, net)
                rect(c, t.METAL2, *b)
            landed.setdefault(net, []).append(x)
            via(c, 1, x, ty)
            continue
        # other nets' terminals a jog must not cross: in its own half row, and for half row 3
        # in half row 2 too (its drops pass through it)
        near = {0: {0}, 1: {1}, 2: {1, 2}}[r]
        taken = {round(tt[1], 3) for n, ts in term.items() if n != net and (n in drops or n in pins)
                 for tt in ts if tt[0] in near}
        boxes = plan.route(net, x, y, ty, DROP_JOG[r], taken, spans[net])
        for b in boxes:
            plan.add(b, net)
            rect(c, t.METAL2, *b)
        x2 = round(boxes[-1][0] + 0.10, 4)
        landed.setdefault(net, []).append(x2)
        (out_landing if kind else via1)(c, x, y)
        via(c, 1, x2, ty)
    for net, xs2 in landed.items():
        ty = tracks[assign[net]]
        rect(c, t.METAL1, min(xs2) - 0.145, ty - CH_W / 2, max(xs2) + 0.145, ty + CH_W / 2)
    # pins: the label on the stub, on the drop, or at the edge
    for net in pins:
        i, x, y, *k = term[net][0]
        if net in edge:
            label(c, net, 2, w - EDGE_LABEL_IN, edge[net])
            continue
        if net not in drops:
            (out_landing if k else via1)(c, x, y)
            rect(c, t.METAL2, *plan.vertical(x, y, y + (PIN_STUB if i == 0 else -PIN_STUB)))
        label(c, net, 2, x, y)
    straps(c, w, plan, edge_inset=STRAP_EDGE_INSET)
    return w


STRAP_EDGE_INSET = 0.11             # a rail strap's Via1 on an edge rail: 0.015 inside the rail's Metal1
PIN_STUB = 0.60                      # a pin's Metal2 beyond its Via1 (room for a Via2 from above)
EDGE_LABEL_IN = 0.24                 # an edge pin's label, this far in from the edge
JOG_REACH = 3                        # tracks a drop may jog sideways
SPAN_MARGIN = t.TRACK_V              # a net's channel track reaches this far past its terminals
DROP_JOG = ((2.70, 3.10, 2.30),                                   # per device half row: where a
            (t.ROW_PITCH + 0.80, t.ROW_PITCH + 0.40),             # drop may jog sideways
            (t.ROW_PITCH + 2.70, t.ROW_PITCH + 3.10, t.ROW_PITCH + 2.30))


def via1(c, x: float, y: float) -> None:
    via(c, 1, x, y)


class Metal2Plan:
    """The Metal2 drawn so far, by net, so a new drop can be checked for spacing (M2.b) and
    jog to a free track where the straight one is taken."""

    def __init__(self):
        self.boxes: list[tuple[tuple[float, float, float, float], str]] = []

    @staticmethod
    def vertical(x: float, ya: float, yb: float) -> tuple[float, float, float, float]:
        a, b = sorted((ya, yb))
        b = max(b, a + t.MN_AREA / t.MN_W - 0.29 + 0.005)   # Mn.d: 0.2 wide needs 0.72 long
        return (round(x - 0.10, 4), round(a - 0.145, 4), round(x + 0.10, 4), round(b + 0.145, 4))

    def free(self, box, net: str) -> bool:
        s = t.MN_S - 1e-6
        return all(n == net or box[2] + s <= b[0] or b[2] + s <= box[0] or box[3] + s <= b[1] or b[3] + s <= box[1]
                   for b, n in self.boxes)

    def add(self, box, net: str) -> None:
        self.boxes.append((box, net))

    def route(self, net: str, x: float, y: float, ty: float, jogs: tuple[float, ...],
              taken: set[float] = frozenset(), span: tuple[float, float] = (-1e9, 1e9)) -> list:
        """Boxes from (x, y) to the channel track at ty: straight, or with one sideways jog to a
        track that is no other net's terminal (`taken`)."""
        straight = [self.vertical(x, y, ty)]
        if all(self.free(b, net) for b in straight):
            return straight
        for k in range(1, JOG_REACH + 1):
            for x2 in (round(x - k * t.TRACK_V, 4), round(x + k * t.TRACK_V, 4)):
                for jy in jogs:
                    boxes = [self.vertical(x, y, jy),
                             (round(min(x, x2) - 0.10, 4), round(jy - 0.10, 4), round(max(x, x2) + 0.10, 4), round(jy + 0.10, 4)),
                             self.vertical(x2, jy, ty)]
                    crossed = {round(min(x, x2) + j * t.TRACK_V, 3) for j in range(1, k + 1)} | {round(x2, 3)}
                    inside = span[0] + 0.145 - 1e-6 <= x2 <= span[1] - 0.145 + 1e-6
                    if x2 > 0 and inside and not crossed & taken and all(self.free(b, net) for b in boxes):
                        return boxes
        raise ValueError(f"no Metal2 route for {net} from ({x}, {y})")


def straps(c, w: float, plan: Metal2Plan, rows: int = 2, edge_inset: float = 0.0) -> None:
    """Metal2 straps joining the VSS rails (0, 7.56, ...) and the VDD rails (3.78, ...) of `rows`
    stacked rows, on the rightmost Metal2 tracks where they meet no other Metal2. edge_inset:
    the Via1 on a rail at the cell's bottom or top edge moves this far into the cell, so the
    strap ends at most 0.035 past the edge (a neighbour's Metal2 0.25 inside its own edge stays
    M2.b apart)."""
    top = rows * t.ROW_PITCH
    for net, first in (("VSS", 0.0), ("VDD", t.VDD_Y)):
        ys = [first + k * t.ROW_PITCH for k in range(rows + (net == "VSS"))]
        ys = [y + edge_inset if abs(y) < 1e-9 else y - edge_inset if abs(y - top) < 1e-9 else y for y in ys]
        for k in range(round(w / t.TRACK_V) - 1, 0, -1):
            box = plan.vertical(k * t.TRACK_V, ys[0], ys[-1])
            if plan.free(box, net):
                break
        else:
            raise ValueError("no free Metal2 track for a rail strap")
        plan.add(box, net)
        for y in ys:
            via(c, 1, k * t.TRACK_V, y)
        rect(c, t.METAL2, *box)


N_FB = 5                             # stages of the fallback chain


def timer(n_fb: int = N_FB, lc: float = LC, lc_fb: float = LC_FB, name: str | None = None) -> gf.Component:
    """Read timer (see module text) with the fallback chain of timer_gates."""
    c = gf.Component(name)
    w = logic_block(c, timer_gates(n_fb, lc, lc_fb), TIMER_PINS, edge=SAE_EDGE_Y)
    frame2(c, w, 2)
    return c


@gf.cell
def gd_timer() -> gf.Component:
    return timer()
