"""ngspice runner for the benches in sim/: one deck per run directory, never a silent pass.

A bench is a template in sim/ filled with string.Template (``${name}``). `run_deck` writes the
deck into build/sim/<worker>/<run>/, converts every netlist the deck includes (a CDL by
default, a kpex-extracted netlist when the caller names one) into `<cell>.spice` beside it,
copies the kit's ngspice .spiceinit (OSDI models, model search path), runs ``ngspice -b`` and
parses the ``name = value`` lines that ``meas`` and ``echo`` print. It raises `SpiceError`,
naming the deck, when ngspice exits non-zero, prints an error or a failed measurement, or when a
value the caller asked for is missing or not finite.

CDL -> ngspice: the kit's MOS and HBT models are subcircuits (sg13_lv_nmos, npn13G2, ...), so
the CDL's ``M``/``Q`` device lines are prefixed with ``X`` and nothing else changes: node names,
sizes and the device order stay those of the file LVS compares.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import Iterable, Mapping

from guidedot import cache
from guidedot.tech import PDK_ROOT

ROOT = Path(__file__).resolve().parents[2]
SIM = ROOT / "sim"
CDL = ROOT / "views" / "cdl"
BUILD_SIM = ROOT / "build" / "sim"
MEMO = ROOT / "build" / "memo" / "spice"
NGSPICE_DIR = PDK_ROOT / "libs.tech" / "ngspice"
SPICEINIT = NGSPICE_DIR / ".spiceinit"
MODELS = NGSPICE_DIR / "models"


# --- corners --------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str          # section of cornerMOSlv.lib
    hbt: str          # section of cornerHBT.lib
    temp: float       # C
    dio: str          # section of cornerDIO.lib (schottky_nbl1; it has no mismatch section)
    res: str          # section of cornerRES.lib
    cap: str          # section of cornerCAP.lib

    def lib_lines(self, mismatch: bool = False) -> str:
        """Every kit corner library a cell netlist may need (MOS, HBT, Schottky, resistor, MIM
        cap); loading the unused ones costs ~0.1 s and keeps an extracted netlist that gains a
        kit resistor or capacitor from failing on a missing model."""
        sfx = "_mismatch" if mismatch else ""
        return "\n".join([f".lib cornerMOSlv.lib {self.mos}{sfx}", f".lib cornerHBT.lib {self.hbt}{sfx}",
                          f".lib cornerDIO.lib {self.dio}", f".lib cornerRES.lib {self.res}{sfx}",
                          f".lib cornerCAP.lib {self.cap}{sfx}"])


CORNERS = {
    "typ": Corner("typ", "mos_tt", "hbt_typ", 25.0, "dio_tt", "res_typ", "cap_typ"),
    "slow": Corner("slow", "mos_ss", "hbt_wcs", 125.0, "dio_ss", "res_wcs", "cap_wcs"),
    "fast": Corner("fast", "mos_ff", "hbt_bcs", -40.0, "dio_ff", "res_bcs", "cap_bcs"),
}

# Kit models that are subcircuits in ngspice (a CDL M/Q/R/C line naming one becomes an X line).
KIT_SUBCKTS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
    "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim",
    "schottky_nbl1", "dantenna", "dpantenna",
}


def simulator_inputs() -> list:
    """What every ngspice result here depends on besides its deck and netlists: the kit's model
    cards and OSDI models, its .spiceinit and the ngspice build. A committed result (a library, a
    report) records the digest of these with its own inputs, so a kit or simulator update shows."""
    r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    version = next((ln.strip("* ") for ln in r.stdout.splitlines() if "ngspice-" in ln), None)
    if r.returncode or version is None:
        raise SpiceError(f"`ngspice -v` (exit {r.returncode}) named no ngspice version: the digest of a "
                         "committed result needs the simulator's")
    files = sorted(p for d in (MODELS, NGSPICE_DIR / "osdi") for p in d.iterdir() if p.is_file())
    return [SPICEINIT, *files, version]


class SpiceError(RuntimeError):
    """A deck that did not run, or ran without giving a value it had to give."""


# --- netlists -------------------------------------------------------------------------------
def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def to_ngspice(text: str) -> str:
    """CDL (or extracted SPICE) -> ngspice: device lines naming a kit subcircuit get an X, and
    KLayout's `$` in net and device names (kpex: `\\$4`, `X$7`) becomes `_`, which ngspice's
    control language would otherwise take for a variable."""
    out = []
    for ln in _logical_lines(text):
        tok = ln.split()
        if tok and not tok[0].startswith("*"):
            ln = re.sub(r"\\?\$", "_", ln)
            tok = ln.split()
            if tok[0][0].upper() in "MQRCD" and any(t.lower() in KIT_SUBCKTS for t in tok[1:]):
                ln = "X" + ln
        out.append(ln)
    return "\n".join(out) + "\n"


@dataclass
class Device:
    name: str
    model: str
    nodes: list[str]
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device]
    insts: list[Device] = field(default_factory=list)   # X instances of subcircuits in the same text


def parse_subckt(text: str, name: str) -> Subckt:
    """The pins, kit devices and sub-instances of subcircuit `name` (text after to_ngspice)."""
    lines = _logical_lines(text)
    defined = {ln.split()[1].lower() for ln in lines if ln.lower().startswith(".subckt ")}
    pins: list[str] | None = None
    devs: list[Device] = []
    insts: list[Device] = []
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if tok[1].lower() == name.lower():
                pins = [t for t in tok[2:] if "=" not in t]
            continue
        if head == ".ends":
            if pins is not None:
                break
            continue
        if pins is None:
            continue
        idx = next((i for i, t in enumerate(tok[1:], 1) if t.lower() in KIT_SUBCKTS), None)
        if idx is None:
            plain = [t for t in tok[1:] if "=" not in t]
            if head.startswith("x") and plain and plain[-1].lower() in defined:
                insts.append(Device(tok[0], plain[-1].lower(), plain[:-1]))
            continue
        params = dict(t.split("=", 1) for t in tok[idx + 1:] if "=" in t)
        name_ = tok[0][1:] if tok[0][0] in "Xx" and tok[0][1:2].upper() in "MQRCD" else tok[0]
        devs.append(Device(name_, tok[idx].lower(), tok[1:idx], params))
    if pins is None:
        raise SpiceError(f"no .SUBCKT {name} in netlist")
    return Subckt(name, pins, devs, insts)


def netlist_path(cell: str, netlists: Mapping[str, Path] | None = None) -> Path:
    """The netlist file simulated for `cell`: the caller's (e.g. kpex output) or the CDL."""
    p = Path((netlists or {}).get(cell, CDL / f"{cell}.cdl"))
    if not p.is_file():
        raise SpiceError(f"netlist for {cell} not found: {p}")
    return p


