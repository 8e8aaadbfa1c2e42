"""Where the read's time can be taken back: named variants of leaf cells, each a copy of one or
more leaf CDLs with device widths or finger counts changed (W x m, a circuit the layout could
draw later), read on the macro's CDL beside the base. Pre-layout only: the macro's CDL and every
other leaf stay as they are, no layout is made or read.

    python -m guidedot.bench.speed_study CONFIG [--corner typ] --variants base s1x2 ... [--jobs 4]
        [--wake edge|cs-low] [--work DIR] [--report FILE] [--detail] [--list]

Each run: the covering reads (macro_read.covering_vectors; with --wake cs-low after one CS-low
edge, see WAKES) at macro_read.PERIOD; the stages of guidedot.bench.stages (CLK -> WL -> trip ->
SAE -> DOUT) and a finer chain (CLK -> WIN -> SE -> WL -> trip -> SAEF -> SAEB -> SAE -> amp
output -> DOUT, each 50 % to 50 %); CLK to the read's last amp output; the least margin of each
side (sense_margin.least_by_side) in mV and in sigma; the words right; clock-to-DOUT of every
bit that changes (DOUT_FROM). A variant that loses stays in the table.

The variants were written against the leaf CDLs of commit 1c690fe (reports/read_speed.md). The
tree now draws best_nolatch's rowctl and wordline-driver changes and its timer change with SAEB's
NAND moved into gd_saedrv at four fingers, so base is that circuit, and a variant that names a
device the tree no longer has (gd_timer's S1, MF1P2 as a single finger, MCG) stops with an error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from guidedot.bench import macro_read as M
from guidedot.bench import stages as S
from guidedot.bench.sense_margin import least_by_side
from guidedot.bench.spice import CDL, ROOT
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan

# The combined offset sigma of reports/readback.md (amp Monte Carlo, REF, REF over the reads),
# held fixed so every variant is judged against one yardstick; a variant that changes the amp
# itself changes its offset too, which these runs do not measure.
SIGMA = {"typ": 24.2e-3, "slow": 24.1e-3}
N_SIGMA = 6


@dataclass(frozen=True)
class Edit:
    """New W (um) and/or m (parallel fingers) of the devices of `cell` whose names match `devices`;
    or, with `add`, one device line added to `cell` (devices then names the new device)."""
    cell: str
    devices: str
    w: float | None = None
    m: int | None = None
    add: str | None = None


@dataclass(frozen=True)
class Variant:
    name: str
    what: str                  # the change, short (the table's column)
    layout: str                # what the layout would draw to take it
    edits: tuple[Edit, ...] = ()


def _v(name, what, layout, *edits):
    return Variant(name, what, layout, tuple(edits))


# gd_timer's gates keep the gate library's finger (NMOS 0.74 um, PMOS 0.9 um): wider means more
# fingers (m); a skew keeps one finger and changes its W, as the library's skewed gates do.
_S1 = lambda m: Edit("gd_timer", r"MS1[NP]\d", m=m)
_F1SKEW = (Edit("gd_timer", r"MF1P2", m=2), Edit("gd_timer", r"MF1N\d", w=0.5))
_F1X2 = (Edit("gd_timer", r"MF1P[01]", m=2), Edit("gd_timer", r"MF1P2", m=3), Edit("gd_timer", r"MF1N\d", w=0.74, m=1))
_WL = ("gd_wldrvclkh_0", "gd_wldrvclkh_1")

VARIANTS: dict[str, Variant] = {v.name: v for v in [
    _v("base", "the tree's CDLs", "-"),
    # (a) the SAEB NAND drives gd_saedrv's 16 fingers from two
    _v("s1x2", "timer S1 (SAEB NAND2) 2 -> 4 fingers", "gd_timer: S1 a four-finger NAND2 (half row 2 grows)",
       _S1(2)),
    _v("s1x4", "timer S1 (SAEB NAND2) 2 -> 8 fingers", "gd_timer: S1 an eight-finger NAND2 (half row 2 grows)",
       _S1(4)),
    # (b) the trip gate's threshold on TBL raised: SAEF rises earlier on a falling TBL
    _v("f1skew", "timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5", "gd_timer: F1 a skewed NAND3 "
       "(TBL's PMOS two fingers, the NMOS stack 0.5 um)", *_F1SKEW),
    # (c) both
    _v("f1skew_s1x2", "f1skew + s1x2", "gd_timer: F1 skewed as f1skew, S1 a four-finger NAND2", *_F1SKEW, _S1(2)),
    _v("f1skew_s1x4", "f1skew + s1x4", "gd_timer: F1 skewed as f1skew, S1 an eight-finger NAND2", *_F1SKEW, _S1(4)),
    # a larger trip gate for the larger S1 it then drives (SAEF's load grows with S1)
    _v("f1x2_s1x4", "timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4", "gd_timer: F1 a NAND3 of two "
       "fingers (three on TBL), S1 eight fingers", *_F1X2, _S1(4)),
    # (d) WIN -> SE: a one-finger NAND2 drives the 6-finger SE inverter
    _v("se_nand2", "rowctl SE NAND2s 1 -> 2 fingers", "gd_rowctl: N0, N1 two-finger NAND2s",
       Edit("gd_rowctl", r"MN[01][NP]\d", m=2)),
    _v("se_nand3", "rowctl SE NAND2s 1 -> 3 fingers", "gd_rowctl: N0, N1 three-finger NAND2s",
       Edit("gd_rowctl", r"MN[01][NP]\d", m=3)),
    _v("se_x2", "rowctl SE NAND2s 1 -> 2, SE inverters 6 -> 12 fingers", "gd_rowctl: N0, N1 two fingers, I0, I1 "
       "twelve", Edit("gd_rowctl", r"MN[01][NP]\d", m=2), Edit("gd_rowctl", r"MI[01][NP]_\d", m=2)),
    # the A2 register output is the late input of the SE NAND2 on a read that changes A2; its
    # complement comes one stage later (S1 -> S2 -> QBI -> QB)
    _v("areg_s2x2", "address register S2 inverter 1 -> 2 fingers", "gd_areg: MNS/MPS two fingers (every "
       "address and CS register)", Edit("gd_areg", r"M[NP]S", m=2)),
    # (e) SE -> WL: the driver's output stage onto the Metal3 wordline
    _v("wl_out2", "WL driver output 4 -> 8 fingers", "gd_wldrvclkh_0/_1: the WL inverter eight fingers",
       *(Edit(c, r"M[NP]2_\d", m=2) for c in _WL)),
    _v("wl_chain2", "WL driver Y 1 -> 2, Z 2 -> 4, output 4 -> 8 fingers", "gd_wldrvclkh_0/_1: every inverter "
       "twice the fingers", *(Edit(c, r"M[NP][012]_\d", m=2) for c in _WL)),
    # X falls through the common-gate MCG (gate on VG) into the dot: its one finger sets the slope
    # the Y inverter sees; Y's PMOS decides how early Y rises on that slope
    _v("wl_mcg2", "WL driver MCG 1 -> 2 fingers", "gd_wldrvclkh_0/_1: MCG two fingers",
       *(Edit(c, r"MCG", m=2) for c in _WL)),
    _v("wl_yskew", "WL driver Y PMOS 1 -> 2 fingers", "gd_wldrvclkh_0/_1: Y's PMOS two fingers",
       *(Edit(c, r"MP0_0", m=2) for c in _WL)),
    _v("wl_mcg2_yskew", "wl_mcg2 + wl_yskew", "gd_wldrvclkh_0/_1: MCG and Y's PMOS two fingers",
       *(Edit(c, r"MCG|MP0_0", m=2) for c in _WL)),
    _v("wl_mcg3_yskew", "WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers", "gd_wldrvclkh_0/_1: MCG three fingers, "
       "Y's PMOS two", *(Edit(c, r"MCG", m=3) for c in _WL), *(Edit(c, r"MP0_0", m=2) for c in _WL)),
    # after SAE: the amp's tail, the latch's NOR PMOS stacks (DOUT falls through one) and its
    # output inverter into the DOUT load
    _v("sa_tail2", "sense amp tail 2 -> 4 fingers", "gd_senseamp: MN0, MN1 two fingers each",
       Edit("gd_senseamp", r"MN[01]", m=2)),
    _v("dout_x3", "out latch DOUT inverter 1 -> 3 fingers", "gd_outlatch: MN4/MP4 three fingers",
       Edit("gd_outlatch", r"M[NP]4", m=3)),
    _v("latch_p2", "out latch NOR PMOS 1 -> 2 fingers", "gd_outlatch: MP0..MP3 two fingers",
       Edit("gd_outlatch", r"MP[0-3]", m=2)),
    _v("latch_qib", "out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers", "gd_outlatch: MP0, MP1 and "
       "MN4 two fingers (the falling DOUT's path)", Edit("gd_outlatch", r"MP[01]|MN4", m=2)),
    _v("latch_qib1", "out latch MP1 (QI-gated PMOS of QIB's NOR) 1 -> 2, DOUT NMOS 1 -> 2 fingers", "gd_outlatch: "
       "MP1 and MN4 two fingers (no more load on the amp's Q)", Edit("gd_outlatch", r"MP1|MN4", m=2)),
    _v("sa_out2", "sense amp Q / QB inverters 1 -> 2 fingers", "gd_senseamp: MN6/MP6, MN7/MP7 two fingers",
       Edit("gd_senseamp", r"M[NP][67]", m=2)),
    # REF carries every amp's input: the kickback of 16 amps at SAE pulls it from ~0.90 to ~0.65 V
    # and the stored-1 decisions wait for it to come back; an NMOS gate capacitor on REF in
    # gd_sa_ref (3.84 x 15.12 um, one device today) holds it
    *(_v(f"ref_cap{a}", f"REF capacitor {a} um2 (NMOS gate on REF)", f"gd_sa_ref: an NMOS capacitor "
         f"{a} um2 on REF", Edit("gd_sa_ref", "MCREF", add=f"MCREF VSS REF VSS VSS sg13_lv_nmos w={a / 2:g}u l=2u "
                                 "ng=1 m=1")) for a in (8, 16, 32)),
    # the same kickback met by a push the other way: an NMOS gate on REF with its source and drain
    # on SAE, inverted while SAE is low; SAE's rise empties its channel and lifts REF as the amps'
    # tails pull it down
    *(_v(f"ref_kick{a}", f"REF kick cap {a} um2 (NMOS gate on REF, channel on SAE)", f"gd_sa_ref: an NMOS "
         f"{a} um2, gate REF, source and drain SAE", Edit("gd_sa_ref", "MKREF", add=f"MKREF SAE REF SAE VSS "
                                                    f"sg13_lv_nmos w={a:g}u l=1u ng=1 m=1")) for a in (1, 2, 4)),
    # a falling DOUT passes R -> QI -> QIB (a series PMOS pair) -> DOUT: an NMOS on R pulls DOUT
    # down at once, against the output PMOS until QIB has risen
    *(_v(f"latch_rdirect{m}", f"out latch NMOS on R pulling DOUT down, {m} finger{'s' if m > 1 else ''}",
         f"gd_outlatch: an NMOS from DOUT to VSS gated by R, {m} finger{'s' if m > 1 else ''}",
         Edit("gd_outlatch", "MN5", add=f"MN5 DOUT R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m={m}"))
      for m in (1, 2)),
    # CLK -> A: the register's slave drives QI and QBI through its transmission gate, and QI the
    # six-finger output stage
    _v("areg_qi2", "address register QI / QBI predrivers 1 -> 2 fingers", "gd_areg: MNQI/MPQI and MNQBI/MPQBI "
       "two fingers", Edit("gd_areg", r"M[NP]QB?I", m=2)),
    _v("areg_m2_qi2", "address register master inverter M2 and QI / QBI 1 -> 2 fingers", "gd_areg: MNM/MPM, "
       "MNQI/MPQI and MNQBI/MPQBI two fingers", Edit("gd_areg", r"M[NP]M|M[NP]QB?I", m=2)),
    # CLK -> WIN: the window's inverter W2 (two fingers) drives both SE NAND2s, the RWL path and the line to them
    _v("win_x2", "timer W2 (WIN inverter) 2 -> 4 fingers", "gd_timer: W2 a four-finger inverter (half row 3 has "
       "two columns free)", Edit("gd_timer", r"MW2[NP]_\d", m=2)),
    _v("latch_p2_dout2", "out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers", "gd_outlatch: MP0..MP3 "
       "and MN4/MP4 two fingers", Edit("gd_outlatch", r"MP[0-4]|MN4", m=2)),
]}


def combine(name: str, *parts: str, what: str | None = None) -> Variant:
    """A variant made of others' edits (later parts win on the same devices)."""
    vs = [VARIANTS[p] for p in parts]
    return Variant(name, what or " + ".join(parts), "; ".join(v.layout for v in vs),
                   tuple(e for v in vs for e in v.edits))


