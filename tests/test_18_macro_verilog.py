"""The macro's behavioural Verilog model (guidedot.views.verilog.macro_model) read by Icarus and
compared edge by edge with ngspice reading rom16x4's CDL at typ.

(a) the same reads at the same edge times into both (macro_read.default_vectors: a wake-up edge,
    every word, two CS-low edges, a second wake-up edge, one more read); DOUT sampled as the
    read-back samples it: on every compared edge the model's DOUT is ngspice's and the expected
    word, after each wake-up edge it is X.
(b) a copy of the model with A0 and A1 swapped fails (a) at exactly the edges whose word the swap
    changes.
(c) the model's ports are the black-box stub's, in the stub's order, with and without
    USE_POWER_PINS, for every configuration of tests/cases.
(d) macro_model refuses a timing with a key missing, NaN, inf, a negative clock-to-DOUT or period;
    it writes each figure in ns as given, a negative hold as 0.
(e) Icarus reads the model's specify block (-gspecify): DOUT moves the given clock-to-DOUT after
    each edge, and the words sampled are the same.

The ngspice run is rom16x4's every word at typ with ngspice's own measurements, the deck of
tests/test_13_macro_read.py, test_14's corner table and test_15's controls: one run (kept under
build/memo) serves the four modules; this module runs no deck of its own."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from guidedot.bench import macro_read as M
from guidedot.rom.config import read_config
from guidedot.rom.netlist import POWER, ports
from guidedot.rom.plan import Plan, plan
from guidedot.views.verilog import TIMING_KEYS, macro_model, macro_stub

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
CASE = CASES / "rom16x4.yaml"
# docs/macro.md, rom16x4 at typ on the CDL: the slowest clock-to-DOUT (rise / fall), the shortest
# period and A's setup with the replica timer; A's hold and CS's setup / hold from the fixed-chain
# record (not searched with the replica timer); CLK high 175 ps (Interface), low the same (not
# stated). The functional compare does not depend on them; (e) checks the delays.
TIMING = {"t_cq_rise": 1.269e-9, "t_cq_fall": 1.314e-9, "setup_a": 66e-12, "hold_a": 5e-12,
          "setup_cs": 45e-12, "hold_cs": -16e-12, "period": 1.856e-9, "width_high": 175e-12,
          "width_low": 175e-12}


@pytest.fixture(scope="module")
def cfg():
    return read_config(CASE)


@pytest.fixture(scope="module")
def rb(cfg):
    return M.simulate(cfg, "typ", crosscheck=True)


# --- Icarus -------------------------------------------------------------------------------------
def bench_verilog(p: Plan, reads: list[M.Read], period: float, setup: float, monitor: bool = False) -> str:
    """CLK, CS and A as macro_read.stimulus drives them (edge k at period * (k + 1), A and CS
    `setup` before their edge), DOUT printed SAMPLE_BEFORE the first edge ("B bits") and each
    next edge ("S k bits"), and with `monitor` every change of DOUT ("C time_ps bits")."""
    def ps(t: float) -> int:
        return round(t * 1e12)

    n, bits = p.addr_bits, p.cfg.bits
    events = [(ps(period - M.SAMPLE_BEFORE), 2, '$display("B %b", DOUT);')]   # (time ps, order at one instant, statement)
    for k, t in enumerate(M._edges(len(reads), period)):
        events += [(ps(t), 1, "CLK = 1'b1;"), (ps(t + period / 2), 1, "CLK = 1'b0;"),
                   (ps(t + period - M.SAMPLE_BEFORE), 2, f'$display("S {k} %b", DOUT);')]
        if k:
            events.append((ps(t - setup), 0, f"CS = 1'b{reads[k].cs}; A = {n}'d{reads[k].address};"))
    events.sort()
    conn = [".CLK(CLK)", ".CS(CS)", *(f".A{i}(A[{i}])" for i in range(n)), *(f".DOUT{b}(DOUT[{b}])" for b in range(bits))]
    lines = ["`timescale 1ps/1ps", "module tb;", f"    reg CLK, CS; reg [{n - 1}:0] A; wire [{bits - 1}:0] DOUT;",
             f"    {p.name} dut ({', '.join(conn)});"]
    if monitor:
        lines.append('    always @(DOUT) $display("C %0t %b", $time, DOUT);')
    lines += ["    initial begin", f"        CLK = 1'b0; CS = 1'b{reads[0].cs}; A = {n}'d{reads[0].address};"]
    now = 0
    for t, _, stmt in events:
        lines.append(f"        #{t - now} {stmt}")
        now = t
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(work: Path, p: Plan, model: str, tb: str, specify: bool = False) -> str:
    """Compile and run in `work`, the content file beside the model (MEMFILE's default)."""
    shutil.copyfile(p.cfg.content.path, work / p.cfg.content.path.name)
    (work / "model.v").write_text(model)
    (work / "tb.v").write_text(tb)
    flags = ["-gspecify"] if specify else []
    subprocess.run(["iverilog", "-g2012", *flags, "-o", "tb.vvp", "tb.v", "model.v"], cwd=work, check=True,
                   capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, check=True, capture_output=True, text=True)
    said = [ln for ln in (r.stdout + r.stderr).splitlines() if "readmem" in ln.lower()]
    assert not said, f"{work}: $readmemh: {said}"
    return r.stdout


def samples(out: str, edges: int) -> list[str]:
    """DOUT before the first edge, then after each edge, MSB first, as Icarus printed them; one per
    edge or an error."""
    before = [ln.split()[1] for ln in out.splitlines() if ln.startswith("B ")]
    got = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")]
    if [int(k) for k, _ in got] != list(range(edges)):
        raise RuntimeError(f"Icarus gave samples for edges {[k for k, _ in got]}, not for each of {edges}")
    if len(before) != 1:
        raise RuntimeError(f"Icarus gave {len(before)} samples before the first edge, not one")
    return before + [s for _, s in got]


def mismatches(rb: M.Readback, model: list[str]) -> dict[int, str]:
    """Edge -> what is wrong (samples() order: -1 before the first edge, not X): a compared edge
    whose model DOUT is not ngspice's or not the expected word (or ngspice's not the expected), a
    wake-up edge whose model DOUT is not all X."""
    bits = rb.p.cfg.bits
    bad = {} if model[0] == "x" * bits else {-1: f"before the first edge: model {model[0]}, not X"}
    for k, (w, m) in enumerate(zip(rb.reads, model[1:], strict=True)):
        where = f"edge {k} (t = {M._edges(k + 1, rb.period)[-1] * 1e9:g} ns, CS {w.cs}, address {w.address})"
        if w.expected is None:
            if m != "x" * bits:
                bad[k] = f"{where}, a wake-up edge: model {m}, not X (ngspice {w.got:0{bits}b})"
        elif m != f"{w.got:0{bits}b}" or w.got != w.expected:
            bad[k] = f"{where}: model {m}, ngspice {w.got:0{bits}b}, expected {w.expected:0{bits}b}"
    return bad


def model_reads(rb: M.Readback, model: str, work: Path) -> list[str]:
    reads = [M.Read(w.cs, w.address) for w in rb.reads]
    out = run_icarus(work, rb.p, model, bench_verilog(rb.p, reads, rb.period, M.SETUP))
    return samples(out, len(reads))


# --- (a) the model against ngspice --------------------------------------------------------------
def test_model_reads_as_ngspice_edge_by_edge(rb, tmp_path):
    """Every compared edge: the model's DOUT is ngspice's and the expected word; every wake-up
    edge: X. The edges are those of the read-back: the comparison is not empty."""
    model = model_reads(rb, macro_model(rb.p, TIMING, source="docs/macro.md, rom16x4 typ"), tmp_path)
    compared = [k for k, w in enumerate(rb.reads) if w.expected is not None]
    wake = [k for k, w in enumerate(rb.reads) if w.expected is None]
    print(f"\n{rb.p.name} typ, period {rb.period * 1e9:g} ns: {len(compared)} edges compared "
          f"({sum(not rb.reads[k].cs for k in compared)} with CS low), wake-up edges {wake}")
    assert wake == [0, 19] and len(compared) == 19, (wake, compared)
    bad = mismatches(rb, model)
    assert not bad, "\n".join(bad.values())


# --- (b) a damaged model fails the same comparison ----------------------------------------------
def swap01(a: int) -> int:
    return a ^ 3 if (a ^ (a >> 1)) & 1 else a


def test_model_with_address_bits_swapped_fails(rb, tmp_path):
    """Deliberate test bug: A0 and A1 swapped in a copy of the model's read (inline str.replace);
    the comparison of (a) fails at exactly the compared edges whose word the swap changes: a read
    of an address the swap moves to another word, or a CS-low edge holding one."""
    n = rb.p.addr_bits
    good = macro_model(rb.p, TIMING)
    swapped = "{" + (f"addr[{n - 1}:2], " if n > 2 else "") + "addr[0], addr[1]}"
    assert good.count("mem[addr]") == 1
    bad_model = good.replace("mem[addr]", f"mem[{swapped}]")
    words = rb.p.cfg.content.words
    want, source = set(), None
    for k, w in enumerate(rb.reads):
        source = w.address if w.cs else source       # the address whose word DOUT holds
        if w.expected is not None and swap01(source) != source and \
                M.expected_word(words, M.Read(1, swap01(source)), 0) != M.expected_word(words, M.Read(1, source), 0):
            want.add(k)
    assert want, "the swap changes no word read: the check would show nothing"
    bad = mismatches(rb, model_reads(rb, bad_model, tmp_path))
    print(f"\nA0 / A1 swapped: {len(bad)} edges differ, {sorted(bad)}")
    assert set(bad) == want, f"failing edges {sorted(bad)}, expected {sorted(want)}"


# --- (c) ports ----------------------------------------------------------------------------------
def module_ports(text: str, power: bool) -> tuple[str, list[tuple[str, str]]]:
    """(module name, [(port, direction)] in the header's order), with or without USE_POWER_PINS."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"`ifdef\s+USE_POWER_PINS(.*?)`endif", r"\1" if power else "", text, flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    order = [q.strip() for q in m.group(2).split(",") if q.strip()]
    dirs = {}
    for d, names in re.findall(r"^\s*(input|output|inout)\s+([\w\s,]+);", text, re.M):
        dirs.update({q.strip(): d for q in names.split(",")})
    assert set(dirs) == set(order), f"declared {sorted(dirs)}, ports {order}"
    return m.group(1), [(q, dirs[q]) for q in order]


@pytest.mark.parametrize("case", sorted(c.stem for c in CASES.glob("*.yaml")))
@pytest.mark.parametrize("power", [False, True], ids=["logic", "power_pins"])
def test_model_ports_are_the_stubs(case, power):
    p = plan(read_config(CASES / f"{case}.yaml"))
    stub = module_ports(macro_stub(p), power)
    assert module_ports(macro_model(p, TIMING), power) == stub
    assert stub[0] == p.name and [q for q, _ in stub[1]] == [q for q in ports(p) if power or q not in POWER]


# --- (d) timing refused -------------------------------------------------------------------------
@pytest.mark.parametrize("key, value", [
    ("hold_cs", None), ("setup_a", math.nan), ("period", math.inf), ("t_cq_fall", -math.inf),
    ("t_cq_rise", -1e-12), ("t_cq_fall", -1e-12), ("period", -1e-9), ("width_low", "175p")])
def test_bad_timing_is_refused(cfg, key, value):
    """A key missing (None), a value that is not a finite number, a negative clock-to-DOUT or
    period: ValueError naming the key."""
    timing = {k: v for k, v in TIMING.items() if k != key or value is not None}
    if value is not None:
        timing[key] = value
    with pytest.raises(ValueError, match=rf"\b{key}\b"):
        macro_model(plan(cfg), timing)


def test_timing_is_written_as_given(cfg):
    """Each figure in ns in the specify block; a negative hold written 0 and said so in the header."""
    text = macro_model(plan(cfg), TIMING, source="docs/macro.md")
    assert set(TIMING) == set(TIMING_KEYS)
    assert "(posedge CLK => (DOUT3 : {A3, A2, A1, A0})) = (1.269, 1.314);" in text
    for line in ["$setup(A0, posedge CLK, 0.066);", "$hold(posedge CLK, A3, 0.005);", "$setup(CS, posedge CLK, 0.045);",
                 "$hold(posedge CLK, CS, 0.000);", "$period(posedge CLK, 1.856);", "$width(posedge CLK, 0.175);",
                 "$width(negedge CLK, 0.175);", 'parameter MEMFILE = "rom16x4.hex";', "(docs/macro.md)",
                 "hold_cs given negative: written 0"]:
        assert line in text, line


# --- (e) the specify block ------------------------------------------------------------------------
def predicted(words: list[int], reads: list[M.Read], bits: int) -> list[str]:
    """What the model should give before the first edge and after each (macro_read.expectations,
    X after a wake-up edge)."""
    out, held, awake = ["x" * bits], "x" * bits, False
    for r in reads:
        if r.cs:
            held = f"{M.expected_word(words, r, 0):0{bits}b}" if awake else "x" * bits
        out.append(held)
        awake = bool(r.cs)
    return out


def test_specify_block_delays_dout(cfg, tmp_path):
    """iverilog -gspecify: every DOUT bit moves t_cq_rise after an edge when it rises, t_cq_fall
    when it falls (either to X); the samples are the words the model gives without it."""
    p = plan(cfg)
    reads = M.default_vectors(p)
    period, bits = M.PERIOD, p.cfg.bits
    out = run_icarus(tmp_path, p, macro_model(p, TIMING), bench_verilog(p, reads, period, M.SETUP, monitor=True),
                     specify=True)
    assert samples(out, len(reads)) == predicted(list(p.cfg.content.words), reads, bits)
    edges = [round(t * 1e12) for t in M._edges(len(reads), period)]
    delay = {"1": {round(TIMING["t_cq_rise"] * 1e12)}, "0": {round(TIMING["t_cq_fall"] * 1e12)}}
    delay["x"] = delay["0"] | delay["1"]
    prev, seen = "x" * bits, 0
    for ln in out.splitlines():
        if not ln.startswith("C "):
            continue
        t, now = int(ln.split()[1]), ln.split()[2]
        if t < edges[0]:
            continue
        since = t - max(e for e in edges if e <= t)
        for b, (was, new) in enumerate(zip(reversed(prev), reversed(now))):
            if was != new:
                seen += 1
                assert since in delay[new], f"DOUT{b} {was} -> {new} at {t} ps, {since} ps after its edge"
        prev = now
    print(f"\n-gspecify: {seen} DOUT bit changes, each the given clock-to-DOUT after its edge")
    assert seen >= bits, f"only {seen} DOUT bit changes seen"


@pytest.mark.parametrize("case", ["rom16x4", "rom44x7"])
def test_the_model_make_macro_writes_reads_as_predicted(case, tmp_path):
    """The model `make macro` writes (its timing from the reports: rom16x4 has clock-to-DOUT,
    period and A setup, rom44x7 only its period) runs with -gspecify and reads the predicted words;
    a figure the reports lack is named in its header, not written."""
    from guidedot.rom import macro
    from guidedot.views import datasheet

    c = read_config(ROOT / "tests" / "cases" / f"{case}.yaml")
    p = plan(c)
    gds, _, _, _ = macro.build(c.path, tmp_path / "out", log=lambda m: None)
    text = macro.model_path(gds).read_text()
    timing, _ = datasheet.model_timing(datasheet.read_figures(case), c.vcc_rp_nominal)
    assert text == macro_model(p, timing, source=datasheet.model_timing(datasheet.read_figures(case),
                                                                       c.vcc_rp_nominal)[1])
    missing = [k for k, v in timing.items() if v is None]
    assert (f"// Not measured, so not in the specify block: {', '.join(missing)}." in text) == bool(missing)
    if case == "rom16x4":
        assert timing["t_cq_rise"] and timing["period"] and timing["setup_a"]
    else:
        assert timing["period"] and missing == [k for k in timing if k != "period"]
        assert f"$period(posedge CLK, {timing['period'] * 1e9:.3f});" in text
    reads = M.default_vectors(p)
    out = run_icarus(tmp_path, p, text, bench_verilog(p, reads, M.PERIOD, M.SETUP), specify=True)
    assert samples(out, len(reads)) == predicted(list(p.cfg.content.words), reads, p.cfg.bits)
