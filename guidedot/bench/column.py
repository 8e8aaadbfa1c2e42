"""Column read bench: one sense amp's 64 bits, the dummy column that makes REF, worst
data patterns, typ and slow.

What is simulated (sim/col_read.sp)
  A 64x16 ROM (the tiler's largest) has 16 rows and a 4:1 mux: one sense amp reads 4 bitlines
  x 16 rows = 64 bits. The column stack is laid out as the project lays it out
  (guidedot.signoff.abutment.col_grid: mux | precharge | column end | bit rows | column end), three
  mux groups wide so the read group (the middle one) has real neighbours on both sides, with
  17 bit rows: the 16 data rows and the reference row. Each stack is tiled from the built leaf
  cells (build/gds) with the data pattern in its vias and extracted by kpex 2.5D (CC mode, as
  `make pex`): bitline, wordline and neighbour coupling capacitances come from the layout.
  kpex CC mode gives no wire resistance; the Metal2 bitline is 3.3 Ohm per row (0.088 Ohm/sq,
  7.56 / 0.2 squares), 56 Ohm over 17 rows, which is below the 0.78 kOhm of the mux and is left
  out. The sense amp is its own kpex netlist (build/pex/gd_senseamp.spice).

The reference (how REF is made)
  A dummy column: one more mux group of 4 bitlines, blank in every data row, with one
  programmed bit per merged line in the reference row (RWL, a wordline that rises with every
  access). Its gd_colmux4 has MERGE of its select gates tied high, so the reference bit(s)
  discharge MERGE bitlines joined: REF falls at REFCELLS / MERGE of the data line's rate and
  passes through the same NMOS mux as DL. It tracks the bitline over corners and timing
  (same cells, same precharge, same mux threshold) and needs no cell of its own: it is a
  floorplan of existing cells (4 more bit columns, one more row, 4 precharge, 1 mux per macro),
  its REF wire shared by NSHARE sense amps (their REF gates load it; the bench hangs
  NSHARE - 1 further sense amps on REF).

  Why not a fixed REF: through the NMOS mux (gd_colmux4, the recorded negative) DL is
  precharged only to about VDD - Vt(body) and a bitline drop shows on DL only past that
  threshold: a fixed REF of 0.95 V (the sense-amp benches' ideal source) is above such a DL and
  every read would give 1. With the PMOS mux a REF that does not move (tests/test_34 holds it at
  VDD) reads a 0 without margin.

Patterns (bits[row][col] of the read group, 1 = programmed; neighbours follow the same rule)
  checker   (r + c) % 2, both neighbours alternate too;
  adverse1  read a 1, every other bit of the group and neighbours 0;
  adverse0  read a 0, every other bit 1: 15 unselected programmed bits leak on the read line
            (slow, 125 C), the neighbours' bits in the selected row discharge them beside it.
Two read cycles on the same mux select: the first reads the opposite value (worst history for
DL), the second is measured: bitline / DL / REF at SAE, margin (REF - DL for a 1, DL - REF
for a 0), sense amp decision, read time WL 50 % -> Q or QB 50 %.

`python -m guidedot.bench.column` prints every number and writes reports/column_read.md.
`make column-proof` (`--proof`) runs the reads tests/test_34 gates (t_sae = T_SAE) and keeps them in
reports/column_proof.md with the digest of their inputs (proof_inputs).
"""
from __future__ import annotations

import argparse
import hashlib
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from guidedot import cache
from guidedot.draw import write_gds
from guidedot.bench.spice import CORNERS, ROOT, pwl, run_deck, run_many, template, to_ngspice

VDD = 1.2
ROWS = 16                 # data rows of a 64x16 ROM (64 words / 4:1 mux)
REF_ROW = ROWS            # the reference row sits above the data rows
MUXES = 3                 # mux groups in one extracted stack; the middle one is read
MID = 1
SEL = 0                   # mux select used: read bit column 4 * MID + SEL
READ_COL = 4 * MID + SEL
MUX = "gd_colmux4p"       # column mux of the bench; gd_colmux4 (NMOS) is the recorded negative
SUPPLY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}  # VDD per corner (tech.VDD_NOM +- VDD_TOL)
# dummy column: bitlines joined by its mux, programmed bits in RWL. 3 (not 4): REF runs through
# every amp of the row on its Metal3 line (0.87 fF per amp on kpex, 0.20 with an ideal REF pin),
# which slows REF's fall and lifts it after the kickback; 4 left the 0 reads at 66 mV (slow).
MERGE, REFCELLS = 3, 1
NSHARE = 16               # sense amps on one REF (one per data bit of a 16-bit word)
CLOAD = 5e-15             # Q / QB load, as sim_periph
EDGE = 50e-12
T_PCH = 1.0e-9            # precharge (PCHB low) per cycle
T_SAE = 0.19e-9           # WL 50 % -> SAE 50 % (fixed delay; reports/column_read.md sweeps it)
T_RES = EDGE / 2 + 10e-12   # SAE 50 % -> SAE fully high + 10 ps: where the margin is measured
T_HOLD = 0.6e-9           # SAE high before WL / SAE fall and the next precharge
PATTERNS = ("checker", "adverse1", "adverse0")
BUILD = ROOT / "build" / "sim_column"