VARIANTS.update({v.name: v for v in [
    # the changes before the wordline and after the amp only: the sense instant still follows the
    # replica, so the margin should not move
    combine("front", "se_nand2", "wl_mcg3_yskew", "latch_qib", what="se_nand2 + wl_mcg3_yskew + latch_qib"),
    combine("best_small", "f1skew_s1x2", "se_nand2", "wl_mcg3_yskew", "latch_qib",
            what="f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib"),
    combine("best", "f1x2_s1x4", "se_nand2", "wl_mcg3_yskew", "latch_qib",
            what="f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib"),
    # on the 64x16 the slowest read is a rising DOUT after the amp's slowest decision, which
    # latch_qib's wider MP0 (on the amp's Q) and MN4 (on QIB) delay: best without it, or with the
    # PMOS off Q's side only
    combine("best_nolatch", "f1x2_s1x4", "se_nand2", "wl_mcg3_yskew", what="f1x2_s1x4 + se_nand2 + wl_mcg3_yskew"),
    combine("best_q1", "f1x2_s1x4", "se_nand2", "wl_mcg3_yskew", "latch_qib1",
            what="f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib1"),
]})


VARIANTS.update({v.name: v for v in [
    *(combine(f"best_nolatch_ref{a}", "best_nolatch", f"ref_cap{a}") for a in (8, 16, 32)),
    combine("best_nolatch_win", "best_nolatch", "win_x2")]})


