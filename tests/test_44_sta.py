"""Static timing through our cells: OpenSTA reads every views/lib Liberty, OpenROAD
(whose STA is OpenSTA; `sta` alone reads no LEF) reads the kit's tech and cell LEF and every
views/lef LEF, and both time a small structural netlist of kit flip-flops and our cells:

  CMOS decoder   sg13g2_dfrbp_1 x4 -> gd_nand4_cmos -> gd_wldrv_cmos -> sg13g2_dfrbp_1
  ME decoder     the same flip-flops -> gd_menand4_n1 -> gd_wldrv_1 -> sg13g2_dfrbp_1
  read path      sg13g2_dfrbp_1 -> gd_senseamp DL (setup against SAE = CLK);
                 gd_senseamp (SAE) -> Q / QB -> gd_outlatch S / R -> DOUT -> sg13g2_dfrbp_1

at typ_1p20V_25C and slow_1p08V_125C with the kit's sg13g2_stdcell_<corner>.lib. Each path must
be found through our cells' pins, `check_setup` must report no unconstrained endpoint, no
unclocked register and no loop (the output latch's preset / clear arcs are timed:
sta_preset_clear_arcs_enabled), the data arrival must be the sum of the path's delays, and each
of our cells' delays must equal its Liberty table (cell_rise / cell_fall of the arc the path
takes, bilinear in the reported input transition and output load; the reader is our own, not
the tool's). Damaged copy: a library with one cell's delay tables halved changes the reported
path and fails that comparison.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from guidedot.tech import PDK_ROOT

from conftest import ROOT

KIT = PDK_ROOT / "libs.ref" / "sg13g2_stdcell"
TECH_LEF = KIT / "lef" / "sg13g2_tech.lef"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
# GUIDEDOT_LIB_DIR: time a library written elsewhere (e.g. `python -m guidedot.views.liberty --out DIR`)
LIB_DIR = Path(os.environ.get("GUIDEDOT_LIB_DIR", ROOT / "views" / "lib"))
LEF_DIR = ROOT / "views" / "lef"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PERIOD_NS = 10.0
OUR_PREFIX = "gd_"

NETLIST = """\
// Timing bench for tests/test_44_sta.py: kit flip-flops around our cells.
module sta_top (clk, rst_n, a0, a1, a2, a3, dl_in, q_cmos, q_me, q_read);
  input clk, rst_n, a0, a1, a2, a3, dl_in;
  output q_cmos, q_me, q_read;
  wire ra0, ra1, ra2, ra3, y, wl_cmos, dot, wl_me, dl, s, r, dout;
  sg13g2_dfrbp_1 ff_a0 (.CLK(clk), .D(a0), .RESET_B(rst_n), .Q(ra0), .Q_N());
  sg13g2_dfrbp_1 ff_a1 (.CLK(clk), .D(a1), .RESET_B(rst_n), .Q(ra1), .Q_N());
  sg13g2_dfrbp_1 ff_a2 (.CLK(clk), .D(a2), .RESET_B(rst_n), .Q(ra2), .Q_N());
  sg13g2_dfrbp_1 ff_a3 (.CLK(clk), .D(a3), .RESET_B(rst_n), .Q(ra3), .Q_N());
  // CMOS decoder row
  gd_nand4_cmos u_nand (.A(ra0), .B(ra1), .C(ra2), .D(ra3), .Y(y));
  gd_wldrv_cmos u_wlc (.A(y), .WL(wl_cmos));
  sg13g2_dfrbp_1 ff_cmos (.CLK(clk), .D(wl_cmos), .RESET_B(rst_n), .Q(q_cmos), .Q_N());
  // ME decoder row (bias pins VB / VG are analog and left to the block)
  gd_menand4_n1 u_me (.A0(ra0), .A1(ra1), .A2(ra2), .A3(ra3), .DOT(dot));
  gd_wldrv_1 u_wl1 (.DOT(dot), .WL(wl_me));
  sg13g2_dfrbp_1 ff_me (.CLK(clk), .D(wl_me), .RESET_B(rst_n), .Q(q_me), .Q_N());
  // read path: the sense amplifier is clocked by SAE = clk
  sg13g2_dfrbp_1 ff_dl (.CLK(clk), .D(dl_in), .RESET_B(rst_n), .Q(dl), .Q_N());
  gd_senseamp u_sa (.DL(dl), .REF(), .SAE(clk), .Q(s), .QB(r));
  gd_outlatch u_ol (.S(s), .R(r), .DOUT(dout));
  sg13g2_dfrbp_1 ff_read (.CLK(clk), .D(dout), .RESET_B(rst_n), .Q(q_read), .Q_N());
