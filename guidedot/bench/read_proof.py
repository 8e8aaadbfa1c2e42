"""The macro's long read-backs kept by digest (guidedot.bench.proof): `make read-proof` reads each
group's covering reads from the macro's pins (guidedot.bench.macro_read), one part per compared
read, and writes reports/read_proof.md with the run, the inputs digest and every read's figures.

A part is two clock edges: a wake-up edge on the read that comes before it in the covering
sequence, then the compared read; so each read follows the same read as in one long run, and any
read can be made again alone. A group is one gate: every read gives its word, and the least
margin of the stored 0s and of the stored 1s at the SAE instant is at least N_SIGMA sigma
(guidedot.bench.sense_margin: the sense amp's offset and REF's spread from their Monte Carlo, and
the spread of REF at SAE over the group's reads).

CI (tests 14 and 16) checks that the report's digest is today's, checks every read and group of
it against the gate, and makes again the parts that decide it (deciding_parts: per group,
the part of each side's least margin), whose figures must equal the report's (TOL)."""
from __future__ import annotations

import argparse
import math
import statistics as st
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from guidedot.bench import macro_read as M
from guidedot.bench import proof
from guidedot.bench import sense_margin as S

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "reports" / "read_proof.md"
COMMAND = "make read-proof"
MC_SAMPLES = 100          # per sigma term and corner, seeds 1..N
# the corners whose sigma terms the report keeps: the groups' and rom16x4's covering reads at slow (test_14)
SIGMA_CORNERS = ("typ", "slow")
MC_RERUN = 3              # CI makes the first samples of each term again and compares them (sense_sigma)
# a rerun read against its report row: mV (margins, REF) and ps (CLK -> SAE, clock-to-DOUT);
# ngspice on the same deck gives the same numbers, so this is rounding, far under a factor of 2
TOL_MV, TOL_PS = 1.0, 1.0


@dataclass(frozen=True)
class Part:
    case: str              # tests/cases/<case>.yaml
    corner: str
    netlist: str           # cdl | pex
    period: float          # s
    before: int            # the wake-up edge's address: the read before this one in the covering sequence
    address: int           # the compared read

    @property
    def reads(self) -> list[M.Read]:
        return [M.Read(1, self.before), M.Read(1, self.address)]

    @property
    def key(self) -> tuple:
        return (self.case, self.corner, self.netlist, self.before, self.address)


@dataclass(frozen=True)
class Group:
    name: str
    parts: tuple[Part, ...]


def cfg(case: str):
    from guidedot.rom.config import read_config

    return read_config(CASES / f"{case}.yaml")


def covering_parts(case: str, corner: str, netlist: str, period: float, rows: str = "all") -> tuple[Part, ...]:
    from guidedot.rom.plan import plan

    v = M.covering_vectors(plan(cfg(case)), rows)
    return tuple(Part(case, corner, netlist, period, a.address, b.address) for a, b in zip(v, v[1:]))


GROUPS = (
    # the 64x16 on its CDL: the checkerboard's lower half rows and the address image's upper ones
    # (together every wordline; the checkerboard: every amp reads both values)
    Group("64x16 CDL typ", covering_parts("rom64x16_checker", "typ", "cdl", 3e-9, "lower")
          + covering_parts("rom64x16_address", "typ", "cdl", 3e-9, "upper")),
    # flat-extracted: 16-row bitlines, every stored 0 between two stored 1s (both neighbours discharge)
    Group("64x4 adverse extracted typ", covering_parts("rom64x4_adverse", "typ", "pex", M.PEX_PERIOD["typ"])),
    # the same pattern with one amp: the extraction CI makes (kpex of the 64x4 is the longest chain of a run)
    Group("64x1 adverse extracted typ", covering_parts("rom64x1_adverse", "typ", "pex", M.PEX_PERIOD["typ"])),
)


def group(name: str) -> Group:
    found = [g for g in GROUPS if g.name == name]
    if not found:
        raise KeyError(f"no read-proof group {name!r}")
    return found[0]


