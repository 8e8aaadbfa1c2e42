"""Read-back bench of the whole macro from its pins: every word read by ngspice, compared with
the content (sim/macro_read.sp).

The macro's CDL is written from its configuration (guidedot.rom.macro: plan, content, leaf
CDLs). ngspice drives VDD, VSS and VCC at the corner's values, CLK, CS and A from a vector file
(one read per line), loads each DOUT, and keeps the waveforms of the pins and of the probed
internal nets (SAE, REF, every DL). Each read's DOUT is sampled SAMPLE_BEFORE the next rising
edge; the margin is DL - REF at the instant SAE crosses VDD / 2, signed so that it is positive
when the amp sees the right side (a stored 1 pulls DL below REF); clock-to-DOUT runs from CLK
50 % to DOUT 50 % for every bit whose value changes.

    python -m guidedot.bench.macro_read CONFIG.yaml [--corner typ] [--period 4e-9] [--report FILE]

Vector file: one read per line, `CS ADDRESS` (CS 0 or 1, the address in decimal); `#` starts a
comment. A CS-high edge after a CS-low one (or the first edge) only wakes the decoder bias, which
CS switches (docs/macro.md): its DOUT is not compared, the next edges are. A CS-low edge keeps
DOUT. The default: a wake-up edge on the last address, every address once, a CS-low edge, a
wake-up edge and one more read.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from guidedot import cache
from guidedot.tech import VDD_NOM, VDD_TOL
from guidedot.bench.spice import CORNERS, ROOT, SpiceError, pwl, run_deck, template
from guidedot.rom.config import RomConfig, read_config
from guidedot.rom.content import RomInputError
from guidedot.rom.netlist import ports
from guidedot.rom.plan import Plan, plan

VDD = {"typ": VDD_NOM, "slow": round(VDD_NOM * (1 - VDD_TOL), 4), "fast": round(VDD_NOM * (1 + VDD_TOL), 4)}
SETUP = 300e-12            # A and CS change this long before the rising CLK edge
SLEW = 50e-12              # every input edge, 0 to 100 %
CLOAD = 10e-15             # on each DOUT
SAMPLE_BEFORE = 100e-12    # DOUT is sampled this long before the next rising edge
PERIOD = 4e-9
TSTEP = 5e-12
# ngspice stops 2 ps past the last cycle: on the flat extraction at slow the time step collapsed
# ("timestep too small") on the very last point of some runs that ended on the cycle itself
# (rom16x4, 4.425 ns), and ran to the end 2 ps later; nothing before the end moves.
TSTOP_PAST = 2e-12


@dataclass(frozen=True)
class Read:
    cs: int
    address: int


def default_vectors(p: Plan) -> list[Read]:
    """A wake-up edge on the last address, every address once, two edges with CS low on address 0
    (DOUT keeps the last word; the second cycle is idle), a wake-up edge on address 1 and a read
    of address 2."""
    n = p.cfg.words
    return [Read(1, n - 1)] + [Read(1, a) for a in range(n)] + [Read(0, 0), Read(0, 0), Read(1, 1 % n), Read(1, 2 % n)]


COVERING_ROWS = ("all", "lower", "upper")


def covering_vectors(p: Plan, rows: str = "all") -> list[Read]:
    """A wake-up edge, then one read per wordline r in mux column (r + r // 2) mod 4: every
    decoder row, every wordline, every mux phase (four times in 16 wordlines) and every sense
    amp at each read; on a checkerboard the word changes every second read, so each amp reads
    both values and DOUT both rises and falls. rows="lower" / "upper": only the wordlines of the
    lower (even r) or upper (odd r) half rows, which still meet every decoder row once and every
    mux phase equally often: half the reads, the other half in another run."""
    if rows not in COVERING_ROWS:
        raise ValueError(f"covering rows {rows!r}: one of {', '.join(COVERING_ROWS)}")
    wordlines = [r for r in range(p.rows) if rows == "all" or r % 2 == (rows == "upper")]
    reads = [Read(1, 4 * r + (r + r // 2) % 4) for r in wordlines]
    return [Read(1, reads[-1].address)] + reads


def read_vectors(path: Path, p: Plan) -> list[Read]:
    """A vector file; any bad line is an error naming the file and the line."""
    out = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2 or text[0] not in ("0", "1") or not text[1].isdigit():
            raise RomInputError(path, n, f"expected 'CS ADDRESS' (CS 0 or 1, a decimal address), got '{raw.strip()}'")
        a = int(text[1])
        if a >= 1 << p.addr_bits:
            raise RomInputError(path, n, f"address {a} needs more than the macro's {p.addr_bits} address bits")
        out.append(Read(int(text[0]), a))
    if not out:
        raise RomInputError(path, None, "no read in the vector file")
    return out


def write_vectors(path: Path, reads: list[Read]) -> None:
    path.write_text("# CS ADDRESS, one read per rising CLK edge\n" + "".join(f"{r.cs} {r.address}\n" for r in reads))


def expected_word(words: list[int], r: Read, previous: int) -> int:
    """DOUT after read r of a macro holding `words`: the word, 0 beyond them, or the last value
    when CS is low."""
    if not r.cs:
        return previous
    return words[r.address] if r.address < len(words) else 0


def expectations(words: list[int], reads: list[Read], got: list[int]) -> list[int | None]:
    """DOUT expected after each edge, None for a wake-up edge (CS high after CS low, or the
    first edge); after one, the word it left on DOUT (`got`) is what a CS-low edge keeps."""
    out: list[int | None] = []
    prev, awake = 0, False
    for r, g in zip(reads, got):
        if r.cs and not awake:
            out.append(None)
            prev = g
        else:
            prev = expected_word(words, r, prev)
            out.append(prev)
        awake = bool(r.cs)
    return out


@dataclass
class WordRead:
    read: int                  # index in the vector list
    address: int
    cs: int
    expected: int | None       # None: a wake-up edge, not compared
    got: int
    margin: list[float]        # per bit: DL - REF at SAE, signed positive = the right side (V)
    dl_ref: list[float]        # per bit: DL - REF at SAE as measured (V)
    t_sae: float               # SAE 50 % after the CLK edge (s)
    t_cq: dict[int, float] = field(default_factory=dict)   # bit -> CLK 50 % to DOUT 50 % (s)
    energy: dict[str, float] = field(default_factory=dict)  # supply -> energy it gave in this cycle (J)
    no_cross: list[int] = field(default_factory=list)      # bits that should have changed and never crossed 50 %
    ref_at_sae: float = float("nan")   # REF at the SAE instant (V)


class UndecidedRead(RuntimeError):
    """A compared read without its measure: SAE that never fired, or a DOUT bit that should have
    changed and never crossed 50 %. No margin or delay is reported for such a run."""


@dataclass
class Readback:
    p: Plan
    corner: str
    vdd: float
    vcc: float
    period: float
    reads: list[WordRead]
    sim_seconds: float
    deck: Path
    wave: Path                 # the waveforms (pins, SAE, REF, every DL, the probed nets)
    bias: dict[str, tuple[float, float]] = field(default_factory=dict)   # node -> (min, max) over the compared reads' cycles
    ngspice: dict[str, float] = field(default_factory=dict)   # crosscheck: ngspice's own measurements

    def supply_current(self, supply: str, cs: int) -> float | None:
        """Mean current (A) a supply gives over the cycles of compared reads (cs 1), or over the
        cycles of CS-low edges that follow a CS-low edge (cs 0: idle, the bias already off);
        None if there is no such cycle."""
        v = {"vdd": self.vdd, "vcc": self.vcc}[supply]
        if cs:
            e = [w.energy[supply] for w in self.words]
        else:
            e = [w.energy[supply] for a, w in zip(self.reads, self.reads[1:]) if not a.cs and not w.cs]
        return sum(e) / len(e) / (v * self.period) if e else None

    @property
    def words(self) -> list[WordRead]:
        """The compared reads with CS high (every edge but the wake-up and CS-low ones)."""
        return [w for w in self.reads if w.cs and w.expected is not None]

    def undecided(self) -> list[str]:
        """The compared reads that lack a measure, one line each."""
        out = []
        for w in self.words:
            if not math.isfinite(w.t_sae) or not all(math.isfinite(m) for m in w.margin):
                out.append(f"read {w.read} (address {w.address}): SAE never fired")
            if w.no_cross:
                out.append(f"read {w.read} (address {w.address}): DOUT bit(s) {w.no_cross} never crossed")
        return out

    def _decided(self) -> None:
        bad = self.undecided()
        if bad:
            raise UndecidedRead(f"{self.p.name} at {self.corner} ({self.wave}): " + "; ".join(bad))

    @property
    def margins(self) -> list[float]:
        """DL - REF at SAE, signed to the stored bit, of every bit of every compared read."""
        self._decided()
        return [x for w in self.words for x in w.margin]

    @property
    def t_sae(self) -> list[float]:
        self._decided()
        return [w.t_sae for w in self.words]

    def t_cq(self, rising: bool) -> list[float]:
        """Clock-to-DOUT of every bit that rose (True) or fell (False) on a compared read."""
        self._decided()
        return [tc for w in self.words for b, tc in w.t_cq.items() if bool((w.expected >> b) & 1) == rising]

    def errors(self, content: list[int] | None = None) -> list[WordRead]:
        """Compared edges whose DOUT differs from what `content` (default: the macro's own) gives."""
        words = content if content is not None else self.p.cfg.content.words
        exp = expectations(words, [Read(w.cs, w.address) for w in self.reads], [w.got for w in self.reads])
        return [w for w, e in zip(self.reads, exp) if e is not None and w.got != e]


def _edges(n: int, period: float) -> list[float]:
    return [period * (k + 1) for k in range(n)]


def stimulus(p: Plan, reads: list[Read], period: float, vdd: float, setup: float = SETUP,
             setup_cs: float | None = None) -> dict[str, str]:
    """CLK, CS and A sources: A (and CS) take each read's value `setup` (`setup_cs`) before its
    edge, so the previous value holds `period - setup` after the edge before."""
    setup_cs = setup if setup_cs is None else setup_cs
    edges = _edges(len(reads), period)
    clk = [(0.0, 0.0)]
    for t in edges:
        clk += [(t - SLEW / 2, 0.0), (t + SLEW / 2, vdd), (t + period / 2 - SLEW / 2, vdd), (t + period / 2 + SLEW / 2, 0.0)]

    def held(values: list[int], su: float) -> str:
        pts = [(0.0, values[0] * vdd)]
        for t, a, b in zip(edges[1:], values, values[1:]):
            if a != b:
                pts += [(t - su - SLEW / 2, a * vdd), (t - su + SLEW / 2, b * vdd)]
        return pwl(pts)

    addr = [f"VA{k} a{k} 0 {held([(r.address >> k) & 1 for r in reads], setup)}" for k in range(p.addr_bits)]
    return {"clk": pwl(clk), "cs": held([r.cs for r in reads], setup_cs), "addr": "\n".join(addr)}


def probes(p: Plan, extra: tuple[str, ...] = ()) -> list[str]:
    """The nets kept in wave.txt: the pins the comparison needs, SAE, REF, every DL, and `extra`
    (internal nets of the macro, e.g. win, rwl, wl0, to look at a read that fails)."""
    bits = range(p.cfg.bits)
    return ["clk", "xrom.sae", "xrom.ref", *(f"dout{b}" for b in bits), *(f"xrom.dl{b}" for b in bits),
            *(f"xrom.{n}" for n in BIAS), *(f"xrom.{n.lower()}" for n in extra)]


BIAS = ("vg", "vcl", "vb")    # the decoder's bias nodes, watched at every read
SUPPLIES = ("vdd", "vcc")


def macro_cdl(p: Plan) -> tuple[str, list[str]]:
    """The macro's CDL (written as `make macro` writes it) without its .INCLUDE lines, and the
    leaf cells it instantiates (the runner converts their CDLs beside the deck)."""
    from guidedot.rom.macro import cdl, floorplan

    fp, _, _ = floorplan(p)
    text = cdl(fp)
    return "\n".join(ln for ln in text.splitlines() if not ln.upper().startswith(".INCLUDE")) + "\n", \
        sorted({pl.cell for pl in fp.cells})


# The extracted macro (thousands of coupling capacitors) on ngspice's KLU sparse solver: about
# half the time of the default one on the 64x4's extraction, the same reads within a few ps.
SOLVER = {"cdl": "", "pex": ".options klu"}
NETLISTS = tuple(SOLVER)     # the macro as its CDL, or as its flat klayout-pex extraction (pex_macro)
PEX_MACRO = ROOT / "build" / "pex_macro"
# The clock period of every extracted run, per corner: the 64x16's shortest extracted period
# (docs/macro.md, reports/readback.md) with room; the CDL runs keep PERIOD.
PEX_PERIOD = {"typ": 4e-9, "slow": 6e-9, "fast": 4e-9}
_pex_lock = threading.Lock()


class ExtractionError(RuntimeError):
    """The macro's extraction could not be made or read: kpex failed, its LVS did not match, a net
    floats, a device model or the capacitance is missing, or a net the bench probes is not in it."""

_pex_done: dict[tuple, Path] = {}


def pex_key(cfg: RomConfig, work: Path) -> tuple[Path, Path, str]:
    """Build the macro into `work` as `make macro` does; its GDS, its CDL and the key its
    extraction is kept under: the digest of the GDS (written the same, byte for byte, for the same
    layout whatever the process built before: guidedot.draw.write_gds), the CDL with its leaf
    CDLs and the kpex version. So every test worker and run shares one extraction of a layout."""
    from importlib.metadata import version

    from guidedot.rom.macro import build

    gds, cdl_path, _, _ = build(cfg.path, work, log=lambda msg: None)
    text = cdl_path.read_text()
    leaf_cdls = sorted(Path(f) for f in re.findall(r'^\.INCLUDE\s+"?([^"\s]+)"?', text, re.M | re.I))
    # the .INCLUDE lines name the leaf CDLs by absolute path: keyed by their content instead, so a
    # checkout anywhere gives the same key
    own = "\n".join(ln for ln in text.splitlines() if not ln.upper().startswith(".INCLUDE"))
    return gds, cdl_path, cache.digest([gds, own, *leaf_cdls, version("klayout-pex")])[:16]


def pex_macro(cfg: RomConfig) -> Path:
    """The macro's flat extraction as ngspice reads it: the GDS and CDL built as `make macro`
    builds them (pex_key), flattened and extracted by klayout-pex 2.5D (pexwrap.extract(flat=True):
    its LVS must match, every net must have a device or a pin, the leaves' wiring its
    capacitance), then the nets named by kpex's LVS cross-reference (pexwrap.name_nets: SAE, REF,
    DL0, WL3 ... as in the CDL). Kept under build/pex_macro/ by pex_key: made once, shared by
    every run and test worker."""
    from guidedot.signoff.pexwrap import extract, lvsdb_of, name_nets

    key = (str(cfg.path), cfg.name, tuple(cfg.content.words))
    with _pex_lock:
        if key in _pex_done:
            return _pex_done[key]
        gds, cdl_path, digest = pex_key(cfg, cache.run_root(ROOT / "build" / "readback") / "macro")
        out = PEX_MACRO / f"{cfg.name}_{digest}.spice"

        def make(tmp: Path) -> None:
            d = PEX_MACRO / f"{cfg.name}_{digest}.d"
            shutil.rmtree(d, ignore_errors=True)
            d.mkdir(parents=True)
            raw = d / f"{cfg.name}.kpex.spice"
            extract(gds, cfg.name, cdl_path, raw, d / "kpex.log", flat=True)
            lvsdb = lvsdb_of(Path(f"{raw}.d"), cfg.name)
            if lvsdb is None:
                raise RuntimeError(f"{raw}.d: kpex wrote no LVS database of {cfg.name}")
            name_nets(cfg.name, raw, cdl_path, lvsdb, tmp)

        try:
            _pex_done[key] = cache.once(out, make)
        except (RuntimeError, SystemExit) as e:
            raise ExtractionError(f"extraction of {cfg.name} ({cfg.path}): {e}") from None
        return _pex_done[key]


def default_period(corner: str, netlist: str) -> float:
    """The clock period of a run nobody chose one for: PERIOD on the CDL, PEX_PERIOD on the extraction."""
    return PEX_PERIOD[corner] if netlist == "pex" else PERIOD


def simulate(cfg: RomConfig, corner: str = "typ", period: float = PERIOD, reads: list[Read] | None = None,
             vcc: float | None = None, cload: float = CLOAD, extra: tuple[str, ...] = (),
             netlists: dict[str, Path] | None = None, tag: str = "", setup: float = SETUP,
             setup_cs: float | None = None, crosscheck: bool = False, netlist: str = "cdl",
             extraction: Path | None = None) -> Readback:
    """Read every vector on ngspice; netlist: the macro as its CDL ("cdl") or its flat extraction
    ("pex": `extraction` if given, else pex_macro's); netlists: leaf cell -> netlist to use
    instead of its CDL (CDL only);
    setup / setup_cs: how long before each edge A / CS take the read's value; crosscheck: ngspice's
    own measurements of each cycle's supply energy and of DOUT0's clock-to-DOUT beside the
    waveform analysis (Readback.ngspice), for a test to compare."""
    if netlist not in NETLISTS:
        raise ValueError(f"netlist {netlist!r}: one of {', '.join(NETLISTS)}")
    if netlist == "pex" and netlists:
        raise ValueError("leaf netlists replace cells of the CDL; the extracted macro is flat")
    if extraction is not None and netlist != "pex":
        raise ValueError("an extraction is read with netlist='pex'")
    p = plan(cfg)
    reads = reads or default_vectors(p)
    c = CORNERS[corner]
    vdd = VDD[corner]
    vcc = cfg.vcc_rp_nominal if vcc is None else vcc
    run = f"readback_{p.name}_{corner}{'_pex' if netlist == 'pex' else ''}{tag}"
    if netlist == "pex":
        cdl_path, leaves = extraction or pex_macro(cfg), []
        nets = _subckt_nets(cdl_path, p.name)
        unmapped = [q for q in probes(p, extra) if q.startswith("xrom.") and q[5:] not in nets]
        if unmapped:
            raise ExtractionError(f"{cdl_path}: no net {', '.join(q[5:] for q in unmapped)} in the extracted macro "
                                  "(kpex's LVS paired none of that name)")
    else:
        text, leaves = macro_cdl(p)
        net_dir = cache.run_root(ROOT / "build" / "readback")      # one folder per test worker
        net_dir.mkdir(parents=True, exist_ok=True)
        cdl_path = net_dir / f"{p.name}.cdl"
        # whole or not at all: runs of one macro at several corners write the same file at once
        tmp = cdl_path.with_name(f".{cdl_path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(cdl_path)
    port_nets = [q.lower() if q not in ("VSS",) else "0" for q in ports(p)]
    stim = stimulus(p, reads, period, vdd, setup, setup_cs)
    measures = crosscheck_measures(p, reads, period, vdd) if crosscheck else ""
    deck = template(
        "macro_read.sp", macro=p.name, title=f"{len(reads)} reads, {corner}, period {period * 1e9:g} ns",
        setup_ps=f"{setup * 1e12:g}" + ("" if setup_cs is None else f" (CS {setup_cs * 1e12:g})"), cload_ff=f"{cload * 1e15:g}", libs=c.lib_lines(), temp=c.temp,
        includes="\n".join(f".include {cell}.spice" for cell in [*leaves, p.name]),
        vdd=vdd, vcc=vcc, ports=" ".join(port_nets), loads="\n".join(f"CL{b} dout{b} 0 {cload:g}" for b in range(cfg.bits)),
        tstep=f"{TSTEP:g}", tstop=f"{period * (len(reads) + 1) + TSTOP_PAST:g}", solver=SOLVER[netlist],
        probes=" ".join([*(f"v({q})" for q in probes(p, extra)), *(f"i({q})" for q in SUPPLIES)]),
        measures=measures, **stim)
    r = run_deck(run, deck, cells=[*leaves, p.name], netlists={**(netlists or {}), p.name: cdl_path}, keep=["wave.txt"],
                 need=re.findall(r"^meas tran (\S+)", measures, re.M))     # a meas that failed is an error
    rb = analyse(p, corner, vdd, vcc, period, reads, r.files["wave.txt"], r.seconds, r.deck)
    rb.ngspice = {k: v for k, v in r.values.items() if k.startswith(("e_", "tcq0_"))}
    return rb


def _subckt_nets(netlist: Path, name: str) -> set[str]:
    """Every net (lower case) of `.SUBCKT name` in a flat netlist: its pins and the nets of its elements."""
    nets: set[str] = set()
    inside = False
    for ln in netlist.read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].upper()
        if head == ".SUBCKT":
            inside = tok[1].lower() == name.lower()
            nets.update(t.lower() for t in tok[2:]) if inside else None
        elif head.startswith(".ENDS"):
            inside = False
        elif inside:
            k = next((i for i, x in enumerate(tok) if "=" in x), len(tok))
            nets.update(t.lower() for t in (tok[1:k - 1] if head[0] == "X" else tok[1:3]))
    return nets


def crosscheck_measures(p: Plan, reads: list[Read], period: float, vdd: float) -> str:
    """ngspice meas lines: each cycle's charge from VDD and VCC (e_vdd_<k>, e_vcc_<k>: the
    integral of the source current, A s) and, on every compared read whose bit 0 changes by the
    content, CLK 50 % to DOUT0 50 % (tcq0_<k>)."""
    lines = []
    exp = expectations(p.cfg.content.words, reads, [0] * len(reads))
    prev = None
    for k, (t0, e) in enumerate(zip(_edges(len(reads), period), exp)):
        for src in SUPPLIES:
            lines.append(f"meas tran e_{src}_{k} integ i({src}) from={t0:.6g} to={t0 + period:.6g}")
        if e is not None and prev is not None and reads[k].cs and (e ^ prev) & 1:
            lines.append(f"meas tran tcq0_{k} trig v(clk) val={vdd / 2:g} td={t0 - SLEW:.6g} rise=1 "
                         f"targ v(dout0) val={vdd / 2:g} td={t0:.6g} cross=1")
        prev = e          # None after a wake-up edge: what it leaves on DOUT is not known beforehand
    return "".join("\n" + ln for ln in lines)      # nothing at all without measures: the deck stays as it was


def _crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float, rising: bool | None = None) -> float | None:
    """First time in (t0, t1) where v crosses level (linear between points)."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg = v[i0:i1 + 1] - level
    up = (seg[:-1] < 0) & (seg[1:] >= 0)
    down = (seg[:-1] > 0) & (seg[1:] <= 0)
    hits = up if rising else down if rising is False else up | down
    for j in np.nonzero(hits)[0]:
        k = i0 + j
        return float(t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k]))
    return None


def wave_columns(wave: Path) -> dict[str, np.ndarray]:
    """The run's wave.txt as name (lower case) -> column; a table that cannot be read whole, or
    that holds a value that is not a number, is refused (SpiceError)."""
    with wave.open() as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise SpiceError(f"{wave}: unreadable waveform table ({e})") from None
    if data.shape[1:] != (len(names),) or not np.isfinite(data).all():
        raise SpiceError(f"{wave}: {data.shape} values under {len(names)} names, or values that are not numbers")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def analyse(p: Plan, corner: str, vdd: float, vcc: float, period: float, reads: list[Read], wave: Path,
            sim_s: float, deck: Path) -> Readback:
    """The reads in the waveforms. A wave file without a vector the analysis needs, with a value
    that is not a number, or ending before the last cycle is refused (SpiceError)."""
    col = wave_columns(wave)
    need = ["time", *(f"v({n})" for n in probes(p)), *SUPPLIES]
    missing = [n for n in need if n not in col and f"i({n})" not in col and f"{n}#branch" not in col]
    if missing:
        raise SpiceError(f"{wave}: no vector {missing}")
    t = col["time"]
    if t[-1] < _edges(len(reads), period)[-1] + period - SAMPLE_BEFORE:
        raise SpiceError(f"{wave}: ends at {t[-1]:.4g} s, before the last read is sampled")

    def v(net: str) -> np.ndarray:
        return col[f"v({net})"]

    def i(src: str) -> np.ndarray:
        return col.get(f"i({src})", col.get(f"{src}#branch"))

    supply = {"vdd": vdd, "vcc": vcc}

    half = vdd / 2
    edges = _edges(len(reads), period)
    got = [sum(int(np.interp(te + period - SAMPLE_BEFORE, t, v(f"dout{b}")) > half) << b for b in range(p.cfg.bits))
           for te in edges]
    exp = expectations(p.cfg.content.words, reads, got)
    out, prev = [], 0
    for k, (rd, t_edge) in enumerate(zip(reads, edges)):
        e = exp[k] if exp[k] is not None else got[k]
        t_sae = _crossing(t, v("xrom.sae"), half, t_edge, t_edge + period, rising=True)
        dl_ref, margin = [], []
        for b in range(p.cfg.bits):
            d = float(np.interp(t_sae, t, v(f"xrom.dl{b}") - v("xrom.ref"))) if t_sae is not None else float("nan")
            dl_ref.append(d)
            margin.append(-d if (e >> b) & 1 else d)
        t_cq, no_cross = {}, []
        for b in range(p.cfg.bits):
            if exp[k] is not None and ((e ^ prev) >> b) & 1:
                tc = _crossing(t, v(f"dout{b}"), half, t_edge, t_edge + period)
                if tc is None:
                    no_cross.append(b)
                else:
                    t_cq[b] = tc - t_edge
        energy = {}
        for src, vs in supply.items():    # a source's current flows into its + terminal: a supply's is negative
            m = (t >= t_edge) & (t <= t_edge + period)
            energy[src] = -vs * float(np.trapezoid(i(src)[m], t[m]))
        ref = float(np.interp(t_sae, t, v("xrom.ref"))) if t_sae is not None else float("nan")
        out.append(WordRead(k, rd.address, rd.cs, exp[k], got[k], margin, dl_ref,
                            (t_sae - t_edge) if t_sae is not None else float("nan"), t_cq, energy, no_cross, ref))
        prev = e
    reading = np.zeros_like(t, dtype=bool)      # the cycles of compared reads (the bias is on)
    for rd, t_edge, e in zip(reads, edges, exp):
        if rd.cs and e is not None:
            reading |= (t >= t_edge) & (t <= t_edge + period)
    bias = {n: (float(v(f"xrom.{n}")[reading].min()), float(v(f"xrom.{n}")[reading].max())) for n in BIAS}
    return Readback(p, corner, vdd, vcc, period, out, sim_s, deck, wave, bias)


# --- every corner and VCC limit -------------------------------------------------------------------
def vcc_points(cfg: RomConfig) -> list[float]:
    """The read-path supply at its lower limit, nominal and upper limit (nominal x (1 -+ tolerance))."""
    n, tol = cfg.vcc_rp_nominal, cfg.vcc_rp_tolerance
    return [round(n * (1 - tol), 4), n, round(n * (1 + tol), 4)]


VCC_POINTS = {"all": (0, 1, 2), "nominal": (1,), "limits": (0, 2)}   # indices into vcc_points()


def sweep(cfgs: list[RomConfig], corners: list[str], periods: dict[str, float], jobs: int,
          points: str = "all", covering: str | None = None, netlist: str = "cdl") -> list[Readback]:
    """Every configuration at every corner and VCC point (VCC_POINTS), `jobs` ngspice runs at
    once (one thread each), every word (or the covering subset), on the CDL or the extraction
    (`netlist`); results in the order asked."""
    from concurrent.futures import ThreadPoolExecutor

    runs = [(cfg, c, vcc_points(cfg)[i]) for cfg in cfgs for c in corners for i in VCC_POINTS[points]]

    def one(r):
        reads = covering_vectors(plan(r[0]), covering) if covering else None
        period = periods.get(r[0].name) or default_period(r[1], netlist)
        return simulate(r[0], r[1], period, reads, vcc=r[2], netlist=netlist)

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, runs))


# --- searches: the shortest period, setup and hold, each a bisection of a fixed count of steps ----
def edge_vectors(p: Plan) -> list[Read]:
    """For A's setup and hold: a wake-up edge, then reads alternating between address 0 and the
    address that flips the most address bits and holds another word, so a late or early
    address shows on DOUT."""
    words = p.cfg.content.words
    other = max((a for a in range(p.cfg.words) if words[a] != words[0]), key=lambda a: (bin(a).count("1"), a))
    return [Read(1, other), Read(1, 0), Read(1, other), Read(1, 0), Read(1, other)]


def cs_vectors(p: Plan) -> list[Read]:
    """For CS's setup and hold: a wake-up edge, a read of 0, a read of another word (CS then
    falls: too soon and that read does not happen), an edge with CS low (CS too late and it
    reads address 0 again)."""
    other = edge_vectors(p)[0].address
    return [Read(1, other), Read(1, 0), Read(1, other), Read(0, 0)]


def period_vectors(p: Plan) -> list[Read]:
    """For the shortest period: the covering reads when they show a read that did not happen,
    i.e. at least two compared reads and each a word other than the one before it (rom16x4, the
    64x16 images); else edge_vectors (rom4x1's one wordline gives a single read, which a macro
    too slow to read at all can pass with DOUT left from the wake-up edge)."""
    reads = covering_vectors(p)
    words = [p.cfg.content.words[r.address] for r in reads[1:]]
    if len(words) >= 2 and all(a != b for a, b in zip(words, words[1:])):
        return reads
    return edge_vectors(p)


SEARCHES = {   # name -> (vectors, the simulate() keywords for a value x and a period)
    "period": (period_vectors, lambda x, period: {"period": x}),
    "setup": (edge_vectors, lambda x, period: {"setup": x}),
    "hold": (edge_vectors, lambda x, period: {"setup": period - x}),
    "cs-setup": (cs_vectors, lambda x, period: {"setup_cs": x}),
    "cs-hold": (cs_vectors, lambda x, period: {"setup_cs": period - x}),
}


@dataclass
class Search:
    kind: str
    passing: float             # the smallest value found that reads every word
    failing: float             # the largest value found that does not
    steps: list[tuple[float, bool]]   # (value, every word right) in the order run


def search(cfg: RomConfig, kind: str, lo: float, hi: float, steps: int, corner: str = "typ",
           period: float = PERIOD, vcc: float | None = None, netlist: str = "cdl") -> Search:
    """Bisection of `steps` runs between lo (must fail) and hi (must pass); both ends are run
    first, so a range that does not bracket the limit is an error, not a result. A step passes
    when every compared read gives its word and is decided (SAE fired, every changing bit
    crossed)."""
    vectors, kw = SEARCHES[kind]
    reads = vectors(plan(cfg))

    def ok(x: float) -> bool:
        rb = simulate(cfg, corner, reads=reads, vcc=vcc, tag=f"_{kind}_{x * 1e12:.0f}ps", netlist=netlist,
                      **{"period": period, **kw(x, period)})
        return not rb.errors() and not rb.undecided()

    done = [(lo, ok(lo)), (hi, ok(hi))]
    if done[0][1] or not done[1][1]:
        raise ValueError(f"{kind}: {lo:g} s must fail and {hi:g} s must read every word, got {done}")
    for _ in range(steps):
        mid = (lo + hi) / 2
        good = ok(mid)
        done.append((mid, good))
        lo, hi = (lo, mid) if good else (mid, hi)
    return Search(kind, hi, lo, done)


def commit(report: Path | None = None) -> str:
    """HEAD, marked when tracked files other than the report being written differ from it."""
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    s = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode or s.returncode or not r.stdout.strip():
        why = (r.stderr or s.stderr).strip().splitlines()[:1] or ["no output"]
        raise RuntimeError(f"git in {ROOT} cannot name the commit of this run (exit {r.returncode or s.returncode}: "
                           f"{why[0]}); a report's figures name the run that made them")
    mine = report.resolve().relative_to(ROOT).as_posix() if report and report.resolve().is_relative_to(ROOT) else None
    dirty = [ln for ln in s.stdout.splitlines() if ln[3:] != mine]
    return r.stdout.strip() + (" (with uncommitted changes)" if dirty else "")


def table(rb: Readback) -> str:
    """One row per edge: the word expected and read, DL - REF at SAE per bit,
    the worst signed margin and the clock-to-DOUT of each bit that changes (r: rising, f: falling)."""
    digits = (rb.p.cfg.bits + 3) // 4
    lines = ["| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | "
             "clock-to-DOUT ps (bit: time) |", "|---|---|---|---|---|---|"]
    for w in rb.reads:
        if w.expected is None:
            lines.append(f"| {w.address} (wake-up) | - | {w.got:0{digits}X} | - | - | - |")
            continue
        ok = "" if w.got == w.expected else " **wrong**"
        if not w.cs:
            lines.append(f"| {w.address} (CS low) | {w.expected:0{digits}X} | {w.got:0{digits}X}{ok} | - | - | - |")
            continue
        if not math.isfinite(w.t_sae):
            lines.append(f"| {w.address} | {w.expected:0{digits}X} | {w.got:0{digits}X}{ok} | SAE never fired | - | - |")
            continue
        dl = " ".join(f"{d * 1e3:+.0f}" for d in w.dl_ref)
        cq = " ".join([*(f"{b}{'r' if (w.expected >> b) & 1 else 'f'}:{tc * 1e12:.0f}" for b, tc in sorted(w.t_cq.items())),
                       *(f"{b}: never" for b in w.no_cross)]) or "-"
        lines.append(f"| {w.address} | {w.expected:0{digits}X} | {w.got:0{digits}X}{ok} | {dl} | "
                     f"{min(w.margin) * 1e3:+.0f} | {cq} |")
    return "".join("\n" + ln for ln in lines)      # nothing at all without measures: the deck stays as it was


def summary(rb: Readback) -> str:
    words = rb.words
    bad = rb.errors()
    rise, fall, m = rb.t_cq(True), rb.t_cq(False), rb.margins
    held = [w for w in rb.reads if not w.cs]
    s = (f"{rb.p.name} at {rb.corner} (VDD {rb.vdd:g} V, VCC {rb.vcc:g} V, period {rb.period * 1e9:g} ns): "
         f"{sum(w not in bad for w in words)} of {len(words)} words read right")
    if held:
        s += f", {sum(w not in bad for w in held)} of {len(held)} CS-low edges kept DOUT"
    if m:
        s += f"; margin at SAE {min(m) * 1e3:+.0f}..{max(m) * 1e3:+.0f} mV"
    if rise or fall:
        s += "; clock-to-DOUT " + ", ".join(f"{name} {min(x) * 1e12:.0f}..{max(x) * 1e12:.0f} ps"
                                              for name, x in (("rise", rise), ("fall", fall)) if x)
    s += f"; CLK -> SAE {min(rb.t_sae) * 1e12:.0f}..{max(rb.t_sae) * 1e12:.0f} ps"
    e = {src: [w.energy[src] for w in words] for src in SUPPLIES}
    s += "; energy per read " + ", ".join(f"{src.upper()} {min(x) * 1e12:.2f}..{max(x) * 1e12:.2f} pJ" for src, x in e.items())
    idle = {src: rb.supply_current(src, 0) for src in SUPPLIES}
    if all(x is not None for x in idle.values()):
        s += "; idle (CS low) " + ", ".join(f"{src.upper()} {x * 1e6:.2f} uA" for src, x in idle.items())
    s += "; reading " + ", ".join(f"{src.upper()} {rb.supply_current(src, 1) * 1e6:.0f} uA" for src in SUPPLIES)
    s += "; " + ", ".join(f"{n.upper()} {lo:.3f}..{hi:.3f} V" for n, (lo, hi) in rb.bias.items())
    return s + f"; ngspice {rb.sim_seconds:.0f} s"


ROW_HEAD = ("| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | "
            "clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | "
            "VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |\n" + "|---" * 20 + "|")


def row(rb: Readback) -> str:
    """One line of the corner table: the figures of summary() in columns."""
    words, bad = rb.words, rb.errors()
    held = [w for w in rb.reads if not w.cs]
    m, rise, fall = rb.margins, rb.t_cq(True), rb.t_cq(False)

    def span(x: list[float], scale: float, fmt: str = ".0f") -> str:
        return f"{min(x) * scale:{fmt}}..{max(x) * scale:{fmt}}" if x else "-"

    def cur(src: str, cs: int) -> str:
        i = rb.supply_current(src, cs)
        return "-" if i is None else f"{i * 1e6:.{0 if cs else 2}f}"

    e = {src: [w.energy[src] for w in words] for src in SUPPLIES}
    cells = [rb.p.name, rb.corner, f"{rb.vdd:g}", f"{rb.vcc:g}", f"{rb.period * 1e9:g}",
             f"{sum(w not in bad for w in words)} / {len(words)}", f"{sum(w not in bad for w in held)} / {len(held)}",
             span(m, 1e3, "+.0f"), span(rise, 1e12), span(fall, 1e12), span(rb.t_sae, 1e12),
             span(e["vdd"], 1e12, ".2f"), span(e["vcc"], 1e12, ".2f"), cur("vdd", 1), cur("vcc", 1),
             cur("vdd", 0), cur("vcc", 0), span(list(rb.bias["vg"]), 1, ".2f"), span(list(rb.bias["vcl"]), 1, ".2f"),
             f"{rb.sim_seconds:.0f}"]
    return "| " + " | ".join(cells) + " |"


def leaf_netlists(specs: list[str], p: Plan) -> dict[str, Path]:
    """--leaf CELL=NETLIST: a leaf cell of this macro and a netlist file that defines it."""
    _, leaves = macro_cdl(p)
    out = {}
    for spec in specs:
        cell, sep, file = spec.partition("=")
        if not sep or not file:
            raise ValueError(f"--leaf {spec}: expected CELL=NETLIST")
        if cell not in leaves:
            raise ValueError(f"--leaf {spec}: {cell} is not a leaf cell of {p.name}")
        path = Path(file)
        text = path.read_text()
        if not re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s", text, re.M | re.I):
            raise ValueError(f"--leaf {spec}: {path} defines no .SUBCKT {cell}")
        out[cell] = path
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("config", type=Path, nargs="+", help="configuration(s); several need --sweep")
    ap.add_argument("--sweep", action="store_true", help="every corner of --corners at the VCC limits and nominal")
    ap.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=["typ", "slow", "fast"])
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (--sweep)")
    ap.add_argument("--vcc-points", choices=sorted(VCC_POINTS), default="all", help="--sweep: VCC points")
    ap.add_argument("--covering", nargs="?", const="all", choices=COVERING_ROWS,
                    help="the covering subset of reads only (one run or --sweep); lower / upper: its half rows")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    ap.add_argument("--netlist", choices=NETLISTS, default="cdl",
                    help="the macro's CDL, or its flat klayout-pex extraction (made once, kept under build/pex_macro/)")
    ap.add_argument("--period", type=float, help="CLK period (s; default: PERIOD on the CDL, PEX_PERIOD of the "
                    "corner on the extraction)")
    ap.add_argument("--vectors", type=Path, help="vector file (default: warm-up, then every address)")
    ap.add_argument("--probe", nargs="*", default=[], help="internal nets to keep in wave.txt as well")
    ap.add_argument("--vcc", type=float, help="read-path supply (V; default: the configuration's nominal)")
    ap.add_argument("--leaf", nargs="*", default=[], metavar="CELL=NETLIST",
                    help="simulate this netlist for the leaf cell instead of its CDL (a what-if, e.g. sim/variants/)")
    ap.add_argument("--search", choices=sorted(SEARCHES), help="bisect this limit instead of one read-back")
    ap.add_argument("--range", nargs=2, type=float, metavar=("FAIL", "PASS"), help="the search's ends (s)")
    ap.add_argument("--steps", type=int, default=5, help="bisection steps after the two ends")
    ap.add_argument("--report", type=Path, help="append the word table to this markdown file")
    a = ap.parse_args(argv)
    try:
        cfgs = [read_config(c) for c in a.config]
        cfg = cfgs[0]
        p = plan(cfg)
        reads = read_vectors(a.vectors, p) if a.vectors else covering_vectors(p, a.covering) if a.covering else None
        leaves = leaf_netlists(a.leaf, p)
    except (RomInputError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if len(cfgs) > 1 and not a.sweep:
        print("error: several configurations need --sweep", file=sys.stderr)
        return 2
    if leaves and (a.sweep or a.search):
        print("error: --leaf is for one read-back, not --sweep or --search", file=sys.stderr)
        return 2
    if a.sweep:
        try:
            rbs = sweep(cfgs, a.corners, {c.name: a.period for c in cfgs}, a.jobs, a.vcc_points, a.covering, a.netlist)
        except (SpiceError, ExtractionError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        undecided = [x for rb in rbs for x in rb.undecided()]
        if undecided:       # no figure of a run with a read that did not decide
            print("error: undecided reads: " + "; ".join(undecided), file=sys.stderr)
            return 1
        for rb in rbs:
            print(summary(rb))
        if a.report:
            with a.report.open("a") as f:
                what = ("the covering subset of reads" + ("" if a.covering == "all" else f" ({a.covering} half rows)")
                        if a.covering else "every word") + (", the flat extraction" if a.netlist == "pex" else "")
                f.write(f"\n{what}, VCC {a.vcc_points}, commit {commit(a.report)}:\n\n{ROW_HEAD}\n"
                        + "\n".join(row(rb) for rb in rbs) + "\n")
        return 1 if any(rb.errors() for rb in rbs) else 0
    if a.search:
        if not a.range:
            print("error: --search needs --range FAIL PASS", file=sys.stderr)
            return 2
        try:
            period = a.period or default_period(a.corner, a.netlist)
            r = search(cfg, a.search, *a.range, a.steps, a.corner, period, a.vcc, a.netlist)
        except (SpiceError, ExtractionError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        line = (f"{p.name} at {a.corner} (VDD {VDD[a.corner]:g} V, VCC {a.vcc or cfg.vcc_rp_nominal:g} V, "
                f"{a.netlist}, period {period * 1e9:g} ns): {a.search} {round(r.passing * 1e12)} ps reads every word, "
                f"{round(r.failing * 1e12)} ps does not ({len(r.steps)} runs: "      # round(): no '-0'
                + ", ".join(f"{round(x * 1e12)} {'ok' if g else 'fails'}" for x, g in r.steps) + ")")
        print(line)
        if a.report:
            with a.report.open("a") as f:
                f.write(f"\n{line}; commit {commit(a.report)}\n")
        return 0
    try:
        rb = simulate(cfg, a.corner, a.period or default_period(a.corner, a.netlist), reads, vcc=a.vcc, extra=tuple(a.probe), netlists=leaves,
                      tag="".join(f"_{Path(f).stem}" for f in leaves.values()), netlist=a.netlist)
    except (SpiceError, ExtractionError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(rb))
    if rb.undecided():
        print("error: undecided reads: " + "; ".join(rb.undecided()), file=sys.stderr)
        return 1
    print(summary(rb))
    print(row(rb))
    print(f"waveforms: {rb.wave}")
    if a.report:
        with a.report.open("a") as f:
            f.write(f"\n### {rb.p.name}, {rb.corner}, {a.netlist}, commit {commit(a.report)}\n\n{summary(rb)}\n\n{table(rb)}\n")
    return 1 if rb.errors() else 0


if __name__ == "__main__":
    sys.exit(main())