endmodule
"""

# name -> report_checks arguments; every path must cross the pins listed
PATHS = {
    "cmos": ("-through u_nand/Y -through u_wlc/WL", ["u_nand", "u_wlc"]),
    "me": ("-through u_me/DOT -through u_wl1/WL", ["u_me", "u_wl1"]),
    "read": ("-through u_sa/Q -through u_ol/DOUT", ["u_sa", "u_ol"]),
    "read_qb": ("-through u_sa/QB -through u_ol/DOUT", ["u_sa", "u_ol"]),
    "dl_setup": ("-to u_sa/DL", ["u_sa"]),
}


def our_libs(lib_dir: Path = LIB_DIR) -> dict[str, Path]:
    libs = {c: lib_dir / f"guidedot_{c}.lib" for c in CORNERS}
    missing = [str(p.relative_to(ROOT)) for p in libs.values() if not p.is_file()]
    assert not missing, f"{missing} are not written (make lib)"
    return libs


def script(corner: str, our_lib: Path, netlist: Path, lef: bool) -> str:
    lines = []
    if lef:
        lines += [f"read_lef {TECH_LEF}", f"read_lef {KIT_LEF}",
                  *(f"read_lef {p}" for p in sorted(LEF_DIR.glob("*.lef")))]
    # gd_outlatch is an SR latch whose S / R arcs are preset / clear (guidedot/views/char_seq.py);
    # OpenSTA times paths through preset / clear arcs only when asked to.
    lines += ["set sta_preset_clear_arcs_enabled 1"]
    lines += [f"read_liberty {KIT / 'lib' / f'sg13g2_stdcell_{corner}.lib'}",
              f"read_liberty {our_lib.resolve()}", f"read_verilog {netlist}", "link_design sta_top",
              f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
              "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
              "set_output_delay 0 -clock clk [all_outputs]",
              'puts "=== check_setup"', "check_setup -verbose -unconstrained_endpoints -no_clock -loops",
              'puts "=== end"']
    for name, (args, _) in PATHS.items():
        lines += [f'puts "=== path {name}"',
                  f"report_checks {args} -path_delay max -format full -fields {{slew cap input_pin}} -digits 5",
                  'puts "=== end"']
    return "\n".join(lines) + "\n"


@dataclass
class Step:
    cap: float | None
    slew: float | None
    delay: float
    time: float
    edge: str          # "^" rise, "v" fall
    pin: str           # inst/pin
    cell: str


@dataclass
class Path_:
    steps: list[Step]
    arrival: float
    text: str


_STEP = re.compile(r"^(?P<nums>(?:\s+-?\d+\.\d+)+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


_HEAD = re.compile(r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
_NOT_A_STEP = re.compile(r"^(?:\s+-?\d+\.\d+)+\s+(?:[\^v]\s+)?(?:clock \S+ \((?:rise|fall) edge\)|"
                         r"clock network delay \((?:ideal|propagated)\)|input external delay)\s*$")


def parse_path(text: str) -> Path_:
    """The data path (up to `data arrival time`) of one report_checks -format full report, with
    the Cap / Slew / Delay / Time columns. Every line of the data path is a step or one of the
    clock and input-delay lines; any other line is an error, never left out."""
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if _HEAD.match(ln)]
    assert len(heads) == 1 and lines[heads[0] + 1].startswith("---"), f"no column header in:\n{text}"
    steps, arrival = [], None
    for ln in lines[heads[0] + 2:]:
        if ln.strip().endswith("data arrival time"):
            arrival = float(ln.split()[0])
            break
        m = _STEP.match(ln)
        if m:
            nums = [float(x) for x in m.group("nums").split()]
            cap = nums[-4] if len(nums) == 4 else None
            slew = nums[-3] if len(nums) >= 3 else None
            steps.append(Step(cap, slew, nums[-2], nums[-1], m.group("edge"), m.group("pin"), m.group("cell")))
        else:
            assert _NOT_A_STEP.match(ln), f"unparsed line in the data path: {ln!r}"
    assert arrival is not None and steps, f"no path in:\n{text}"
    return Path_(steps, arrival, text)


_CLOCK_PIN = re.compile(r"^(?P<nums>(?:\s+-?\d+\.\d+)+)\s+\^ u_sa/SAE \(gd_senseamp\)\s*$", re.M)


def clock_slew(text: str) -> float:
    """The slew at the sense amp's SAE in a setup report: its Slew column where the report has
    one (slew, delay, time), or the ideal clock's, 0 (the script sets no clock transition),
    where it gives the time alone. Any other form is an error."""
    lines = _CLOCK_PIN.findall(text)
    assert len(lines) == 1, f"{len(lines)} SAE lines in:\n{text}"
    nums = lines[0].split()
    assert len(nums) in (1, 3), f"SAE line with {len(nums)} numbers: {lines[0]}"
    return float(nums[0]) if len(nums) == 3 else 0.0


def run_tool(tool: str, corner: str, our_lib: Path, tmp: Path) -> dict[str, str]:
    """Run the script in `sta` or `openroad`; return the sections of its output by name."""
    tmp = tmp.resolve()
    net = tmp / "sta_top.v"
    net.write_text(NETLIST)
    tcl = tmp / f"{tool}_{corner}.tcl"
    tcl.write_text(script(corner, our_lib, net, lef=tool == "openroad"))
    p = subprocess.run([tool, "-no_init", "-exit", str(tcl)], cwd=tmp, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (tmp / f"{tool}_{corner}.log").write_text(out)
    assert p.returncode == 0, out[-3000:]
    bad = [ln for ln in out.splitlines() if re.search(r"\b(error|warning)\b", ln, re.I)]
    assert not bad, bad[:10]
    sections = dict(re.findall(r"^=== (.+?)\n(.*?)^=== end$", out, re.M | re.S))
    assert set(sections) == {"check_setup", *(f"path {n}" for n in PATHS)}, out[-3000:]
    return sections


# --- Liberty tables (our reader) ------------------------------------------------------------------
def _unq(v) -> str:
    return str(v).strip().strip('"')


class Tables:
    """cell_rise / cell_fall of every arc of our cells in one library, with the index order of
    their templates."""

    def __init__(self, path: Path):
        from liberty.parser import parse_liberty

        self.lib = parse_liberty(path.read_text())
        self.templates = {_unq(g.args[0]): g for g in self.lib.get_groups("lu_table_template")}

    def delay(self, cell: str, pin: str, related: str, in_edge: str, out_edge: str, slew: float,
              load: float) -> float:
        (cg,) = [g for g in self.lib.get_groups("cell") if _unq(g.args[0]) == cell]
        (pg,) = [g for g in cg.get_groups("pin") if pin in (_unq(a) for a in g.args)]
        timings = [t for t in pg.get_groups("timing") if _unq(t["related_pin"]) == related]
        table_name = "cell_rise" if out_edge == "^" else "cell_fall"
        edge_type = "rising_edge" if in_edge == "^" else "falling_edge"
        cands = [t for t in timings if t.get_groups(table_name)]
        if len(cands) > 1:
            cands = [t for t in cands if _unq(t["timing_type"]) == edge_type]
        assert len(cands) == 1, f"{cell} {related}->{pin} {out_edge}: {len(cands)} arcs"
        table = cands[0].get_groups(table_name)[0]
        return self._lookup(table, {"input_net_transition": slew, "total_output_net_capacitance": load})

    def setup(self, cell: str, pin: str, clock: str, edge: str, slew: float, clock_slew: float) -> float:
        """setup_rising of `pin` against `clock`: rise_constraint for a rising pin, else fall."""
        (cg,) = [g for g in self.lib.get_groups("cell") if _unq(g.args[0]) == cell]
        (pg,) = [g for g in cg.get_groups("pin") if pin in (_unq(a) for a in g.args)]
        (t,) = [t for t in pg.get_groups("timing") if _unq(t["related_pin"]) == clock
                and _unq(t["timing_type"]) == "setup_rising"]
        table = t.get_groups("rise_constraint" if edge == "^" else "fall_constraint")[0]
        return self._lookup(table, {"constrained_pin_transition": slew, "related_pin_transition": clock_slew})

    def _lookup(self, table, x: dict[str, float]) -> float:
        tmpl = self.templates[_unq(table.args[0])]
        idx = [table.get_array(k)[0] if table.get(k) is not None else tmpl.get_array(k)[0]
               for k in ("index_1", "index_2")]
        var = [_unq(tmpl[f"variable_{i}"]) for i in (1, 2)]
        return bilinear(idx[0], idx[1], table.get_array("values"), x[var[0]], x[var[1]])


def bilinear(i1: np.ndarray, i2: np.ndarray, v: np.ndarray, x1: float, x2: float) -> float:
    """NLDM lookup as OpenSTA does it: bilinear inside, linear extrapolation from the edge cells."""
    def seg(idx, x):
        if len(idx) == 1:
            return 0, 0.0
        k = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    (a, fa), (b, fb) = seg(i1, x1), seg(i2, x2)
    v = np.atleast_2d(v)
    a1, b1 = min(a + 1, v.shape[0] - 1), min(b + 1, v.shape[1] - 1)
    return float((1 - fa) * (1 - fb) * v[a, b] + fa * (1 - fb) * v[a1, b] + (1 - fa) * fb * v[a, b1]
                 + fa * fb * v[a1, b1])


def our_arcs(path: Path_) -> list[tuple[Step, Step]]:
    """(input pin step, output pin step) of each of our cells on the path; a clocked cell whose
    clock pin is not on the path (the launch) gets its clock edge from the path's start."""
    arcs = []
    for prev, cur in zip(path.steps, path.steps[1:]):
        inst_p, inst_c = prev.pin.split("/")[0], cur.pin.split("/")[0]
        if cur.cell.startswith(OUR_PREFIX) and inst_p == inst_c and prev.pin != cur.pin:
            arcs.append((prev, cur))
    return arcs


