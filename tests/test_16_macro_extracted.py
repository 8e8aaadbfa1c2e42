"""The macro after extraction (guidedot.bench.macro_read --netlist pex): the flat klayout-pex
extraction of a macro whose bitlines are as long as the 64x16's (rom64x4_adverse: 16 wordlines),
holding the adverse pattern (every stored 0 between two stored 1s on its wordline, so both
neighbouring bitlines discharge while it is sensed), read from its pins at typ on its covering
reads.

(a) Every covering read gives its word, and each side (stored 0, stored 1) clears 6 sigma of the
    combined offset at the SAE instant (sigma: tests/conftest.py sense_sigma, and the REF spread
    over these reads).
(b) The bit cells' shield is in the extraction: each bitline's coupling to its neighbour is under
    1 fF (2.0 fF without it).
(c) A deliberate test bug: a copy of the extraction with the pre-shield coupling put back around
    bit 3's line at address 5 (tests/faults/netlists.py, coupled_lines): its stored 0 falls short
    of the gate while the design's same read clears it.
(d) Extractions that cannot be simulated as the layout are refused: no capacitance, a pin gone,
    a line that is no element, no LVS database, kpex's LVS not matched, a probed net the
    extraction does not have.

Not in CI (reports/readback.md, `make readback-pex`): rom16x4's every word, the 64x16 images,
slow and fast, the VCC limits."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan
from guidedot.signoff import pexwrap

from conftest import ROOT
from faults import damaged
from faults.netlists import coupled_lines

CFG = ROOT / "tests/cases/rom64x4_adverse.yaml"
N_SIGMA = 6        # the gate docs/macro.md states; the bench's own constant is checked against it


@pytest.fixture(scope="module")
def cfg():
    return read_config(CFG)


@pytest.fixture(scope="module")
def extraction(cfg) -> Path:
    return M.pex_macro(cfg)


@pytest.fixture(scope="module")
def typ(cfg, extraction):
    return M.simulate(cfg, "typ", period=M.PEX_PERIOD["typ"], reads=M.covering_vectors(plan(cfg)), netlist="pex")


def test_every_covering_read_gives_its_word(typ):
    print("\n" + M.summary(typ))
    assert [w.address for w in typ.words] == [r.address for r in M.covering_vectors(typ.p)[1:]]
    assert typ.errors() == []


def _sigma(rb, sense_sigma) -> float:
    sa, ref = sense_sigma(rb.corner)
    return S.Budget(sa, ref, S.pattern_sigma(rb)).sigma


def test_both_sides_clear_six_sigma(typ, sense_sigma):
    assert S.N_SIGMA == N_SIGMA
    sigma = _sigma(typ, sense_sigma)
    sides = S.least_by_side(typ)
    print(f"\nleast margin: stored 0 {sides[0] * 1e3:+.0f} mV ({sides[0] / sigma:.1f} sigma), "
          f"stored 1 {sides[1] * 1e3:+.0f} mV ({sides[1] / sigma:.1f} sigma), sigma {sigma * 1e3:.1f} mV")
    assert S.short_sides(typ, sigma, N_SIGMA) == []
    assert S.short_reads(typ, sigma, N_SIGMA) == []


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


def test_coupling_put_back_fails_the_gate(cfg, typ, extraction, tmp_path, monkeypatch, sense_sigma):
    """Deliberate test bug: 2.5 fF of pre-shield coupling from BL13 to each of BL12 and BL14 put
    back in a copy of the extraction (coupled_lines). Address 5 holds a 0 in bit 3 (bitline BL13)
    between BL12 and BL14, which both discharge: in the copy that read's stored 0 falls short; the
    design's same read clears the gate."""
    reads = M.covering_vectors(plan(cfg))[:3]
    assert [r.address for r in reads] == [62, 0, 5]
    assert not (cfg.content.words[5] >> 3) & 1 and (cfg.content.words[5] >> 2) & 1 and (cfg.content.words[6] >> 3) & 1
    sigma = _sigma(typ, sense_sigma)
    good = next(w for w in typ.words if w.address == 5)
    assert min(good.margin) >= N_SIGMA * sigma
    bad_net = damaged(cfg.name, coupled_lines("BL13", ("BL12", "BL14"), 2.5), tmp_path, {cfg.name: extraction})[cfg.name]
    assert bad_net.read_text().startswith("* DELIBERATE TEST BUG")
    monkeypatch.setattr(M, "pex_macro", lambda c: bad_net)
    bad = M.simulate(cfg, "typ", period=M.PEX_PERIOD["typ"], reads=reads, netlist="pex", tag="_coupled_bl13")
    (short,) = [w for w in bad.words if w.address == 5]
    print(f"\naddress 5, bit 3: {good.margin[3] * 1e3:+.0f} mV as built, {short.margin[3] * 1e3:+.0f} mV damaged "
          f"(gate {N_SIGMA * sigma * 1e3:.0f} mV)")
    assert short.margin[3] < N_SIGMA * sigma
    assert [ln.split(":")[0] for ln in S.short_reads(bad, sigma, N_SIGMA)] == [f"read {short.read} (address 5)"]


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