# --- one part ---------------------------------------------------------------------------------
@dataclass
class ReadFigures:
    """One compared read as the report states it (mV, ps)."""
    group: str
    case: str
    corner: str
    netlist: str
    period_ns: float
    before: int
    address: int
    expected: int
    got: int
    least0: float | None       # least margin of the bits that store 0 (None: the word has none)
    least1: float | None
    ref_mv: float              # REF at the SAE instant
    t_sae_ps: float
    t_cq_ps: dict[str, float]  # '<bit><r|f>' -> clock-to-DOUT of each bit that changed

    @property
    def key(self) -> tuple:
        return (self.case, self.corner, self.netlist, self.before, self.address)


def simulate_part(part: Part, tag: str = "", extraction: Path | None = None) -> M.Readback:
    """The part's two edges read from the macro's pins (extraction: another flat extraction to
    read, such as a test's damaged copy, named by `tag`)."""
    return M.simulate(cfg(part.case), part.corner, period=part.period, reads=part.reads, netlist=part.netlist,
                      tag=tag, extraction=extraction)


def run_part(g: Group, part: Part) -> ReadFigures:
    """Simulate one part; its compared read's figures."""
    return figures(g, part, simulate_part(part))


def figures(g: Group, part: Part, rb: M.Readback) -> ReadFigures:
    words = rb.words
    if len(words) != 1:
        raise M.UndecidedRead(f"{part.key}: {len(words)} compared reads in a part of one")
    bad = rb.undecided()
    if bad:
        raise M.UndecidedRead(f"{part.key}: " + "; ".join(bad))
    w = words[0]
    sides: dict[int, float] = {}
    for b, m in enumerate(w.margin):
        s = (w.expected >> b) & 1
        sides[s] = min(sides.get(s, m), m)
    return ReadFigures(g.name, part.case, part.corner, part.netlist, part.period * 1e9, part.before, part.address,
                       w.expected, w.got, _mv(sides.get(0)), _mv(sides.get(1)), w.ref_at_sae * 1e3, w.t_sae * 1e12,
                       {f"{b}{'r' if (w.expected >> b) & 1 else 'f'}": tc * 1e12 for b, tc in sorted(w.t_cq.items())})


def _mv(v: float | None) -> float | None:
    return None if v is None else v * 1e3


# --- the gate ---------------------------------------------------------------------------------
@dataclass
class Verdict:
    group: str
    reads: int
    wrong: int
    least0: float          # mV
    least1: float
    pattern: float         # mV: spread of REF at SAE over the group's reads
    sigma: float           # mV
    short: list[str]       # what misses the gate, one line each


def least_of_side(rows: list[ReadFigures], side: int) -> ReadFigures:
    """The read with the least margin of that side (0: stored 0s, 1: stored 1s); an error if no
    read has a bit of that side."""
    have = [r for r in rows if (r.least0 if side == 0 else r.least1) is not None]
    if not have:
        raise ValueError(f"no read with a stored {side} among {len(rows)}")
    return min(have, key=lambda r: r.least0 if side == 0 else r.least1)


def judge(name: str, rows: list[ReadFigures], sa_mv: float, ref_mv: float, n_sigma: float = S.N_SIGMA,
          pattern_mv: float | None = None) -> Verdict:
    """The gate on a group's reads: every word right, each side's least margin at least n_sigma
    sigma, sigma from the amp's and REF's terms and the spread of REF at SAE over the reads
    (or pattern_mv, the full run's, when `rows` are a rerun part of it)."""
    if not rows:
        raise ValueError(f"{name}: no read to judge")
    for r in rows:
        for x in (r.least0, r.least1, r.ref_mv, r.t_sae_ps):
            if x is not None and not math.isfinite(x):
                raise ValueError(f"{name}: read of address {r.address}: a figure is not a number")
    if pattern_mv is None:
        if len(rows) < 2:
            raise ValueError(f"{name}: {len(rows)} read(s), a spread of REF needs two")
        pattern_mv = st.stdev(r.ref_mv for r in rows)
    sigma = S.Budget(sa_mv, ref_mv, pattern_mv).sigma
    lo0, lo1 = least_of_side(rows, 0), least_of_side(rows, 1)
    wrong = [r for r in rows if r.got != r.expected]
    short = [f"{r.case} address {r.address}: read {r.got:X}, expected {r.expected:X}" for r in wrong]
    for side, r in ((0, lo0), (1, lo1)):
        m = r.least0 if side == 0 else r.least1
        if not m >= n_sigma * sigma:
            short.append(f"{S.SIDES[side]}: {r.case} address {r.address} {m:+.1f} mV < {n_sigma:g} x {sigma:.1f} mV")
    return Verdict(name, len(rows), len(wrong), lo0.least0, lo1.least1, pattern_mv, sigma, short)


