"""The macro after extraction (guidedot.bench.macro_read --netlist pex): the flat klayout-pex
extraction of a macro whose bitlines are as long as the 64x16's (16 wordlines), holding the
adverse pattern (every stored 0 between two stored 1s on its wordline, so both neighbouring
bitlines discharge while it is sensed), read from its pins at typ.

Every covering read of rom64x4_adverse and of rom64x1_adverse (the same pattern with one amp) is
kept by digest in reports/read_proof.md (`make read-proof`, guidedot.bench.read_proof;
tests/test_14_macro_corners.py checks the whole report). CI extracts rom64x1_adverse: the kpex of
rom64x4_adverse alone is the longest chain of a run (about 20 minutes of one core, against about
15: the decoder and control dominate kpex's time, not the array). Here:
(a) the report's digest is today's and the group passes the gate;
(b) the parts that decide the gate (the read of the least stored-0 margin, a 0 between two
    discharging neighbours, and that of the least stored-1 margin) are made again on the
    extraction: each gives its word, equals its report row (read_proof.TOL) and each side clears
    6 sigma of the combined offset (sigma: tests/conftest.py sense_sigma, and the report's REF spread
    over the group's reads);
(c) the bit cells' shield is in the extraction: each bitline's coupling to its neighbour is under
    1 fF (2.0 fF without it);
(d) a deliberate test bug: a copy of the extraction with the pre-shield coupling put back around
    the bitline of the least stored-0 margin: that read falls short of the gate while the design's
    same read clears it;
(e) extractions that cannot be simulated as the layout are refused: no capacitance, a pin gone,
    a line that is no element, no LVS database, kpex's LVS not matched, a probed net the
    extraction does not have.

The extraction is made once per run whatever the number of workers (macro_read.pex_key: the
layout's GDS is written the same for the same drawing; tests/test_12_macro.py)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import proof
from guidedot.bench import read_proof as R
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan
from guidedot.signoff import pexwrap

from conftest import ROOT
from faults import damaged
from faults.netlists import coupled_lines

GROUP = R.group("64x1 adverse extracted typ")
CFG = ROOT / "tests/cases" / f"{GROUP.parts[0].case}.yaml"
N_SIGMA = 6        # the gate docs/macro.md states; the bench's own constant is checked against it


@pytest.fixture(scope="module")
def cfg():
    return read_config(CFG)


@pytest.fixture(scope="module")
def extraction(cfg) -> Path:
    return M.pex_macro(cfg)


@pytest.fixture(scope="module")
def stated():
    """The group's reads as reports/read_proof.md states them, by part."""
    return {r.key: r for r in R.report_reads() if r.group == GROUP.name}


def _zero_lines(cfg, address: int) -> list[int]:
    """The data bitlines of the word's stored-0 bits (bit b, mux column address % 4: BL<4 b + col>)."""
    return [4 * b + address % 4 for b in range(cfg.bits) if not (cfg.content.words[address] >> b) & 1]


def _coupled_copy(cfg, extraction: Path, address: int, out: Path) -> Path:
    """Deliberate test bug: a copy of the extraction with 2.5 fF of pre-shield coupling from each
    stored-0 bitline of the word at `address` to each of its neighbouring data bitlines."""
    nets = {cfg.name: extraction}
    for line in _zero_lines(cfg, address):
        neighbours = tuple(f"BL{k}" for k in (line - 1, line + 1) if 0 <= k < 4 * cfg.bits)
        nets = damaged(cfg.name, coupled_lines(f"BL{line}", neighbours, 2.5), out / f"bl{line}", nets)
    return nets[cfg.name]


@pytest.fixture(scope="module")
def runs(cfg, extraction, stated, tmp_path_factory):
    """Side by side (the extraction and these reads are a run's longest chain): the deciding parts
    made again on the extraction, part -> (Readback, figures), and the part of the least stored-0
    margin on the coupled copy (_coupled_copy), (part, Readback)."""
    from concurrent.futures import ThreadPoolExecutor

    parts = R.deciding_parts(GROUP, list(stated.values()))
    zero = next(p for p in GROUP.parts if p.key == R.least_of_side(list(stated.values()), 0).key)
    bad_net = _coupled_copy(cfg, extraction, zero.address, tmp_path_factory.mktemp("coupled"))
    assert bad_net.read_text().startswith("* DELIBERATE TEST BUG")
    with ThreadPoolExecutor(len(parts) + 1) as ex:
        good = [ex.submit(R.simulate_part, part) for part in parts]
        bad = ex.submit(R.simulate_part, zero, f"_coupled_a{zero.address}", bad_net)
        rbs = [f.result() for f in good]
        return {part: (rb, R.figures(GROUP, part, rb)) for part, rb in zip(parts, rbs)}, (zero, bad.result())