def variant_netlists(v: Variant, work: Path) -> dict[str, Path]:
    """The variant's leaf copies under work/<name>/: views/cdl/<cell>.cdl with the edits applied
    (each must change at least one device, so a renamed device cannot pass unnoticed)."""
    out: dict[str, Path] = {}
    texts: dict[str, str] = {}
    for e in v.edits:
        text = texts.get(e.cell) or (CDL / f"{e.cell}.cdl").read_text()
        hit = 0
        lines = []
        if e.add is not None:
            if not e.add.split()[0].upper() == e.devices.upper() or re.search(rf"^{e.devices}\s", text, re.I | re.M):
                raise ValueError(f"variant {v.name}: {e.add!r} must add a new device named {e.devices}")
            text = re.sub(r"^\.ENDS", lambda m: e.add + "\n" + m.group(0), text, count=1, flags=re.I | re.M)
            hit = 1
        for ln in text.splitlines():
            tok = ln.split()
            if tok and tok[0][0] in "Mm" and re.fullmatch(e.devices, tok[0], re.I):
                if e.w is not None:
                    ln = re.sub(r"\bw=[^\s]+", f"w={e.w:g}u", ln, flags=re.I)
                if e.m is not None:
                    ln = re.sub(r"\bm=[^\s]+", f"m={e.m}", ln, flags=re.I)
                hit += 1
            lines.append(ln)
        if not hit:
            raise ValueError(f"variant {v.name}: no device of {e.cell} matches {e.devices}")
        texts[e.cell] = "\n".join(lines) + "\n"
    for cell, text in texts.items():
        d = work / v.name
        d.mkdir(parents=True, exist_ok=True)
        path = d / f"{cell}.cdl"
        path.write_text(f"* speed_study variant {v.name}: {v.what}\n" + text)
        out[cell] = path
    return out