def deciding_parts(g: Group, rows: list[ReadFigures]) -> list[Part]:
    """The parts that decide the group's gate: the part of the least stored-0 margin and that of
    the least stored-1 margin (one part when one read holds both)."""
    by_key = {p.key: p for p in g.parts}
    mine = [r for r in rows if r.group == g.name]
    return list(dict.fromkeys(by_key[least_of_side(mine, side).key] for side in (0, 1)))


# --- the report -------------------------------------------------------------------------------
SIGMA_HEAD = "Sigma terms"
SIGMA_COLS = ("corner", "samples", "REF nominal V", "sense amp sigma mV", "REF sigma mV")
SAMPLE_HEAD = "Sigma samples"
SAMPLE_COLS = ("corner", "seed", "sense amp offset mV", "REF mV")
GROUP_HEAD = "Groups"
GROUP_COLS = ("group", "reads", "wrong words", "least margin stored 0 mV", "least margin stored 1 mV",
              "REF spread over the reads mV", "sigma mV", "stored 0 in sigma", "stored 1 in sigma")
READ_HEAD = "Reads"
READ_COLS = ("group", "macro", "corner", "netlist", "period ns", "read before", "address", "expected", "read",
             "least margin stored 0 mV", "least margin stored 1 mV", "REF at SAE mV", "CLK -> SAE ps",
             "clock-to-DOUT ps (bit: time)")


def inputs_digest(groups=GROUPS, samples: int = MC_SAMPLES) -> str:
    """sha1 of what the report's figures are made from: the bench code and decks, each macro's
    CDL as the bench writes it and its leaf CDLs (CDL parts) or its extraction key (the layout
    written the same for the same drawing, its CDL, kpex's version: macro_read.pex_key), the
    sense amp's layout and CDL (its offset Monte Carlo runs on its extraction), the reference
    column's CDLs (REF's), the parts, the sample count and corners, the kit's models and ngspice."""
    from guidedot.bench import periph, refmc, spice
    from guidedot.cache import pex_inputs, run_root
    from guidedot.rom.plan import plan

    code = [Path(__file__), Path(M.__file__), Path(S.__file__), Path(spice.__file__), Path(refmc.__file__),
            Path(periph.__file__), Path(proof.__file__), *(ROOT / "sim" / f for f in ("macro_read.sp", "ref_mc.sp", "sa_offset.sp"))]
    items: list = [*code, repr([(g.name, [p.key + (p.period,) for p in g.parts]) for g in groups]), samples,
                   SIGMA_CORNERS]
    cdl = ROOT / "views" / "cdl"
    items += [cdl / f"{c}.cdl" for c in refmc.CELLS]         # REF's Monte Carlo runs on their CDLs
    for case, netlist in dict.fromkeys((p.case, p.netlist) for g in groups for p in g.parts):
        c = cfg(case)
        items += [c.path, c.content.path]
        if netlist == "cdl":
            text, leaves = M.macro_cdl(plan(c))
            items += [text, *(cdl / f"{leaf}.cdl" for leaf in leaves)]
        else:
            items.append(M.pex_key(c, run_root(ROOT / "build" / "readback") / "macro")[2])
    items += [*pex_inputs(["gd_senseamp"]), *spice.simulator_inputs()]
    return proof.digest(items)


def _fmt(x: float | None) -> str:
    return "-" if x is None else f"{x:+.1f}"


def read_row(r: ReadFigures, digits: int) -> str:
    cq = " ".join(f"{k}:{v:.1f}" for k, v in r.t_cq_ps.items()) or "-"
    return (f"| {r.group} | {r.case} | {r.corner} | {r.netlist} | {r.period_ns:g} | {r.before} | {r.address} | "
            f"{r.expected:0{digits}X} | {r.got:0{digits}X} | {_fmt(r.least0)} | {_fmt(r.least1)} | {r.ref_mv:.1f} | "
            f"{r.t_sae_ps:.1f} | {cq} |")