@pytest.fixture(scope="module")
def rerun(runs):
    return runs[0]


def test_report_is_current_and_the_group_passes():
    proof.check_current(R.REPORT, R.inputs_digest())
    assert R.report_problems(groups=(GROUP,)) == []


def test_deciding_reads_give_their_words(rerun):
    for part, (rb, _) in rerun.items():
        print("\n" + M.summary(rb))
        assert rb.errors() == [], part


def test_deciding_reads_equal_the_report(rerun, stated):
    assert len(rerun) >= 1
    for part, (_, f) in rerun.items():
        assert R.mismatches(stated[part.key], f) == [], part


def _pattern_mv() -> float:
    row = next(r for r in proof.table(R.REPORT, R.GROUP_HEAD, R.GROUP_COLS) if r["group"] == GROUP.name)
    return proof.number(row["REF spread over the reads mV"], GROUP.name)


def _sigma_mv(sense_sigma) -> float:
    sa, ref = sense_sigma(GROUP.parts[0].corner)
    return S.Budget(sa * 1e3, ref * 1e3, _pattern_mv()).sigma


def test_both_sides_clear_six_sigma(rerun, sense_sigma):
    assert S.N_SIGMA == N_SIGMA
    sa, ref = sense_sigma(GROUP.parts[0].corner)
    v = R.judge(GROUP.name, [f for _, f in rerun.values()], sa * 1e3, ref * 1e3, N_SIGMA, pattern_mv=_pattern_mv())
    print(f"\nleast margin: stored 0 {v.least0:+.0f} mV ({v.least0 / v.sigma:.1f} sigma), "
          f"stored 1 {v.least1:+.0f} mV ({v.least1 / v.sigma:.1f} sigma), sigma {v.sigma:.1f} mV")
    assert v.short == []


def _coupling(netlist: Path) -> dict[tuple[str, str], float]:
    """fF between each two nets named BL<k> / BL<k+1> in a named extraction."""
    out: dict[tuple[str, str], float] = {}
    for ln in netlist.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][0] == "C" and all(re.fullmatch(r"BL\d+", n) for n in tok[1:3]):
            a, b = sorted(tok[1:3], key=lambda n: int(n[2:]))
            if int(b[2:]) == int(a[2:]) + 1:
                out[(a, b)] = out.get((a, b), 0.0) + pexwrap._farad(tok[3]) * 1e15
    return out


def test_shield_in_the_extraction(cfg, extraction):
    """Every pair of neighbouring data bitlines: coupled, and by less than 1 fF (2.0 fF without
    the shield over the same 16 rows)."""
    c = _coupling(extraction)
    pairs = [(f"BL{k}", f"BL{k + 1}") for k in range(4 * cfg.bits - 1)]
    assert sorted(c) == sorted(pairs), f"coupled pairs {sorted(c)}"
    assert max(c.values()) < 1.0, c


def test_coupling_put_back_fails_the_gate(cfg, runs, sense_sigma):
    """Deliberate test bug (_coupled_copy): 2.5 fF of pre-shield coupling put back in a copy of the
    extraction from each stored-0 bitline of the read of the least stored-0 margin to its
    neighbouring data bitlines, which both discharge in the adverse pattern: in the copy that
    read's stored 0 falls short of the gate; the design's same read clears it."""
    rerun, (part, bad) = runs
    good = rerun[part][0].words[0]
    (short,) = bad.words
    zeros = [b for b in range(cfg.bits) if not (cfg.content.words[part.address] >> b) & 1]
    assert zeros and [4 * b + part.address % 4 for b in zeros] == _zero_lines(cfg, part.address)
    sigma = _sigma_mv(sense_sigma)
    least_good, least_bad = min(good.margin[b] for b in zeros) * 1e3, min(short.margin[b] for b in zeros) * 1e3
    print(f"\naddress {part.address}, stored 0s {zeros}: {least_good:+.0f} mV as built, {least_bad:+.0f} mV damaged "
          f"(gate {N_SIGMA * sigma:.0f} mV)")
    assert least_good >= N_SIGMA * sigma
    assert least_bad < N_SIGMA * sigma