# --- patterns and the extracted column stacks ------------------------------------------------
def pattern(name: str, read: int) -> tuple[list[list[int]], int, int]:
    """(bits[row][col] over every column of the stack, row read in cycle 1, row read in cycle 2).
    The measured read (cycle 2) gives `read`; cycle 1 reads the opposite value."""
    n = 4 * MUXES
    if name == "checker":
        bits = [[(r + c) % 2 for c in range(n)] for r in range(ROWS)]
        row2 = next(r for r in range(ROWS - 1, -1, -1) if bits[r][READ_COL] == read)
        row1 = row2 - 1                      # a checkerboard neighbour row holds the opposite
    elif name in ("adverse1", "adverse0"):
        if read != (1 if name == "adverse1" else 0):
            raise ValueError(f"{name} reads {1 - read} only")
        row2, row1 = ROWS - 1, 0             # farthest row from the mux; the other one anywhere
        bits = [[1 - read] * n for _ in range(ROWS)]
        bits[row2][READ_COL] = read
    else:
        raise ValueError(name)
    return bits, row1, row2


def stack_grid(bits: list[list[int]], mux: str = MUX) -> list[list[str]]:
    from guidedot.signoff.abutment import BIT

    n = 4 * MUXES
    rows = [[BIT[0] if b else BIT[1] for b in row] for row in bits]
    return [[mux] * MUXES, ["gd_precharge"] * n, ["gd_edge_col"] * n, *rows, ["gd_edge_col"] * n]


def _pmux_net(cell: str, pin: str, r: int, col: int) -> str:
    """col_net for a stack whose mux row is gd_colmux4p (SELB*, PCHB_DL for its DL precharge)."""
    from guidedot.signoff.abutment import col_net, colsa_p_net

    return colsa_p_net(cell, pin, r, col) if cell == "gd_colmux4p" else col_net(cell, pin, r, col)


def _pmux_labels(grid: list[list[str]]) -> list:
    """col_labels with the PMOS mux's pins: SELB0..3 and PCHB_DL on its Metal3 tracks, DL<m> on
    its Metal3 pin pad."""
    from guidedot.signoff.abutment import col_labels
    from guidedot.cells import colmux_p as mp

    labels = [lb for lb in col_labels(grid) if not lb[0].startswith(("SEL", "DL"))]
    labels += [(f"SELB{i}", 3, 0.5, y) for i, y in enumerate(mp.SELB_Y)]
    labels.append(("PCHB_DL", 3, 0.5, mp.PCHB_Y))
    labels += [(f"DL{m}", 3, m * mp.W + mp.DL_X, mp.DL_PIN_Y) for m in range(len(grid[0]))]
    return labels


def stack_netlist(bits: list[list[int]], pex: bool = True, mux: str = MUX) -> Path:
    """The stack with these bits (data rows + reference row) over `mux`: kpex of the tiled GDS
    flattened first (pexwrap.extract(flat=True): every leaf's wiring with its own capacitance),
    or the tiled CDL; cached by content in build/sim_column/. Returns the file (subckt
    `col_<hash>` for gd_colmux4, `colp_<hash>` for gd_colmux4p)."""
    from guidedot.signoff.pexwrap import extract
    from guidedot.tile import tile_layout, tile_netlist

    name, grid, labels, net = _stack(bits, mux)
    cdl = cache.once(BUILD / f"{name}.cdl",
                     lambda tmp: tmp.write_text(tile_netlist(name, grid, net, [lb[0] for lb in labels])))
    if not pex:
        return cdl
    gds = cache.once(BUILD / f"{name}.gds", lambda tmp: write_gds(tile_layout(name, grid, labels), tmp))
    return cache.once(BUILD / f"{name}.flat.kpex.spice",
                      lambda tmp: extract(gds, name, cdl, tmp, BUILD / f"{name}.kpex.log", flat=True))


def _stack(bits: list[list[int]], mux: str = MUX) -> tuple[str, list[list[str]], list, object]:
    """(subckt name, grid, labels, net rule) of the stack with these bits over `mux`."""
    from guidedot.signoff.abutment import col_labels, col_net

    full = bits if len(bits) == ROWS + 1 else bits + [[0] * (4 * MUXES)]
    if mux == "gd_colmux4":
        key, name_of, labels_of, net = repr(full), "col", col_labels, col_net
    else:
        key, name_of, labels_of, net = repr((mux, full)), "colp", _pmux_labels, _pmux_net
    grid = stack_grid(full, mux)
    # the leaf cells' layouts and CDLs are part of the key: a changed cell is extracted anew
    name = f"{name_of}_{hashlib.sha1(key.encode() + _leaf_digest(grid)).hexdigest()[:10]}"
    return name, grid, labels_of(grid), net