def check_path(path: Path_, tables: Tables, insts: list[str], tol: float = 0.01) -> list[str]:
    bad = []
    total = sum(s.delay for s in path.steps)
    if abs(total - path.arrival) > 1e-4 + 1e-5 * len(path.steps):
        bad.append(f"arrival {path.arrival} != sum of delays {total:.5f}")
    on_path = {s.pin.split("/")[0] for s in path.steps}
    bad += [f"{i} not on the path" for i in insts if i not in on_path]
    arcs = our_arcs(path)
    if not arcs and any(s.cell.startswith(OUR_PREFIX) for s in path.steps[1:]) and "setup" not in path.text:
        bad.append("no arc of our cells on the path")
    for inp, out in arcs:
        cell, pin, rel = out.cell, out.pin.split("/")[1], inp.pin.split("/")[1]
        want = tables.delay(cell, pin, rel, inp.edge, out.edge, inp.slew, out.cap)
        if not abs(out.delay - want) <= tol * abs(want) + 2e-5:
            bad.append(f"{out.pin} ({cell} {rel}->{pin} {out.edge}): reported {out.delay:.5f} ns, "
                       f"table {want:.5f} ns")
        if out.delay <= 0:
            bad.append(f"{out.pin}: delay {out.delay}")
    return bad


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def openroad_run(corner, tmp_path_factory):
    libs = our_libs()
    return run_tool("openroad", corner, libs[corner], tmp_path_factory.mktemp(f"or_{corner}"))