def npn_terminals(cell: str, inst: str, conn: Mapping[str, str], text: str) -> list[tuple[str, str, str, str]]:
    """(device, collector, base, emitter) node names, as ngspice names them, of every npn in
    instance `inst` of `cell` (descending into sub-instances, e.g. a kpex wrapper); conn maps
    the cell's pins to the top-level nets. `text` is the netlist file as read (CDL or SPICE)."""
    text = to_ngspice(text)
    out: list[tuple[str, str, str, str]] = []

    def walk(sub: str, path: str, pinmap: dict[str, str]) -> None:
        sc = parse_subckt(text, sub)

        def node(n: str) -> str:
            n = n.lower()
            return pinmap.get(n, f"{path}.{n}")

        for d in sc.devices:
            if d.model.startswith("npn"):
                out.append((f"{path}.{d.name}".split(".", 1)[1], node(d.nodes[0]), node(d.nodes[1]), node(d.nodes[2])))
        for x in sc.insts:
            xpins = parse_subckt(text, x.model).pins
            walk(x.model, f"{path}.{x.name.lower()}", {p.lower(): node(n) for p, n in zip(xpins, x.nodes)})

    walk(cell, inst.lower(), {p.lower(): conn[p].lower() for p in parse_subckt(text, cell).pins})
    return out


# --- templates and runs ---------------------------------------------------------------------
def template(name: str, **values) -> str:
    """Fill sim/<name> (string.Template); a missing value is an error, not an empty string."""
    return Template((SIM / name).read_text()).substitute(**values)


_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_BAD = re.compile(r"error|failed|simulation interrupted|timestep too small|singular matrix|aborted"
                  r"|iteration limit|could not find|unknown subckt|no such vector", re.I)
# Convergence aids that ngspice reports as failed before trying the next one; a real failure of
# the operating point still prints an error / "aborted" line, which _BAD catches.
# A "singular matrix" warning during Newton iterations is followed by the same convergence aids.
_FALLBACK = re.compile(r"^\s*warning: ((dynamic |true )?(gmin|source) stepping failed\s*$"
                       r"|singular matrix:\s+check node)", re.I)


@dataclass
class Result:
    deck: Path
    values: dict[str, float]
    files: dict[str, Path] = field(default_factory=dict)   # data files the deck wrote (`keep`)
    seconds: float = 0.0       # ngspice's wall time when the deck ran (kept with the memo: a figure, never a limit)

    def __getitem__(self, k: str) -> float:
        return self.values[k]