def _leaf_digest(grid: list[list[str]]) -> bytes:
    """Digest of the GDS (as the generators write it, byte-stable) and the CDL of every leaf
    cell in the grid."""
    import tempfile

    from guidedot.cells import CELLS
    from guidedot.tile import CDL_DIR, leaf

    h = hashlib.sha1()
    with tempfile.TemporaryDirectory() as d:
        for n in sorted({leaf(e)[0] for row in grid for e in row}):
            f = Path(d) / f"{n}.gds"
            write_gds(CELLS[n](), f)
            h.update(n.encode() + b"\0" + f.read_bytes() + (CDL_DIR / f"{n}.cdl").read_bytes())
    return h.digest()


def _local(text: str, top: str, tag: str) -> str:
    """Rename every subcircuit except `top` to <name>_<tag>: two CDL stacks in one deck each
    bring their own leaf subcircuits (their .INCLUDE lines replaced by the leaf CDLs
    themselves); a flat extraction has none to rename."""
    def inline(m: re.Match) -> str:
        return Path(m.group(1)).read_text()

    text = re.sub(r'^\.INCLUDE\s+"?([^"\s]+)"?\s*$', inline, text, flags=re.M | re.I)
    names = {m.group(1) for m in re.finditer(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)} - {top}
    for n in sorted(names, key=len, reverse=True):
        text = re.sub(rf"(?<![\w$]){re.escape(n)}(?![\w$])", f"{n}_{tag}", text)
    return text


def _pins(text: str, top: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{top}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    return m.group(1).replace("\n+", " ").split()


def _stack_inst(tag: str, top: str, pins: list[str], sel: set[int], dl_name: str,
                pmos: bool = False, vdd: float = VDD) -> tuple[str, str]:
    """Instance line of a stack: SEL<i> high (SELB<i> low for the PMOS mux) for i in sel, the
    others off, DL of the middle group -> dl_name, every supply to vdd, wordlines shared by both
    stacks. Returns (instance, sources)."""
    def net(p: str) -> str:
        u = p.upper()
        if u.startswith("SELB"):
            return f"{tag}sel{u[4:]}"
        if u == "PCHB_DL":
            return "pchbdl"
        if u.startswith("SEL"):
            return f"{tag}sel{u[3:]}"
        if u == f"DL{MID}":
            return dl_name
        if u.startswith("DL"):
            return f"{tag}dl{u[2:]}"
        if u.startswith("VDD"):
            return "vdd"
        if u == "PCHB":
            return "pchb"
        if u.startswith("WL"):
            return f"wl{u[2:]}"
        if u.startswith("BL"):
            return f"{tag}bl{u[2:]}"
        if u == "VSS":
            return "0"
        raise ValueError(f"{top}: unexpected pin {p}")

    off = vdd if pmos else 0
    src = "\n".join(f"V{tag}sel{i} {tag}sel{i} 0 {'pwl_sel' if i in sel else off}" for i in range(4))
    return f"X{tag} {' '.join(net(p) for p in pins)} {top}", src


# --- one run ---------------------------------------------------------------------------------
@dataclass(frozen=True)
class Timing:
    t_wl1: float
    t_wl2: float
    t_sae2: float        # SAE 50 % of the measured cycle
    t_end: float
    tstop: float


def timing(t_sae: float = T_SAE) -> Timing:
    cyc = T_PCH + EDGE + t_sae + T_HOLD + EDGE
    t_wl1 = T_PCH + EDGE                         # WL starts rising when PCHB is high
    t_wl2 = t_wl1 + cyc
    return Timing(t_wl1, t_wl2, t_wl2 + t_sae, t_wl2 + t_sae + T_HOLD - 0.05e-9, t_wl2 + t_sae + T_HOLD)


def _waves(tm: Timing, t_sae: float, row1: int, row2: int, vdd: float = VDD,
           pmos: bool = False) -> tuple[str, str, str, dict[int, str]]:
    """PCHB, SAE, the mux select and the wordlines of both cycles (edges EDGE; WL and SAE 50 %
    at their times). PCHB rises just before each WL and falls with it, so each cycle precharges
    ~T_PCH. The mux select falls as SAE rises: it isolates DL and REF from the still
    discharging bitlines while the sense amp resolves (the StrongARM's NMOS inputs need their
    levels held), and rises again with the precharge, which charges DL through it.
    pmos: gd_colmux4p's SELB stays low through both cycles (both reads use one column): DL and
    REF stay on their bitlines while the sense amps resolve, so the kickback of the 16 sense amps
    on REF lands on two bitlines' capacitance instead of the bare REF wire (isolated, REF fell by
    ~0.35 V as SAE rose and the read failed), and DL / REF are precharged with the bitlines."""
    VDD = vdd
    pch, sae, sel = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)]
    wls: dict[int, list] = {r: [(0.0, 0.0)] for r in (row1, row2, REF_ROW)}
    for t_wl, rows in ((tm.t_wl1, (row1, REF_ROW)), (tm.t_wl2, (row2, REF_ROW))):
        t_off = t_wl + t_sae + T_HOLD
        pch += [(t_wl - 1.5 * EDGE, 0.0), (t_wl - 0.5 * EDGE, VDD), (t_off, VDD), (t_off + EDGE, 0.0)]
        sae += [(t_wl + t_sae - EDGE / 2, 0.0), (t_wl + t_sae + EDGE / 2, VDD), (t_off, VDD), (t_off + EDGE, 0.0)]
        if not pmos:   # the PMOS mux stays selected (below)
            sel += [(t_wl + t_sae - EDGE / 2, VDD), (t_wl + t_sae + EDGE / 2, 0.0), (t_off, 0.0), (t_off + EDGE, VDD)]
        # PMOS mux: the wordline pulse ends as SAE rises, so the bitlines (and DL / REF on them)
        # hold their levels while the sense amp resolves; NMOS mux: held to the end of the cycle
        t_wl_off = t_wl + t_sae - EDGE / 2 if pmos else t_off
        for r in rows:
            wls[r] += [(t_wl - EDGE / 2, 0.0), (t_wl + EDGE / 2, VDD), (t_wl_off, VDD), (t_wl_off + EDGE, 0.0)]
    if pmos:
        sel = [(0.0, 0.0)]
    return pwl(pch), pwl(sae), pwl(sel), {r: pwl(p) for r, p in wls.items()}