@dataclass
class Terms:
    """One corner's sigma terms (mV) and the samples they are the spread of (seeds 1..N)."""
    nominal: float            # REF with the nominal models (V): the level the amp's offset is found at
    sa: list[float]           # the sense amp's offset per sample (mV)
    ref: list[float]          # REF per sample (mV)

    @property
    def sa_sigma(self) -> float:
        return st.stdev(self.sa)

    @property
    def ref_sigma(self) -> float:
        return st.stdev(self.ref)


def sigma_terms(corner: str, n: int = MC_SAMPLES) -> Terms:
    """The corner's terms from n samples (guidedot.bench.sense_margin, refmc)."""
    from guidedot.bench import refmc

    r = refmc.ref_spread(n, corner)
    off = S.sa_samples(n, corner, r.nominal)
    return Terms(r.nominal, [x * 1e3 for x in off.samples], [x * 1e3 for x in r.samples])


def write_report(path: Path, digest: str, run: str, terms: dict[str, Terms],
                 rows: dict[str, list[ReadFigures]], verdicts: list[Verdict]) -> None:
    intro = ("Each read is one part: a wake-up edge on the read before it in the covering sequence, then the "
             "compared read (guidedot/bench/read_proof.py). The gate per group: every word right and the least "
             f"margin of each side at least {S.N_SIGMA} sigma at the SAE instant. Margins in mV, signed to the "
             "stored bit; sigma from the sense amp's offset and REF's Monte Carlo (" f"{MC_SAMPLES} samples, seeds "
             f"1..{MC_SAMPLES}) and the spread of REF at SAE over the group's reads. CI checks this digest, "
             "every row, and makes again the parts that decide each group (tests 14 and 16).")
    out = [proof.head("The macro's long read-backs, kept by digest", COMMAND, run, digest, intro)]
    out += [f"## {SIGMA_HEAD}", "", "| " + " | ".join(SIGMA_COLS) + " |", "|---" * len(SIGMA_COLS) + "|"]
    out += [f"| {c} | {len(t.sa)} | {t.nominal:.6f} | {t.sa_sigma:.4f} | {t.ref_sigma:.4f} |" for c, t in terms.items()]
    out += ["", f"## {SAMPLE_HEAD}", "", "| " + " | ".join(SAMPLE_COLS) + " |", "|---" * len(SAMPLE_COLS) + "|"]
    out += [f"| {c} | {k + 1} | {a:+.4f} | {r:.4f} |" for c, t in terms.items() for k, (a, r) in enumerate(zip(t.sa, t.ref))]
    out += ["", f"## {GROUP_HEAD}", "", "| " + " | ".join(GROUP_COLS) + " |", "|---" * len(GROUP_COLS) + "|"]
    out += [f"| {v.group} | {v.reads} | {v.wrong} | {v.least0:+.1f} | {v.least1:+.1f} | {v.pattern:.2f} | "
            f"{v.sigma:.2f} | {v.least0 / v.sigma:.2f} | {v.least1 / v.sigma:.2f} |" for v in verdicts]
    out += ["", f"## {READ_HEAD}", "", "| " + " | ".join(READ_COLS) + " |", "|---" * len(READ_COLS) + "|"]
    for g in GROUPS:
        for r in rows.get(g.name, []):
            out.append(read_row(r, (cfg(r.case).bits + 3) // 4))
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(path)


def _side(cell: str, where: str) -> float | None:
    return None if cell == "-" else proof.number(cell, where)


def report_terms(path: Path = REPORT) -> dict[str, Terms]:
    """corner -> Terms as the report states them: every corner of SIGMA_CORNERS, MC_SAMPLES samples
    of seeds 1..N each, and each stated sigma the spread of its samples."""
    stated = {}
    for i, r in enumerate(proof.table(path, SIGMA_HEAD, SIGMA_COLS)):
        where = f"{path} {SIGMA_HEAD} row {i + 1}"
        stated[r["corner"]] = (proof.number(r["samples"], where), proof.number(r["REF nominal V"], where),
                               proof.number(r["sense amp sigma mV"], where), proof.number(r["REF sigma mV"], where))
    samples: dict[str, list[tuple[int, float, float]]] = {}
    for i, r in enumerate(proof.table(path, SAMPLE_HEAD, SAMPLE_COLS)):
        where = f"{path} {SAMPLE_HEAD} row {i + 1}"
        samples.setdefault(r["corner"], []).append((int(proof.number(r["seed"], where)),
                                                    proof.number(r["sense amp offset mV"], where),
                                                    proof.number(r["REF mV"], where)))
    out = {}
    for corner in SIGMA_CORNERS:
        if corner not in stated or corner not in samples:
            raise proof.ProofError(f"{path}: no sigma terms or samples at {corner}")
        n, nominal, sa, ref = stated[corner]
        got = samples[corner]
        if n != MC_SAMPLES or [x[0] for x in got] != list(range(1, MC_SAMPLES + 1)):
            raise proof.ProofError(f"{path}: {corner}: {len(got)} samples of seeds {got[0][0]}..{got[-1][0]}, "
                                   f"stated {n:g}; the bench takes seeds 1..{MC_SAMPLES}")
        t = Terms(nominal, [x[1] for x in got], [x[2] for x in got])
        for name, want, have in (("sense amp", sa, t.sa_sigma), ("REF", ref, t.ref_sigma)):
            if not abs(want - have) <= 0.0051:
                raise proof.ProofError(f"{path}: {corner}: {name} sigma stated {want} mV, its samples give {have:.4f}")
        out[corner] = t
    extra = sorted(set(stated) - set(SIGMA_CORNERS))
    if extra:
        raise proof.ProofError(f"{path}: sigma terms at corners the bench does not keep: {extra}")
    return out


def report_reads(path: Path = REPORT) -> list[ReadFigures]:
    out = []
    for i, r in enumerate(proof.table(path, READ_HEAD, READ_COLS)):
        where = f"{path} {READ_HEAD} row {i + 1}"
        try:
            exp, got = int(r["expected"], 16), int(r["read"], 16)
        except ValueError:
            raise proof.ProofError(f"{where}: a word that is not hexadecimal") from None
        cq: dict[str, float] = {}
        if r["clock-to-DOUT ps (bit: time)"] != "-":
            for tok in r["clock-to-DOUT ps (bit: time)"].split():
                k, _, v = tok.partition(":")
                if not k[:-1].isdigit() or k[-1] not in "rf":
                    raise proof.ProofError(f"{where}: clock-to-DOUT entry '{tok}' is not <bit><r|f>:<ps>")
                cq[k] = proof.number(v, where)
        least0, least1 = _side(r["least margin stored 0 mV"], where), _side(r["least margin stored 1 mV"], where)
        bits = cfg(r["macro"]).bits
        for side, m in ((0, least0), (1, least1)):
            has = any(((exp >> b) & 1) == side for b in range(bits))
            if has != (m is not None):
                raise proof.ProofError(f"{where}: the word {exp:X} {'has' if has else 'has no'} stored {side} "
                                       f"but its margin is {'-' if m is None else m}")
        out.append(ReadFigures(r["group"], r["macro"], r["corner"], r["netlist"], proof.number(r["period ns"], where),
                               int(proof.number(r["read before"], where)), int(proof.number(r["address"], where)),
                               exp, got, least0, least1, proof.number(r["REF at SAE mV"], where),
                               proof.number(r["CLK -> SAE ps"], where), cq))
    return out


def report_problems(path: Path = REPORT, groups=GROUPS) -> list[str]:
    """What keeps the report from proving its groups: a part of the code's groups with no row or
    with two, a row of no part, a group whose reads miss the gate (with the report's sigma
    terms), or a group row that is not what its reads give."""
    rows, terms = report_reads(path), report_terms(path)
    stated = {r["group"]: r for r in proof.table(path, GROUP_HEAD, GROUP_COLS)}
    bad = []
    for g in groups:
        keys = [p.key for p in g.parts]
        mine = [r for r in rows if r.group == g.name]
        got = [r.key for r in mine]
        bad += [f"{g.name}: no row of part {k}" for k in keys if k not in got]
        bad += [f"{g.name}: a row of no part of it: {k}" for k in got if k not in keys]
        bad += [f"{g.name}: part {k} stated {got.count(k)} times" for k in set(got) if got.count(k) > 1]
        if not mine:
            continue
        corner = g.parts[0].corner
        if corner not in terms:
            bad.append(f"{g.name}: no sigma terms at {corner}")
            continue
        try:
            v = judge(g.name, mine, terms[corner].sa_sigma, terms[corner].ref_sigma)
        except ValueError as e:           # too few reads, a side no read has, a figure not a number
            bad.append(f"{g.name}: no verdict ({e})")
            continue
        bad += [f"{g.name}: {s}" for s in v.short]
        s = stated.get(g.name)
        if s is None:
            bad.append(f"{g.name}: no group row")
            continue
        where = f"{path} {GROUP_HEAD} {g.name}"
        for col, want, tol in (("reads", v.reads, 0), ("wrong words", v.wrong, 0),
                               ("least margin stored 0 mV", v.least0, 0.051), ("least margin stored 1 mV", v.least1, 0.051),
                               ("REF spread over the reads mV", v.pattern, 0.006), ("sigma mV", v.sigma, 0.006)):
            if abs(proof.number(s[col], where) - want) > tol:
                bad.append(f"{g.name}: group row's {col} {s[col]}, its reads give {want:.2f}")
    known = {g.name for g in (*GROUPS, *groups)}        # a subset checks its groups; no row may be of none
    bad += [f"a row of no group: {r.group}" for r in rows if r.group not in known]
    return bad


def mismatches(stated: ReadFigures, got: ReadFigures) -> list[str]:
    """Figures of a rerun read that differ from the report's row past TOL (or in their words)."""
    bad = []
    if (stated.key, stated.expected, stated.got) != (got.key, got.expected, got.got):
        bad.append(f"read: report {stated.key} {stated.expected:X}/{stated.got:X}, rerun {got.key} {got.expected:X}/{got.got:X}")
    for name, a, b, tol in (("stored 0 margin", stated.least0, got.least0, TOL_MV),
                            ("stored 1 margin", stated.least1, got.least1, TOL_MV),
                            ("REF at SAE", stated.ref_mv, got.ref_mv, TOL_MV),
                            ("CLK -> SAE", stated.t_sae_ps, got.t_sae_ps, TOL_PS)):
        if (a is None) != (b is None) or (a is not None and not abs(a - b) <= tol):
            bad.append(f"{name}: report {a}, rerun {b}")
    if set(stated.t_cq_ps) != set(got.t_cq_ps):
        bad.append(f"DOUT bits that moved: report {sorted(stated.t_cq_ps)}, rerun {sorted(got.t_cq_ps)}")
    else:
        bad += [f"clock-to-DOUT {k}: report {v}, rerun {got.t_cq_ps[k]:.1f}" for k, v in stated.t_cq_ps.items()
                if not abs(v - got.t_cq_ps[k]) <= TOL_PS]
    return bad


# --- the command ------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (one thread each)")
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--extract", metavar="CASE", help="only make the flat extraction of tests/cases/CASE.yaml "
                    "(kept as pex_macro keeps it: `make test` starts CI's at once, its longest chain)")
    a = ap.parse_args(argv)
    if a.extract:
        print(M.pex_macro(cfg(a.extract)))
        return 0
    t0 = time.time()
    digest = inputs_digest()
    terms = {corner: sigma_terms(corner) for corner in SIGMA_CORNERS}
    for g in GROUPS:                     # the extractions first, one at a time (each is one long kpex)
        for case in dict.fromkeys(p.case for p in g.parts if p.netlist == "pex"):
            M.pex_macro(cfg(case))
    jobs = [(g, p) for g in GROUPS for p in g.parts]
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        done = list(ex.map(lambda gp: run_part(*gp), jobs))
    rows: dict[str, list[ReadFigures]] = {}
    for (g, _), f in zip(jobs, done):
        rows.setdefault(g.name, []).append(f)
    verdicts = [judge(g.name, rows[g.name], terms[g.parts[0].corner].sa_sigma, terms[g.parts[0].corner].ref_sigma)
                for g in GROUPS]
    write_report(a.report, digest, M.commit(a.report), terms, rows, verdicts)
    short = [f"{v.group}: {s}" for v in verdicts for s in v.short]
    for v in verdicts:
        print(f"{v.group}: {v.reads} reads, {v.wrong} wrong, least stored 0 {v.least0:+.1f} mV "
              f"({v.least0 / v.sigma:.1f} sigma), stored 1 {v.least1:+.1f} mV ({v.least1 / v.sigma:.1f} sigma)")
    print(f"{a.report} ({time.time() - t0:.0f} s)")
    if short:
        print("error: " + "\n  ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