def run_deck(run: str, deck: str, cells: Iterable[str] = (), netlists: Mapping[str, Path] | None = None,
             need: Iterable[str] = (), root: Path | None = None, keep: Iterable[str] = (),
             optional: Iterable[str] = ()) -> Result:
    """Write deck + netlists into root/run, run ngspice -b, return the parsed values.

    cells: the cells whose netlists the deck includes as `<cell>.spice`.
    netlists: cell -> netlist file to use instead of views/cdl/<cell>.cdl (e.g. kpex output).
    need: value names that must be present and finite.
    optional: `meas` names that may fail (a delay of a node that may never switch): absent from
    the values then. Any other failed measure is an error.
    keep: files the deck writes into its run folder (wrdata); kept beside the memo, so a bench
    that analyses waveforms gets them back when the run is not repeated (Result.files).
    """
    # Each test worker runs in its own folder (build/sim/<worker>/); inside it, a private
    # directory first (a bench may run the same deck name from several threads), renamed to
    # root/run when ngspice is done; if another thread holds that name, the private one stays.
    root = root or cache.run_root(BUILD_SIM)
    root.mkdir(parents=True, exist_ok=True)
    rdir = Path(tempfile.mkdtemp(prefix=f"{run}.", dir=root))
    # one thread per ngspice run (ngspice starts two OpenMP threads unless told otherwise)
    (rdir / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    for cell in cells:
        text = netlist_path(cell, netlists).read_text()
        (rdir / f"{cell}.spice").write_text(to_ngspice(text))
    dpath = rdir / "deck.sp"
    dpath.write_text(deck)
    # The same deck with the same netlists is simulated once (tests share benches); the values
    # are kept under build/memo/spice/ by the content of every file ngspice reads from rdir.
    h = hashlib.sha1()
    for f in sorted(rdir.iterdir()):
        h.update(f.name.encode() + b"\0" + f.read_bytes() + b"\0")
    memo = MEMO / f"{h.hexdigest()}.json"
    kept_dir = MEMO / h.hexdigest()
    keep = list(keep)
    with cache.locked(memo):
        if memo.is_file() and all((kept_dir / f).is_file() for f in keep):
            shutil.rmtree(rdir, ignore_errors=True)
            kept = json.loads(memo.read_text())
            result = _checked(Path(kept["deck"]), kept["values"], need)
            result.files = {f: kept_dir / f for f in keep}
            result.seconds = kept.get("seconds", 0.0)
            return result
        result = _simulate(run, rdir, root, need, optional)
        for f in keep:
            src = result.deck.parent / f
            if not src.is_file():
                raise SpiceError(f"{result.deck}: the deck wrote no {f}")
            kept_dir.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, kept_dir / f".{f}.tmp")
            (kept_dir / f".{f}.tmp").replace(kept_dir / f)
            result.files[f] = kept_dir / f
        tmp = memo.with_name(f".{memo.name}.{os.getpid()}.tmp")
        tmp.write_text(json.dumps({"deck": str(result.deck), "values": result.values, "seconds": result.seconds}))
        tmp.replace(memo)
    return result


# the two lines ngspice prints for a measure that found no crossing
_MEAS_FAILED = re.compile(r"^\s*(?:meas\s+\w+\s+(\S+)\s.*\bfailed!?|Error: measure\s+(\S+)\s.*)\s*$", re.I)


def _simulate(run: str, rdir: Path, root: Path, need: Iterable[str], optional: Iterable[str] = ()) -> Result:
    dpath = rdir / "deck.sp"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT.parent), PDK=PDK_ROOT.name,
               OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    t0 = time.perf_counter()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rdir, env=env, capture_output=True, text=True)
    seconds = time.perf_counter() - t0
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    (rdir / "ngspice.log").write_text(log)
    final = root / run
    shutil.rmtree(final, ignore_errors=True)
    try:
        rdir.rename(final)
        rdir = final
    except OSError:
        pass
    dpath = rdir / "deck.sp"
    may_fail = {k.lower() for k in optional}
    bad = [ln.strip() for ln in log.splitlines() if _BAD.search(ln) and not _FALLBACK.match(ln)
           and not ((m := _MEAS_FAILED.match(ln)) and (m.group(1) or m.group(2)).lower() in may_fail)]
    if p.returncode != 0 or bad:
        raise SpiceError(f"{dpath}: ngspice rc={p.returncode}; " + "; ".join(bad[:5] or log.splitlines()[-5:]))
    values: dict[str, float] = {}
    for ln in p.stdout.splitlines():
        m = _VALUE.match(ln)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    result = _checked(dpath, values, need)
    result.seconds = seconds
    return result