def run_tag(corner: str, pat: str, read: int, pex: bool, pmos: bool, tag: str) -> str:
    return f"col{'p' if pmos else ''}_{corner}_{pat}_{read}_{'pex' if pex else 'cdl'}{tag}"


def col_read(corner: str, pat: str, read: int, **kw) -> dict[str, float]:
    """One two-cycle read (col_job's arguments); values of the measured cycle plus 'margin' and
    'decision'."""
    return col_values(run_deck(**col_job(corner, pat, read, **kw)), corner, read)


def col_job(corner: str, pat: str, read: int, pex: bool = True, t_sae: float = T_SAE,
            merge: int = MERGE, refcells: int = REFCELLS, tag: str = "", mux: str = MUX,
            nshare: int = NSHARE) -> dict:
    """The run_deck arguments of one two-cycle read. mux: gd_colmux4p (PMOS pass gates, DL
    precharged to VDD by PCHB_DL = PCHB) or gd_colmux4 (NMOS, the recorded negative)."""
    c = CORNERS[corner]
    VDD = SUPPLY[corner]
    pmos = mux == "gd_colmux4p"
    bits, row1, row2 = pattern(pat, read)
    dpath = stack_netlist(bits, pex, mux)
    rpath = stack_netlist(ref_bits_for(refcells), pex, mux)
    dtop, rtop = dpath.name.split(".")[0], rpath.name.split(".")[0]
    dtext, rtext = dpath.read_text(), rpath.read_text()
    ddl, dsrc = _stack_inst("d", dtop, _pins(dtext, dtop), {SEL}, "dl", pmos, VDD)
    rdl, rsrc = _stack_inst("r", rtop, _pins(rtext, rtop), set(range(merge)), "ref", pmos, VDD)
    body = [ddl, dsrc, rdl, rsrc]
    tm = timing(t_sae)
    pchb, sae, selw, wls = _waves(tm, t_sae, row1, row2, VDD, pmos)
    body = [b.replace("pwl_sel", selw) for b in body]
    for r in range(ROWS + 1):
        body.append(f"VWL{r} wl{r} 0 {wls.get(r, 0)}")
    body.append("XSA dl ref sae q qb vdd 0 gd_senseamp")
    if nshare > 1:
        # the other sense amps on the same REF: half read a 0 (DL high), half a 1
        # (levels: a 0 and a 1 as this mux's DL shows them at SAE)
        dlh, dll = (VDD - 0.05, VDD - 0.5) if pmos else (0.85, 0.3)
        body.append(f"VDLH dlh 0 {dlh}\nVDLL dll 0 {dll}")
        # (one instance each: ngspice refuses m= on a subcircuit that has no parameters)
        for k in range(1, nshare):
            dlk = "dlh" if k % 2 else "dll"
            body.append(f"XSA{k} {dlk} ref sae q{k} qb{k} vdd 0 gd_senseamp\nCQ{k} q{k} 0 {CLOAD}\nCQB{k} qb{k} 0 {CLOAD}")
    # wrap both stacks into one include with local leaf names
    if pmos:
        body.append("VPCHBDL pchbdl pchb 0")   # DL precharge on the bitline precharge's clock
    # one file per stack pair and reference: parallel runs (other t_sae, corners) share it
    both = hashlib.sha1(dtext.encode() + b"\0" + rtext.encode()).hexdigest()[:10]   # the netlists, not their names
    stacks = cache.once(BUILD / f"stacks_{dtop}_{rtop}_{'pex' if pex else 'cdl'}_{both}.sp", lambda tmp: tmp.write_text(
        _local(dtext, dtop, "d") + "\n" + _local(rtext, rtop, "r")))
    sa_net = {"gd_senseamp": cache.pex_netlist("gd_senseamp")} if pex else {}
    deck = template("col_read.sp", title=f"{corner} {pat} read {read}", rows=ROWS, merge=merge, refcells=refcells,
                    nshare=nshare, libs=c.lib_lines(), temp=c.temp,
                    includes=f".include gd_senseamp.spice\n.include stacks.spice", vdd=VDD, pchb=pchb, sae=sae,
                    body="\n".join(body), cload=CLOAD, tstop=tm.tstop, bl=f"dbl{READ_COL}", rbl=f"rbl{4 * MID}",
                    t_wl=tm.t_wl2, t_sae=tm.t_sae2, t_res=tm.t_sae2 + T_RES, t_end=tm.t_end, sel_row=row2, vhalf=VDD / 2)
    return dict(run=run_tag(corner, pat, read, pex, pmos, tag), deck=deck, cells=["gd_senseamp", "stacks"],
                netlists={**sa_net, "stacks": stacks},
                need=["bl_wl", "dl_wl", "ref_wl", "bl_sae", "dl_sae", "ref_sae", "dl_res", "ref_res", "q_end", "qb_end"])