def test_sta_reads_every_liberty(tmp_path):
    """OpenSTA alone reads both libraries (and the kit's) without an error or a warning."""
    for corner, lib in our_libs().items():
        tcl = tmp_path / f"read_{corner}.tcl"
        tcl.write_text(f"read_liberty {KIT / 'lib' / f'sg13g2_stdcell_{corner}.lib'}\nread_liberty {lib}\n"
                       f"puts \"cells [llength [get_lib_cells guidedot*/*]]\"\n")
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
        out = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"\b(error|warning)\b", out, re.I), out[-2000:]
        n = int(re.search(r"^cells (\d+)$", out, re.M).group(1))
        assert n >= 10, out


def test_no_unconstrained_or_unclocked(openroad_run):
    text = openroad_run["check_setup"].strip()
    assert not text, text


@pytest.mark.parametrize("name", list(PATHS))
def test_path_through_our_cells(openroad_run, corner, name):
    path = parse_path(openroad_run[f"path {name}"])
    bad = check_path(path, Tables(our_libs()[corner]), PATHS[name][1])
    print(f"\n{corner} {name}: arrival {path.arrival:.4f} ns; "
          + ", ".join(f"{o.pin} {o.delay * 1e3:.1f} ps" for _, o in our_arcs(path)))
    assert not bad, bad
    if name == "dl_setup":     # the setup time is our table's, at DL's and SAE's transitions
        m = re.search(r"^\s+(-?\d+\.\d+)\s+-?\d+\.\d+\s+library setup time$", path.text, re.M)
        assert m, path.text
        dl = path.steps[-1]
        want = Tables(our_libs()[corner]).setup("gd_senseamp", "DL", "SAE", dl.edge, dl.slew, clock_slew(path.text))
        assert -float(m.group(1)) == pytest.approx(want, rel=0.01, abs=2e-5), (m.group(1), want)