# --- extractions that cannot be simulated are refused -------------------------------------------
def _raw(cfg, extraction) -> tuple[Path, Path, Path]:
    """kpex's own netlist of the macro, its LVS database and the CDL it was compared with."""
    d = extraction.with_suffix(".d")
    raw = d / f"{cfg.name}.kpex.spice"
    cdl = M.cache.run_root(ROOT / "build" / "readback") / "macro" / cfg.name / f"{cfg.name}.cdl"
    return raw, pexwrap.lvsdb_of(Path(f"{raw}.d"), cfg.name), cdl


def test_naming_the_design_works(cfg, extraction, tmp_path):
    raw, lvsdb, cdl = _raw(cfg, extraction)
    out = tmp_path / "named.spice"
    pexwrap.name_nets(cfg.name, raw, cdl, lvsdb, out)
    assert out.read_text() == extraction.read_text()


# deliberate test bugs: kpex's macro netlist garbled (or its LVS database gone), each refused by name_nets in these words
GARBLES = {"no capacitance": "no capacitance", "a pin gone": "not the schematic's",
           "no element": "no element kpex writes", "no lvsdb": "no LVS database"}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_extraction_is_refused(cfg, extraction, tmp_path, garble):
    """Deliberate test bugs: kpex's netlist of the macro with no capacitance, a pin gone or a line
    that is no element, or no LVS database; name_nets must refuse each in its own words and write
    nothing."""
    raw, lvsdb, cdl = _raw(cfg, extraction)
    text = raw.read_text()
    if garble == "no capacitance":
        text = re.sub(r"^C\S* .*\n", "", text, flags=re.M)
    elif garble == "a pin gone":
        text = re.sub(r"^(\.SUBCKT\s+\S+\s+)(\S+)\s", r"\1", text, count=1, flags=re.M)
    elif garble == "no element":
        text = re.sub(r"^(\.ENDS\b)", "L1 VDD VSS 1n\n\\1", text, count=1, flags=re.M)
    elif garble == "no lvsdb":
        lvsdb = tmp_path / "none.lvsdb"
    bad = tmp_path / "garbled.kpex.spice"
    bad.write_text("* DELIBERATE TEST BUG: a garbled copy of kpex's netlist\n" + text)
    with pytest.raises(RuntimeError, match=GARBLES[garble]):
        pexwrap.name_nets(cfg.name, bad, cdl, lvsdb, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_lvs_that_did_not_match_is_refused(gds, tmp_path):
    """Deliberate test bug: a copy of a bit cell's CDL with one device 5 nm wider. A kit LVS
    database of the cell compared with it did not match: no names are taken from it."""
    from guidedot.signoff.kit import lvs_in_order

    cell = "gd_rombit2_via"
    cdl = tmp_path / f"{cell}.cdl"
    text = (ROOT / "views/cdl" / f"{cell}.cdl").read_text()
    bad = re.sub(r"\b[Ww]=0?\.36u?\b", lambda m: m.group(0).replace("36", "365"), text, count=1)
    assert bad != text
    cdl.write_text("* DELIBERATE TEST BUG: one device 5 nm wider\n" + bad)
    r = lvs_in_order(gds / f"{cell}.gds", cdl, cell, ROOT / "views/lef" / f"{cell}.lef", tmp_path / "lvs")
    assert not r.matched
    (lvsdb,) = list((tmp_path / "lvs").glob("*.lvsdb"))
    with pytest.raises(RuntimeError, match="did not match"):
        pexwrap.schematic_names(lvsdb, f"{cell}_pinorder")


def test_probe_of_a_net_the_extraction_lacks_is_refused(cfg, extraction):
    with pytest.raises(M.ExtractionError, match="no net nosuchnet"):
        M.simulate(cfg, "typ", reads=M.covering_vectors(plan(cfg))[:2], netlist="pex", extra=("nosuchnet",))