def col_values(r, corner: str, read: int) -> dict[str, float]:
    """The measured cycle's values of a col_job run, with 'margin', 'margin_sae', the swings and
    'decision' (1, 0, or -1 where Q and QB do not settle apart)."""
    VDD = SUPPLY[corner]
    v = dict(r.values)
    # margin: DL - REF as the input pair sees it while regenerating (T_RES after SAE 50 %), i.e.
    # after the kickback of the 16 sense amps on the shared REF; margin_sae: at SAE 50 %
    v["margin"] = (v["ref_res"] - v["dl_res"]) if read else (v["dl_res"] - v["ref_res"])
    v["margin_sae"] = (v["ref_sae"] - v["dl_sae"]) if read else (v["dl_sae"] - v["ref_sae"])
    v["bl_swing"] = v["bl_wl"] - v["bl_sae"]
    v["dl_swing"] = v["dl_wl"] - v["dl_sae"]
    hi, lo = 0.9 * VDD, 0.1 * VDD
    v["decision"] = 1 if v["q_end"] > hi and v["qb_end"] < lo else 0 if v["qb_end"] > hi and v["q_end"] < lo else -1
    return v


# --- sets of runs ----------------------------------------------------------------------------
READS = [("checker", 1), ("checker", 0), ("adverse1", 1), ("adverse0", 0)]


def _job(corner: str, pat: str, read: int, **kw) -> tuple:
    return (corner, pat, read, kw)


def run_set(jobs: list[tuple], workers: int = 2) -> list[dict[str, float]]:
    """col_read over (corner, pattern, read, kwargs) tuples, at most `workers` ngspice at once.
    The stacks are extracted first, one at a time (kpex runs must not share a directory)."""
    from concurrent.futures import ThreadPoolExecutor

    for _, pat, read, kw in jobs:
        pex = kw.get("pex", True)
        mux = kw.get("mux", MUX)
        stack_netlist(pattern(pat, read)[0], pex, mux)
        stack_netlist(ref_bits_for(kw.get("refcells", REFCELLS)), pex, mux)
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda j: col_read(j[0], j[1], j[2], **j[3]), jobs))


def ref_bits_for(refcells: int) -> list[list[int]]:
    n = 4 * MUXES
    return [[0] * n for _ in range(ROWS)] + [[1 if c - 4 * MID in range(refcells) else 0 for c in range(n)]]


# --- report ----------------------------------------------------------------------------------
def ok(v: dict[str, float], read: int, need: float) -> bool:
    """A read passes: right decision and margin at SAE above `need` (the offset budget)."""
    return v["decision"] == read and v["margin"] > need


# --- the kept proof: reports/column_proof.md ------------------------------------------------
# `make column-proof` runs every read test_34 gates (both corners, every pattern and read value,
# t_sae = T_SAE) and keeps their figures with the digest of every input; CI checks the digest,
# every row against its gate, and runs again the reads that decide the gates (tests/test_34).
OFFSET_SIGMA = 21.9e-3    # sense amp offset sigma, 100-sample MC on kpex (reports/column_read.md)
NEED = 3 * OFFSET_SIGMA   # a read passes with the right decision and DL - REF above this
MATRIX = [(c, p, r) for c in ("typ", "slow") for p, r in READS]
# Reads that miss on the flat extraction: each is a row of reports/unmet.md ("Column read
# margin ..."); they stay in the matrix and must still miss while that row stands.
MISSES = frozenset({("slow", "adverse0", 0)})
PROOF = ROOT / "reports" / "column_proof.md"
PROOF_COMMAND = "make column-proof"
PROOF_HEADING = "Every read"
# (value key, column, scale to the unit of the column, decimals)
FIGURES = (("bl_wl", "BL at WL V", 1, 4), ("bl_swing", "BL swing V", 1, 4), ("dl_wl", "DL at WL V", 1, 4),
           ("dl_sae", "DL at SAE V", 1, 4), ("ref_sae", "REF at SAE V", 1, 4),
           ("margin_sae", "margin at SAE mV", 1e3, 1), ("dl_res", "DL regen V", 1, 4),
           ("ref_res", "REF regen V", 1, 4), ("margin", "margin mV", 1e3, 1))
PROOF_COLUMNS = ("corner", "pattern", "read", "t_sae ps", *(f[1] for f in FIGURES), "need mV", "decision",
                 "WL->Q ps", "pass")