def drivers(p) -> dict[int, tuple[str, str, str]]:
    """Wordline r -> (its driver instance, the SE net that clocks it, its decoder dot), from the
    macro's CDL (the driver's pins: DOT VG SE0 SE1 WL VDD VSS)."""
    text, _ = M.macro_cdl(p)
    out = {}
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and tok[-1].lower().startswith("gd_wldrvclkh_"):
            wl = tok[5]
            if not re.fullmatch(r"WL\d+", wl, re.I):
                raise ValueError(f"{p.name}: driver {tok[0]} has {wl} where its WL pin should be")
            out[int(wl[2:])] = (tok[0].lower(), "se0" if tok[-1].endswith("_0") else "se1", tok[1].lower())
    return out


def probes(p, reads, detail: bool = False) -> tuple[str, ...]:
    """The internal nets the stages need (and, with detail, the selected drivers' and the row
    control's inner nodes)."""
    rows = sorted({r.address // p.cfg.column_mux for r in reads if r.cs})
    out = [f"wl{r}" for r in rows] + [S.TBL, "win", "se0", "se1", "saef", "xsaedrv.saeb", "pchb"]
    out += [f"{q}{b}" for b in range(p.cfg.bits) for q in ("q", "qb")]
    if detail:
        drv = drivers(p)
        out += ["xtimer.runi", "xrowctl.s0b", "xrowctl.s1b", "pchb_n"]
        out += [f"a{k}{s}" for k in range(p.addr_bits) for s in "tc"] + sorted({drv[r][2] for r in rows})
        out += [f"{drv[r][0]}.{n}" for r in rows for n in ("x", "y", "z")]
    return tuple(out)


FINE = ("CLK -> WIN", "WIN -> SE", "SE -> WL", "WL -> trip", "trip -> SAEF", "SAEF -> SAEB", "SAEB -> SAE",
        "SAE -> amp", "amp -> DOUT")
# not a stage: how long after the bitline precharge is off (PCHB rises) the wordline opens; a
# faster wordline must not open into a precharge still on
PCH = "PCHB -> WL"
AMP = "CLK -> amp"
# DOUT's figures leave out the first compared read: the edge before it (the wake-up) leaves on
# DOUT whatever the bias and the latches started from, so whether that read changes DOUT, and is
# timed at all, differs from run to run; its amp outputs rise at every read and are kept.
DOUT_FROM = 1


def fine_stages(rb: M.Readback, col: dict[str, np.ndarray] | None = None) -> list[dict[str, float]]:
    """The finer chain of every compared read (s); trip -> SAEF is negative when SAEF rises before
    TBL reaches VDD / 2 (a trip gate whose threshold on TBL is above half the supply). amp: the
    last of the read's amp outputs to rise (Q for a 1, QB for a 0: one per bit at every read).
    amp -> DOUT only on the reads that change DOUT, after the first (see DOUT_FROM)."""
    col = col or M.wave_columns(rb.wave)
    t, half = col["time"], rb.vdd / 2
    drv = drivers(rb.p)

    def at(net: str, t0: float, rising: bool) -> float:
        x = M._crossing(t, col[f"v(xrom.{net})"], half, t0, t0 + rb.period, rising)
        if x is None:
            raise ValueError(f"{rb.wave}: {net} never {'rose' if rising else 'fell'} after {t0:.4g} s")
        return x

    out = []
    for w in rb.words:
        t0 = rb.period * (w.read + 1)
        r = w.address // rb.p.cfg.column_mux
        win = at("win", t0, True)
        se = at(drv[r][1], t0, True)
        wl = at(f"wl{r}", t0, True)
        trip = at(S.TBL, wl, False)
        saef = at("saef", wl, True)
        saeb = at("xsaedrv.saeb", t0, False)
        sae = t0 + w.t_sae
        pch = at("pchb", t0, True)
        amp = {b: at(f"q{b}" if (w.expected >> b) & 1 else f"qb{b}", t0, True) for b in range(rb.p.cfg.bits)}
        f = dict(zip((*FINE[:8], PCH, AMP), (win - t0, se - win, wl - se, trip - wl, saef - trip, saeb - saef,
                                             sae - saeb, max(amp.values()) - sae, wl - pch, max(amp.values()) - t0)))
        if w.t_cq and w is not rb.words[0]:
            b = max(w.t_cq, key=w.t_cq.get)           # the read's last DOUT bit
            f["amp -> DOUT"] = t0 + w.t_cq[b] - amp[b]
        out.append(f)
    return out


@dataclass
class Result:
    variant: str
    what: str
    config: str
    corner: str
    period: float
    words: int
    right: int
    undecided: list[str] = field(default_factory=list)
    stages: dict[str, list[float]] = field(default_factory=dict)    # stage -> [min, max] (s)
    fine: dict[str, list[float]] = field(default_factory=dict)
    cq: list[float] = field(default_factory=list)                   # clock-to-DOUT [min, max] (s)
    t_sae: list[float] = field(default_factory=list)
    side: dict[str, float] = field(default_factory=dict)            # "0" / "1" -> least margin (V)
    other_wl: float = float("nan")                                  # highest deselected wordline in a read (V)
    vg: list[float] = field(default_factory=list)                   # VG [min, max] over the compared reads (V)
    vb: list[float] = field(default_factory=list)                   # VB [min, max] over the compared reads (V)
    wake: str = "edge"
    seconds: float = 0.0
    wave: str = ""
    note: str = ""


def _span(x) -> list[float]:
    return [min(x), max(x)]


# The bias the dot sinks mirror (VB, gd_febias) starts from the CS register's state in ngspice's
# operating point, which a latch leaves to the solver: with CSQ high there, VB begins at its DC
# level; with CSQ low, the wake-up edge passes it through MTN and it creeps up for tens of ns,
# every dot sink weaker. "cs-low" puts one CS-low edge first, so every run starts the same way.
WAKES = ("edge", "cs-low")


def vectors(p, wake: str = "edge") -> list[M.Read]:
    """The covering reads; with wake "cs-low", one CS-low edge (its DOUT not judged) before them."""
    reads = M.covering_vectors(p)
    return reads if wake == "edge" else [M.Read(0, reads[0].address)] + reads


def run(cfg, corner: str, v: Variant, work: Path, period: float = M.PERIOD, detail: bool = False,
        wake: str = "edge") -> Result:
    p = plan(cfg)
    reads = vectors(p, wake)
    nets = variant_netlists(v, work)
    rb = M.simulate(cfg, corner, period, reads, extra=probes(p, reads, detail), netlists=nets,
                    tag=f"_speed_{v.name}" + ("" if wake == "edge" else "_csl"))
    wrong = [w for w in rb.errors() if w.cs]     # a CS-low edge first keeps a DOUT the solver chose
    res = Result(v.name, v.what, p.name, corner, period, len(rb.words), len(rb.words) - len(wrong),
                 rb.undecided(), seconds=rb.sim_seconds, wave=str(rb.wave), wake=wake)
    if res.undecided:
        return res
    col = M.wave_columns(rb.wave)
    first = rb.words[0].read
    st = S.stage_times(rb)
    res.stages = {k: _span([s.times[k] for s in st if k in s.times and (k in S.STAGES[:3] or s.read != first)])
                  for k in S.STAGES}
    fine = fine_stages(rb, col)
    res.fine = {k: _span([f[k] for f in fine if k in f]) for k in (*FINE, PCH, AMP)}
    res.cq = _span([tc for w in rb.words[DOUT_FROM:] for tc in w.t_cq.values()])
    res.t_sae = _span(rb.t_sae)
    res.side = {str(k): m for k, m in least_by_side(rb).items()}
    res.other_wl = other_wordlines(rb, col)
    res.vg = list(rb.bias["vg"])
    res.vb = list(rb.bias["vb"])
    if detail:
        res.note = detail_lines(rb, col)
    return res


def other_wordlines(rb: M.Readback, col: dict[str, np.ndarray]) -> float:
    """The highest any probed wordline but the selected one gets in a compared read's cycle (V): a
    driver made stronger or skewed must still keep a deselected row shut."""
    t = col["time"]
    wls = {int(n[9:-1]): v for n, v in col.items() if re.fullmatch(r"v\(xrom\.wl\d+\)", n)}
    hi = 0.0
    for w in rb.words:
        m = (t >= rb.period * (w.read + 1)) & (t <= rb.period * (w.read + 2))
        sel = w.address // rb.p.cfg.column_mux
        hi = max([hi, *(float(v[m].max()) for r, v in wls.items() if r != sel)])
    return hi


def detail_lines(rb: M.Readback, col: dict[str, np.ndarray]) -> str:
    """Every probed net's first crossing of VDD / 2 in each compared cycle (ps after CLK)."""
    t, half = col["time"], rb.vdd / 2
    nets = [n[7:-1] for n in col if n.startswith("v(xrom.")]
    lines = []
    for w in rb.words:
        t0 = rb.period * (w.read + 1)
        cells = []
        for n in nets:
            v = col[f"v(xrom.{n})"]
            x = M._crossing(t, v, half, t0, t0 + rb.period, bool(v[np.searchsorted(t, t0)] < half))
            if x is not None:
                cells.append(f"{n} {(x - t0) * 1e12:.0f}")
        lines.append(f"read {w.read} (address {w.address}): " + ", ".join(cells))
    return "\n".join(lines)


def _ps(lohi) -> str:
    return f"{lohi[0] * 1e12:.0f}..{lohi[1] * 1e12:.0f}" if lohi else "-"


def table(results: list[Result]) -> str:
    """The main table (stages of guidedot.bench.stages, clock-to-DOUT, margins, words) and the
    finer chain, one row per variant; changes against base where base is in the run."""
    base = next((r for r in results if r.variant == "base" and r.cq), None)
    sig = SIGMA.get(results[0].corner)
    head = ("| variant | what changed | " + " | ".join(f"{k} ps" for k in S.STAGES[:4])
            + " | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV "
              "(sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |")
    lines = [head, "|---" * (head.count("|") - 1) + "|"]
    for r in results:
        if not r.cq:
            lines.append(f"| {r.variant} | {r.what} | " + " | ".join("-" * 1 for _ in S.STAGES[:4])
                         + f" | - | - | - | undecided: {'; '.join(r.undecided)} | {r.right} / {r.words} | - |")
            continue
        m0, m1 = r.side["0"], r.side["1"]
        ms = (f"{m0 * 1e3:+.0f} / {m1 * 1e3:+.0f}" + (f" ({m0 / sig:.1f} / {m1 / sig:.1f})" if sig else ""))
        d = "-"
        if base and r is not base:
            d = (f"{(r.cq[1] - base.cq[1]) * 1e12:+.0f} ps / {(r.fine[AMP][1] - base.fine[AMP][1]) * 1e12:+.0f} ps / "
                 f"{(m0 - base.side['0']) * 1e3:+.0f} mV / {(m1 - base.side['1']) * 1e3:+.0f} mV")
        lines.append(f"| {r.variant} | {r.what} | " + " | ".join(_ps(r.stages[k]) for k in S.STAGES[:4])
                     + f" | {_ps(r.cq)} | {_ps(r.fine[AMP])} | {_ps(r.t_sae)} | {ms} | {r.right} / {r.words}"
                     f" | {d} |")
    fhead = ("| variant | " + " | ".join(f"{k} ps" for k in FINE)
             + f" | {PCH} ps | deselected WL max mV | VG V | VB V | ngspice s |")
    lines += ["", fhead, "|---" * (fhead.count("|") - 1) + "|"]
    for r in results:
        if r.fine:
            lines.append(f"| {r.variant} | " + " | ".join(_ps(r.fine[k]) for k in (*FINE, PCH))
                         + f" | {r.other_wl * 1e3:.0f} | {r.vg[0]:.2f}..{r.vg[1]:.2f} | {r.vb[0]:.2f}..{r.vb[1]:.2f} "
                         f"| {r.seconds:.0f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("config", type=Path, nargs="?")
    ap.add_argument("--corner", default="typ", choices=sorted(M.VDD))
    ap.add_argument("--variants", nargs="+", default=["base"], help="names of VARIANTS, or A+B+... for a combination")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (one thread each)")
    ap.add_argument("--period", type=float, default=M.PERIOD)
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "speed_study",
                    help="where the variants' leaf copies and each run's figures (JSON) go")
    ap.add_argument("--detail", action="store_true", help="probe the drivers' inner nodes too; print each "
                    "net's crossing per read (diagnosis, not for the report)")
    ap.add_argument("--wake", choices=WAKES, default="edge", help="edge: the covering reads as they are; cs-low: "
                    "one CS-low edge before them, so the bias starts the same way in every run")
    ap.add_argument("--report", type=Path, help="append the tables, with their run, here")
    ap.add_argument("--list", action="store_true", help="print the variants and what the layout would draw")
    a = ap.parse_args(argv)
    if a.list:
        print("| variant | what changed | what the layout would draw |\n|---|---|---|")
        for v in VARIANTS.values():
            print(f"| {v.name} | {v.what} | {v.layout} |")
        return 0
    if a.config is None:
        ap.error("CONFIG is needed")
    try:
        vs = [VARIANTS[n] if n in VARIANTS else combine(n, *n.split("+")) for n in a.variants]
    except KeyError as e:
        print(f"error: no variant {e}; --list names them", file=sys.stderr)
        return 2
    cfg = read_config(a.config)
    cmd = "python -m guidedot.bench.speed_study " + " ".join(argv if argv is not None else sys.argv[1:])
    before = M.commit(a.report)
    a.work.mkdir(parents=True, exist_ok=True)

    def one(v: Variant) -> Result:
        r = run(cfg, a.corner, v, a.work, a.period, a.detail, a.wake)
        suffix = "" if a.wake == "edge" else "_csl"
        (a.work / f"{cfg.name}_{a.corner}_{v.name}{suffix}.json").write_text(json.dumps(asdict(r), indent=1))
        print(f"{v.name}: {r.right} / {r.words} words, clock-to-DOUT {_ps(r.cq)} ps, "
              f"least margin {', '.join(f'{k}: {m * 1e3:+.0f} mV' for k, m in r.side.items())}, "
              f"ngspice {r.seconds:.0f} s", flush=True)
        if r.note:
            print(r.note, flush=True)
        return r

    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        results = list(ex.map(one, vs))
    after = M.commit(a.report)
    text = table(results)
    print(text)
    if a.report:
        run_of = f"commit {before}" if before == after else f"commit {before} at the start, {after} at the end"
        sig = SIGMA.get(a.corner)
        with a.report.open("a") as f:
            what = "covering reads" + ("" if a.wake == "edge" else " after one CS-low edge")
            f.write(f"\n### {cfg.name}, {a.corner}, CDL, period {a.period * 1e9:g} ns, {what}\n\n"
                    f"Run: {run_of}; command `{cmd}`; sigma "
                    + (f"{sig * 1e3:.1f} mV (reports/readback.md), gate {N_SIGMA} sigma = {N_SIGMA * sig * 1e3:.0f} mV"
                       if sig else "not stated for this corner") + ".\n\n" + text + "\n")
    return 1 if any(r.undecided or r.right < r.words for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