@pytest.mark.parametrize("garble", ["number", "pin line", "no arrival", "no header"])
def test_report_parser_refuses_a_garbled_path(openroad_run, garble):
    """Deliberate test bugs: copies of the path report as OpenROAD wrote it (which parses) with a
    number garbled, a step line cut, the arrival line or the column header gone, and an SAE line
    with a field too many: each is an error (a step is never dropped)."""
    text = openroad_run["path dl_setup"]
    parse_path(text)
    assert clock_slew(text) == 0.0
    if garble == "number":
        bad = re.sub(r"(\d)\.(\d+)( v ff_dl/Q )", r"\1.x\2\3", text, count=1)
    elif garble == "pin line":
        bad = re.sub(r"^(.*?)v ff_dl/Q \(sg13g2_dfrbp_1\)$", r"\1v ff_dl/Q", text, count=1, flags=re.M)
    elif garble == "no arrival":
        bad = text.replace("data arrival time", "data time")
    else:
        bad = text.replace("Description", "Descr")
    assert bad != text
    with pytest.raises(AssertionError):
        parse_path(bad)
    with pytest.raises(AssertionError):
        clock_slew(text.replace("^ u_sa/SAE (gd_senseamp)", "^ u_sa/SAE (gd_senseamp) x"))


def test_openroad_and_sta_agree(openroad_run, corner, tmp_path):
    """The same paths from `sta` alone (no LEF): the same arrival times."""
    sta = run_tool("sta", corner, our_libs()[corner], tmp_path)
    for name in PATHS:
        a, b = parse_path(openroad_run[f"path {name}"]), parse_path(sta[f"path {name}"])
        assert a.arrival == pytest.approx(b.arrival, abs=1e-5), name


def halve_delays(src: Path, dst: Path, cell: str) -> Path:
    """Deliberate test bug: a copy of the library with every cell_rise / cell_fall table of `cell`
    halved."""
    from liberty.parser import parse_liberty

    lib = parse_liberty(src.read_text())
    (cg,) = [g for g in lib.get_groups("cell") if _unq(g.args[0]) == cell]
    n = 0
    for pg in cg.get_groups("pin"):
        for t in pg.get_groups("timing"):
            for name in ("cell_rise", "cell_fall"):
                for table in t.get_groups(name):
                    table.set_array("values", table.get_array("values") / 2)
                    n += 1
    assert n, f"no delay table in {cell}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(str(lib) + "\n")
    return dst


@pytest.mark.parametrize("cell, name", [("gd_wldrv_cmos", "cmos"), ("gd_menand4_n1", "me"),
                                        ("gd_outlatch", "read")])
def test_halved_delay_is_caught(openroad_run, corner, cell, name, tmp_path):
    """Deliberate test bug: one cell's delay tables halved in a copy of the library (halve_delays);
    the path arrives earlier and check_path must name the cell."""
    good_lib = our_libs()[corner]
    damaged = halve_delays(good_lib, tmp_path / "lib" / good_lib.name, cell)
    out = run_tool("openroad", corner, damaged, tmp_path)
    path, good = parse_path(out[f"path {name}"]), parse_path(openroad_run[f"path {name}"])
    assert path.arrival < good.arrival, (path.arrival, good.arrival)
    bad = check_path(path, Tables(good_lib), PATHS[name][1])
    assert any(cell in b for b in bad), bad