# A read run again must give the report's figures within these: the same deck gives the same
# numbers (printed to 0.1 mV / 0.1 ps), another machine's rounding stays far inside; a factor 2,
# a swapped sign or another read's figures (the least margin is 62..80 mV, the largest 231) do not.
TOL_V = 1.0e-3
TOL_T = 2.0e-12
DECISIONS = {"1": 1, "0": 0, "none": -1}


def proof_inputs(tmp: Path) -> list:
    """What the kept figures are made from: the bench (this file, the runner), the deck, the layout
    and schematic of every stack and of the sense amp (GDS written byte-stable by write_gds into
    `tmp`, the CDL with its leaf CDLs; the sense amp's through cache.pex_inputs), the extractor
    (pexwrap's flattening, the kpex and KLayout versions) and the kit's models and ngspice. The
    extractions themselves are not read: they are made from these."""
    from guidedot.signoff import pexwrap
    from guidedot.tile import CDL_DIR, leaf, tile_layout, tile_netlist

    from guidedot.bench import spice

    items: list = [Path(__file__), Path(spice.__file__), Path(pexwrap.__file__), spice.SIM / "col_read.sp"]
    leaves = set()
    # every stack the matrix reads (checker's bits are the same for both read values)
    stacks = {repr(b): b for b in [pattern(p, r)[0] for p, r in READS] + [ref_bits_for(REFCELLS)]}
    for bits in stacks.values():
        name, grid, labels, net = _stack(bits, MUX)
        gds = tmp / f"{name}.gds"
        write_gds(tile_layout(name, grid, labels), gds)
        # the CDL names its leaves by absolute path: keyed by the leaf files' content instead
        cdl = tile_netlist(name, grid, net, [lb[0] for lb in labels]).replace(f"{CDL_DIR}/", "views/cdl/")
        items += [name, gds, cdl]
        leaves |= {leaf(e)[0] for row in grid for e in row}
    items += [CDL_DIR / f"{n}.cdl" for n in sorted(leaves)]
    items += [*cache.pex_inputs(["gd_senseamp"]), *spice.simulator_inputs()]
    return items


def inputs_digest() -> str:
    """The digest the kept report must state to be today's (proof_inputs)."""
    import tempfile

    from guidedot.bench import proof

    with tempfile.TemporaryDirectory() as d:
        return proof.digest(proof_inputs(Path(d)))


@dataclass(frozen=True)
class ProofRow:
    corner: str
    pattern: str
    read: int
    t_sae: float
    values: dict          # as col_values gives them (V, s; 'decision' 1 / 0 / -1; 't_read' if resolved)
    need: float
    verdict: bool         # the report's pass column


def proof_cells(corner: str, pat: str, read: int, v: dict[str, float], need: float = NEED) -> list[str]:
    """A read's row of the kept table."""
    dec = {1: "1", 0: "0", -1: "none"}[int(v["decision"])]
    tr = f"{v['t_read'] * 1e12:.1f}" if v.get("t_read") is not None and dec != "none" else "none"
    return [corner, pat, str(read), f"{T_SAE * 1e12:.0f}",
            *(f"{v[k] * scale:.{dec_}f}" for k, _, scale, dec_ in FIGURES),
            f"{need * 1e3:.1f}", dec, tr, "yes" if ok(v, read, need) else "NO"]


def proof_rows(report: Path = PROOF) -> dict[tuple[str, str, int], ProofRow]:
    """The kept table, read strictly: (corner, pattern, read) -> ProofRow. A missing report,
    heading or column, a cell that is no number (a dash, NaN), an unknown corner, pattern,
    decision or verdict, a read twice: ProofError naming the file."""
    from guidedot.bench import proof

    if not Path(report).is_file():
        raise proof.ProofError(f"{report}: no such report (run `{PROOF_COMMAND}`)")
    out: dict[tuple[str, str, int], ProofRow] = {}
    for cells in proof.table(report, PROOF_HEADING, PROOF_COLUMNS):
        where = f"{report}: row {cells['corner']} {cells['pattern']} {cells['read']}"
        if cells["corner"] not in SUPPLY or cells["pattern"] not in PATTERNS or cells["read"] not in ("0", "1"):
            raise proof.ProofError(f"{where}: no read of the bench")
        if cells["decision"] not in DECISIONS or cells["pass"] not in ("yes", "NO"):
            raise proof.ProofError(f"{where}: decision '{cells['decision']}', pass '{cells['pass']}'")
        key = (cells["corner"], cells["pattern"], int(cells["read"]))
        if key in out:
            raise proof.ProofError(f"{where}: the read twice")
        v: dict = {k: proof.number(cells[col], f"{where}, {col}") / scale for k, col, scale, _ in FIGURES}
        v["decision"] = DECISIONS[cells["decision"]]
        # no read time only where the amp did not resolve
        if cells["WL->Q ps"] != "none" or cells["decision"] != "none":
            v["t_read"] = proof.number(cells["WL->Q ps"], f"{where}, WL->Q ps") * 1e-12
        out[key] = ProofRow(*key, proof.number(cells["t_sae ps"], f"{where}, t_sae ps") * 1e-12, v,
                            proof.number(cells["need mV"], f"{where}, need mV") * 1e-3, cells["pass"] == "yes")
    return out