def _checked(dpath: Path, values: dict[str, float], need: Iterable[str]) -> Result:
    if "sim_done" not in values:
        raise SpiceError(f"{dpath}: the deck did not reach its end (no sim_done)")
    missing = [k for k in need if k.lower() not in values]
    if missing:
        raise SpiceError(f"{dpath}: missing values {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    nonfinite = [k for k in need if not math.isfinite(values[k.lower()])]
    if nonfinite:
        raise SpiceError(f"{dpath}: non-finite values {nonfinite[:8]}")
    return Result(dpath, values)


def run_many(jobs: list[dict], workers: int | None = None) -> list[Result]:
    """run_deck over a list of keyword dicts, in parallel processes (threads wait on ngspice)."""
    # the cores this process may use (taskset, CI on 2 cores), not the machine's
    workers = workers or max(1, min(len(jobs), int(os.environ.get("SIM_JOBS", len(os.sched_getaffinity(0))))))
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda kw: run_deck(**kw), jobs))


# --- stimulus and loads ---------------------------------------------------------------------
def pwl(points: list[tuple[float, float]]) -> str:
    """PWL source text from (time s, value V) points; repeated times are nudged by 1 fs."""
    out, last = [], -1.0
    for t, v in points:
        t = max(t, last + 1e-15)
        out.append(f"{t:.6g} {v:.6g}")
        last = t
    return "pwl(" + " ".join(out) + ")"


def steps(levels: list[float], times: list[float], edge: float) -> str:
    """Piecewise-constant waveform: levels[i] from times[i] on, edges of `edge` seconds."""
    pts = [(0.0, levels[0])]
    for t, a, b in zip(times[1:], levels, levels[1:]):
        if a != b:
            pts += [(t, a), (t + edge, b)]
    return pwl(pts)


# Wordline per column (estimate, see reports/safety.md): Metal3 0.2 um wide, 0.96 um long.
# kpex's SG13G2 tech: Metal3 area 11.994 aF/um^2 and fringe 31.352 aF/um to substrate; over the
# Metal2 bitline crossing (0.2 x 0.2 um) overlap 67.225 aF/um^2, side-overlaps 49.537 + 36.907
# aF/um; sheet resistance 88 mOhm/sq. The gate of the bit's 0.36/0.13 sg13_lv_nmos is measured
# by sim/gatecap.sp (guidedot.bench.sizing.gate_cap) and added by the caller.
M3_W, COL_L = 0.20, 0.96
WIRE_C_COL = (M3_W * COL_L * 11.994 + 2 * COL_L * 31.352
              + M3_W * M3_W * 67.225 + 2 * M3_W * 49.537 + 2 * M3_W * 36.907) * 1e-18
WIRE_R_COL = 0.088 * COL_L / M3_W


def row_load(node: str, ncol: int, c_gate: float, segs: int = 8, tag: str = "wl") -> str:
    """An RC ladder for a wordline of ncol columns (wire + bit-cell gates), driven at `node`."""
    segs = min(segs, ncol)
    r = WIRE_R_COL * ncol / segs
    c = (WIRE_C_COL + c_gate) * ncol / segs
    lines, prev = [], node
    for i in range(segs):
        n = f"{tag}_{i + 1}"
        lines += [f"R{tag}{i} {prev} {n} {r:.4g}", f"C{tag}{i} {n} 0 {c:.4g}"]
        prev = n
    return "\n".join(lines)


def rc_load(node: str, r: float = 200.0, c: float = 60e-15, tag: str = "wl") -> str:
    return f"R{tag} {node} {tag}_end {r:g}\nC{tag} {tag}_end 0 {c:.4g}"


_GATE_CAP: dict[tuple[str, float], float] = {}


def gate_cap(corner: str = "typ", vdd: float = 1.2) -> float:
    """Gate capacitance (F) of the bit cell's 0.36/0.13 access nmos, measured by sim/gatecap.sp."""
    key = (corner, vdd)
    if key not in _GATE_CAP:
        c = CORNERS[corner]
        deck = template("gatecap.sp", libs=c.lib_lines(), temp=c.temp, vdd=vdd)
        r = run_deck(f"gatecap_{corner}_{vdd:g}_{os.getpid()}", deck, need=["c_gate"])
        _GATE_CAP[key] = r["c_gate"]
    return _GATE_CAP[key]