def gate_faults(rows: dict, misses=MISSES, need: float = NEED) -> list[str]:
    """What keeps the kept table from proving the column read: a read of the matrix missing or one
    outside it, a row of another t_sae or limit, a verdict other than its figures give, a read that
    misses (right decision and margin > need) outside `misses`, one of `misses` that passes."""
    bad = [f"{k}: missing" for k in MATRIX if k not in rows]
    bad += [f"{k}: not a read of the matrix" for k in rows if k not in MATRIX]
    for k, r in rows.items():
        if abs(r.t_sae - T_SAE) > 0.5e-12 or abs(r.need - need) > 0.05e-3:
            bad.append(f"{k}: t_sae {r.t_sae * 1e12:.1f} ps, need {r.need * 1e3:.1f} mV "
                       f"(the gate: {T_SAE * 1e12:.0f} ps, {need * 1e3:.1f} mV)")
        good = ok(r.values, k[2], need)
        if r.verdict != good:
            bad.append(f"{k}: states pass {'yes' if r.verdict else 'NO'}, its figures give {'yes' if good else 'NO'}")
        if k in misses and good:
            bad.append(f"{k}: now passes ({r.values['margin'] * 1e3:.1f} mV): its row of reports/unmet.md goes")
        elif k not in misses and not good:
            bad.append(f"{k}: misses (decision {r.values['decision']}, margin {r.values['margin'] * 1e3:.1f} mV "
                       f"against {need * 1e3:.1f})")
    return bad


def least_margin(rows: dict, corner: str, misses=MISSES) -> tuple[str, str, int]:
    """The passing read of `corner` with the least margin (the one that decides the corner's
    gate); ties go to the first key in sorted order, whatever the order of `rows`."""
    keys = sorted(k for k in rows if k[0] == corner and k not in misses)
    if not keys:
        from guidedot.bench import proof
        raise proof.ProofError(f"no passing read of {corner} in the kept table")
    return min(keys, key=lambda k: rows[k].values["margin"])


def mismatches(v: dict[str, float], row: ProofRow) -> list[str]:
    """A read run again against its kept row: each figure within TOL_V (WL->Q within TOL_T), the
    same decision."""
    bad = [f"{col}: report {row.values[k] * scale:.4g}, run {v[k] * scale:.4g}"
           for k, col, scale, _ in FIGURES if not abs(v[k] - row.values[k]) <= TOL_V]
    if int(v["decision"]) != row.values["decision"]:
        bad.append(f"decision: report {row.values['decision']}, run {int(v['decision'])}")
    a = v.get("t_read") if int(v["decision"]) != -1 else None    # as proof_cells writes it
    b = row.values.get("t_read")
    if (a is None) != (b is None) or (a is not None and not abs(a - b) <= TOL_T):
        bad.append(f"WL->Q: report {b}, run {a}")
    return bad


def write_proof(report: Path, jobs: int) -> list[str]:
    """Run the matrix (at most `jobs` ngspice at once), write the kept report; its gate faults."""
    from guidedot.bench import proof
    from guidedot.bench.macro_read import commit

    from concurrent.futures import ThreadPoolExecutor

    today = inputs_digest()
    t0 = time.time()
    for _, p, r in MATRIX:        # kpex one stack at a time (runs must not share a directory)
        stack_netlist(pattern(p, r)[0])
        stack_netlist(ref_bits_for(REFCELLS))
    with ThreadPoolExecutor(jobs) as ex:
        runs = list(ex.map(lambda k: run_deck(**col_job(*k)), MATRIX))
    res = [col_values(run, c, r) for run, (c, _, r) in zip(runs, MATRIX)]
    seconds = time.time() - t0
    lines = [proof.head(
        "Column read: every read the CI gates, kept by digest", PROOF_COMMAND, commit(report), today,
        "One sense amp's 64 bits on the flat kpex extraction of the tiled column stack (gd_colmux4p), REF from "
        f"the dummy column (MERGE {MERGE}, REFCELLS {REFCELLS}, shared by {NSHARE} sense amps), SAE "
        f"{T_SAE * 1e12:.0f} ps after the wordline: guidedot/bench/column.py, sim/col_read.sp. "
        "reports/column_read.md tells how the bench came to be; this file keeps the figures tests/test_34 "
        "checks. Generated; do not edit by hand."),
        f"## {PROOF_HEADING}", "",
        "| " + " | ".join(PROOF_COLUMNS) + " |", "|" + "---|" * len(PROOF_COLUMNS)]
    lines += ["| " + " | ".join(proof_cells(c, p, r, v)) + " |" for (c, p, r), v in zip(MATRIX, res)]
    rows = {k: v for k, v in zip(MATRIX, res)}
    worst = {c: min((k for k in MATRIX if k[0] == c and k not in MISSES), key=lambda k: rows[k]["margin"])
             for c in SUPPLY if any(k[0] == c for k in MATRIX)}
    lines += ["", "## How the gate is read", "",
              f"A read passes with the right decision (Q / QB settled apart past 90 / 10 % of VDD) and margin > need "
              f"= 3 x the sense amp's offset sigma {OFFSET_SIGMA * 1e3:.1f} mV (100-sample Monte Carlo, "
              f"reports/column_read.md). Margin: DL - REF (a 0) or REF - DL (a 1) {T_RES * 1e12:.0f} ps after SAE "
              "50 %, while the amp regenerates. VDD 1.2 V typ (25 C), 1.08 V slow (125 C).",
              "Reads that miss and stay rows of reports/unmet.md: "
              + ", ".join(f"{c} {p} read {r}" for c, p, r in sorted(MISSES)) + ".",
              "CI (tests/test_34_column_read.py) runs again the passing read of least margin of each corner ("
              + ", ".join(f"{c}: {k[1]} read {k[2]}, {rows[k]['margin'] * 1e3:.1f} mV" for c, k in worst.items())
              + ") and every read that misses, and compares each figure with this table within "
              f"{TOL_V * 1e3:.0f} mV ({TOL_T * 1e12:.0f} ps for WL->Q).",
              f"The run: {len(MATRIX)} reads, {seconds:.0f} s wall with {jobs} ngspice at a time (the stacks "
              "extracted first, one at a time; a read or extraction already made is taken from build/); ngspice "
              f"took {sum(run.seconds for run in runs):.0f} s over the {len(MATRIX)} reads when each ran "
              f"({min(run.seconds for run in runs):.0f}..{max(run.seconds for run in runs):.0f} s a read, "
              "kept with its result)."]
    report.write_text("\n".join(lines) + "\n")
    return gate_faults(proof_rows(report))


def main(argv=None) -> int:
    """Run the reads and write their table into the report between the markers
    <!-- table:MUX --> and <!-- end table --> (the text around them is kept)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--t-sae", type=float, nargs="+", default=[0.16e-9, 0.19e-9])
    ap.add_argument("--mux", default=MUX, choices=["gd_colmux4p", "gd_colmux4"])
    ap.add_argument("--offset-sigma", type=float, default=OFFSET_SIGMA, help="sense amp offset sigma (100-sample MC)")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "column_read.md")
    ap.add_argument("--proof", type=Path, help="run the gated matrix instead and write its kept report here")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    a = ap.parse_args(argv)
    if a.proof:
        bad = write_proof(a.proof, a.jobs)
        print(f"wrote {a.proof}")
        for b in bad:
            print(f"gate: {b}", file=sys.stderr)
        return 1 if bad else 0
    t0 = time.time()
    jobs = [(c, p, r, dict(t_sae=ts, tag=f"_{ts * 1e12:.0f}", mux=a.mux)) for c in ("typ", "slow") for ts in a.t_sae
            for p, r in READS]
    res = run_set(jobs, a.jobs)
    need = 3 * a.offset_sigma
    lines = [f"`python -m guidedot.bench.column --mux {a.mux}`: {len(jobs)} runs, {time.time() - t0:.0f} s. "
             f"VDD {SUPPLY['typ']} / {SUPPLY['slow']} V (typ / slow). REF: dummy column, {MERGE} bitlines merged "
             f"by its mux, {REFCELLS} programmed bit in the reference row, shared by {NSHARE} sense amps. "
             f"Margin at SAE + {T_RES * 1e12:.0f} ps (after the kickback). Pass: right decision and margin > "
             f"3 x offset sigma = {need * 1e3:.0f} mV.", "",
             "| corner | t_sae ps | pattern | read | BL at WL | BL swing | DL at WL | DL at SAE | REF at SAE | "
             "margin at SAE mV | DL regen | REF regen | margin mV | decision | WL->Q ps | pass |", "|" + "---|" * 16]
    for (c, p, r, kw), v in zip(jobs, res):
        tr = f"{v['t_read'] * 1e12:.0f}" if v.get("t_read") else "-"
        dec = {1: "1", 0: "0", -1: "none"}[int(v["decision"])]
        lines.append(f"| {c} | {kw['t_sae'] * 1e12:.0f} | {p} | {r} | {v['bl_wl']:.3f} | {v['bl_swing']:.3f} | "
                     f"{v['dl_wl']:.3f} | {v['dl_sae']:.3f} | {v['ref_sae']:.3f} | {v['margin_sae'] * 1e3:.0f} | "
                     f"{v['dl_res']:.3f} | {v['ref_res']:.3f} | {v['margin'] * 1e3:.0f} | {dec} | "
                     f"{tr} | {'yes' if ok(v, r, need) else 'NO'} |")
        print(lines[-1])
    start, end = f"<!-- table:{a.mux} -->", "<!-- end table -->"
    text = a.report.read_text() if a.report.is_file() else ""
    if start in text:
        head, rest = text.split(start, 1)
        text = head + start + "\n" + "\n".join(lines) + "\n" + end + rest.split(end, 1)[1]
    else:
        text += f"\n{start}\n" + "\n".join(lines) + f"\n{end}\n"
    a.report.write_text(text)
    print(f"wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
