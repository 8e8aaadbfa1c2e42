"""Give a kpex netlist the pin order of the cell's CDL (views/cdl), so a bench can swap the
extracted netlist for the schematic one by file name alone. The extracted subcircuit is kept
as <cell>_pex and wrapped; a CDL pin the extraction dropped (a floating net) stays open.

kpex names the inner nets and orders the pins as its LVS step happens to meet them, which moves
from run to run under load. The kept subcircuit is put in a canonical form: pins sorted, inner
nets renamed by their place in the circuit (refined neighbourhood signatures), elements sorted
and renumbered. The same layout then gives the same text, so ngspice gives the same numbers and
a digest of the netlist is stable."""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from guidedot.signoff.kit import subckt_ports
from guidedot.tile import CDL_DIR, subckt_pins


KPEX = Path(sys.executable).parent / "kpex"


def flatten(gds: Path, cell: str, out: Path) -> Path:
    """`cell` flattened into one cell of its name, written to `out`: every shape of every level,
    and of the labels only the cell's own (a leaf cell's pin labels would name the nets they
    sit on after that leaf's pins, "DOUT|DOUT0"). kpex then sees every wire and device of the
    stack in one cell: every net gets its own capacitance, none is shared through a leaf."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None or top.dbbox().empty():
        raise RuntimeError(f"{gds}: no cell {cell} with shapes")
    own = [(li, s.text) for li in ly.layer_indexes() for s in top.shapes(li).each(db.Shapes.STexts)]
    top.flatten(-1, True)
    for li in ly.layer_indexes():
        texts = list(top.shapes(li).each(db.Shapes.STexts))
        for s in texts:
            top.shapes(li).erase(s)
    for li, text in own:
        top.shapes(li).insert(text)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return out


def extract(gds: Path, cell: str, schematic: Path, out: Path, log: Path, flat: bool = False,
            threads: int = 1) -> None:
    """kpex 2.5D (CC mode, one thread unless told: tests run many at once) of `cell` in `gds` into `out`;
    its run directory is <out>.d. flat: extract the flattened layout (flatten(), beside `out`),
    as every tiled stack and macro must be: kpex on a hierarchy leaves the leaf subcircuits
    without capacitance and puts their wires on shared top-level nets. Callers hold the lock of
    `out` (guidedot.cache). A fixed hash seed keeps kpex's own Python set orders still; wrap()
    makes the rest canonical. The result is checked (extraction_problems) before it is kept."""
    if flat:
        gds = flatten(gds, cell, out.with_name(f"{out.name}.flat.gds"))
    with open(log, "w") as f:
        p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC", "--threads", str(threads),
                            "--gds", str(gds), "--cell", cell, "--schematic", str(schematic),
                            "--out-dir", f"{out}.d", "--out-netlist", str(out)], stdout=f, stderr=subprocess.STDOUT,
                           env={**os.environ, "PYTHONHASHSEED": "0"})
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"kpex failed on {cell}: see {log}")
    bad = extraction_problems(out, pins=set(subckt_ports(schematic, cell)), lvsdb=lvsdb_of(Path(f"{out}.d"), cell))
    if bad:
        out.rename(out.with_name(f"{out.name}.refused"))
        raise RuntimeError(f"kpex netlist of {cell} refused: {'; '.join(bad[:5])} (see {out}.refused)")


def lvsdb_of(run_dir: Path, cell: str) -> Path | None:
    """The LVS database kpex wrote for `cell` under its run directory (the nets' shapes)."""
    found = sorted(Path(run_dir).glob(f"*/{cell}.lvsdb.gz"))
    return found[0] if found else None


# --- what an extraction must be to be simulated ---------------------------------------------------
def _subckts(text: str) -> dict[str, dict]:
    """name -> {'pins', 'terminals': nets on a device or resistor, 'devices', 'caps': [(a, b, F)],
    'odd': lines inside it that are none of X, C, R}. Lines outside every subcircuit are not
    read (a file's .END, its includes)."""
    out: dict[str, dict] = {}
    cur = None
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].upper()
        if head == ".SUBCKT":
            cur = out[tok[1]] = {"pins": tok[2:], "terminals": set(), "devices": 0, "caps": [], "odd": []}
            continue
        if head.startswith(".ENDS"):
            cur = None
            continue
        if cur is None:
            continue
        if head[0] == "X":
            kind, nets, _ = _element(ln)
            cur["terminals"].update(nets)
            cur["devices"] += 1
        elif head[0] == "C" and len(tok) >= 4:
            cur["caps"].append((tok[1], tok[2], _farad(tok[3])))
        elif head[0] == "R" and len(tok) >= 4:
            cur["terminals"].update(tok[1:3])      # a wire's resistance: its ends are joined, not floating
        else:
            cur["odd"].append(ln)
    return out


def _farad(v: str) -> float:
    v = v.lower()
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)


CONDUCTORS = re.compile(r"^(metal\d|topmetal\d|poly|cont|via\d|topvia\d)", re.I)


def _well_only(lvsdb: Path, cell: str, nets: list[str]) -> set[str]:
    """Of `nets`, those whose shapes in kpex's LVS database lie on no wire layer (metal, poly,
    contact, via): the wells and buried layers a device is built in, not a wire."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    circuit = lvs.netlist().circuit_by_name(cell)
    wire_layers = [n for n in lvs.layer_names() if CONDUCTORS.match(n)]
    out = set()
    for n in nets:
        net = circuit.net_by_name(n.replace("\\", "")) if circuit else None
        if net is not None and all(lvs.shapes_of_net(net, lvs.layer_by_name(w), True).is_empty() for w in wire_layers):
            out.add(n)
    return out


def extraction_problems(netlist: Path, pins: set[str] = frozenset(), lvsdb: Path | None = None) -> list[str]:
    """Why an extracted netlist cannot be simulated as the layout: a subcircuit with devices but
    no capacitor (a leaf extracted inside a hierarchy: its wiring has none), or a floating net (a
    net with capacitance that reaches no device terminal and is no pin of the subcircuit or of
    `pins`, the schematic's). A floating net that is a well region only (no wire layer in kpex's
    LVS database, `lvsdb`) is part of a device, not a wire, and is not one."""
    subs = _subckts(Path(netlist).read_text())
    if not subs:
        return [f"{netlist}: no subcircuit"]
    bad = [f"{name}: {s['devices']} devices, no capacitance" for name, s in subs.items() if s["devices"] and not s["caps"]]
    bad += [f"{name}: a line that is no element kpex writes: {ln}" for name, s in subs.items() for ln in s["odd"][:3]]
    for name, s in subs.items():
        cap_nets = {n for a, b, _ in s["caps"] for n in (a, b)}
        floating = sorted(cap_nets - s["terminals"] - set(s["pins"]) - set(pins) - {"0"})
        if floating and lvsdb is not None:
            floating = sorted(set(floating) - _well_only(lvsdb, name, floating))
        bad += [f"{name}: net {n} floats (capacitance, no device terminal, no pin)" for n in floating]
    return bad


def total_capacitance(netlist: Path) -> float:
    """The sum of every capacitor in the netlist (F)."""
    return sum(c for s in _subckts(Path(netlist).read_text()).values() for _, _, c in s["caps"])


FLAT_TOTAL_TOL = 0.05


def total_mismatch(netlist: Path, reference: Path, tol: float = FLAT_TOTAL_TOL) -> str | None:
    """Why the total capacitance of `netlist` is not that of `reference` (the same layout
    extracted another way: a flattening that lost wires, a hierarchy that lost a leaf's) within
    `tol`; None when it is."""
    a, b = total_capacitance(netlist), total_capacitance(reference)
    if not (a > 0 and b > 0) or abs(a - b) > tol * b:
        return f"total capacitance {a * 1e15:.2f} fF against {b * 1e15:.2f} fF ({reference.name}), past {tol:.0%}"
    return None


def _element(ln: str) -> tuple[str, list[str], str]:
    """(kind, nets, the rest) of an element line: X devices (nets up to the model and its
    parameters), C / R / D two-terminal elements."""
    tok = ln.split()
    kind = tok[0][0].upper()
    if kind == "X":
        k = next((i for i, x in enumerate(tok) if "=" in x), len(tok))
        return kind, tok[1:k - 1], " ".join(tok[k - 1:])
    return kind, tok[1:3], " ".join(tok[3:])


def canonical(pins: list[str], lines: list[str]) -> tuple[list[str], list[str]]:
    """Sorted pins and the element lines with canonical inner-net and element names."""
    elems = [_element(ln) for ln in lines]
    named = set(pins)
    label = {n: (n if n in named else "") for _, nets, _ in elems for n in nets}
    for _ in range(8):                       # refine until the partition stops changing
        sig = defaultdict(list)
        for kind, nets, rest in elems:
            for i, n in enumerate(nets):
                others = tuple(label[m] for j, m in enumerate(nets) if j != i)
                role = i if kind == "X" else 0
                sig[n].append((kind, rest if kind == "X" else "", role,
                               others if kind == "X" else tuple(sorted(others)), rest if kind != "X" else ""))
        new = {n: n if n in named else hashlib.sha1(repr((label[n], sorted(sig[n]))).encode()).hexdigest()
               for n in label}
        if len(set(new.values())) == len(set(label.values())):
            label = new
            break
        label = new
    inner = sorted((n for n in label if n not in named), key=lambda n: (label[n], n))
    name = {n: n for n in named} | {n: f"n{k + 1}" for k, n in enumerate(inner)}
    out = []
    for kind, nets, rest in elems:
        ns = [name[n] for n in nets]
        if kind != "X":
            ns = sorted(ns)
        out.append((kind, ns, rest))
    out.sort(key=lambda e: (e[0], e[2] if e[0] == "X" else "", e[1], e[2]))
    count = defaultdict(int)
    text = []
    for kind, ns, rest in out:
        count[kind] += 1
        text.append(f"{kind}{count[kind]} {' '.join(ns)} {rest}".rstrip())
    return sorted(pins), text


def _model(ln: str) -> str:
    """The device model of an element line: the word before its first parameter."""
    tok = ln.split()
    k = next((i for i, x in enumerate(tok) if "=" in x), len(tok))
    return tok[k - 1]


def check_elements(cell: str, extracted: Path, elements: list[str], devices: list[str] | None = None) -> None:
    """An extraction to simulate holds every device model of the cell's CDL (or of `devices`,
    the schematic's device lines) and the wiring's capacitance, and no line kpex does not write
    (devices as X, capacitors C, resistors R)."""
    odd = [ln for ln in elements if ln[0].upper() not in "XCR"]
    if odd:
        raise SystemExit(f"{extracted}: lines that are no element kpex writes: {odd[:3]}")
    models = {_model(ln) for ln in elements if ln[0].upper() == "X"}
    cdl = devices if devices is not None else \
        [ln for ln in (CDL_DIR / f"{cell}.cdl").read_text().splitlines() if ln[:1].upper() in "MQDRX"]
    missing = sorted({_model(ln) for ln in cdl} - models)
    if not models or missing:
        raise SystemExit(f"{extracted}: {cell}_pex holds {sorted(models) or 'no devices'}; "
                         f"missing the CDL's {missing}")
    if not any(ln[0].upper() == "C" for ln in elements):
        raise SystemExit(f"{extracted}: {cell}_pex holds no capacitance (a cell extracted inside a hierarchy?)")


def wrap(cell: str, extracted: Path, out: Path) -> None:
    text = extracted.read_text()
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SystemExit(f"{extracted}: no .SUBCKT {cell}")
    ext_pins = m.group(1).split()
    cdl_pins = subckt_pins(cell)
    unknown = set(ext_pins) - set(cdl_pins)
    if unknown:
        raise SystemExit(f"{extracted}: pins {sorted(unknown)} are not in views/cdl/{cell}.cdl")
    # a CDL pin with no device (a line passing through the cell) is no pin of kpex's subcircuit,
    # but its coupling capacitors name it: it becomes a pin again, or it would float in ngspice
    inner = {tok for ln in text.splitlines() if ln[:1] in "CcRr" for tok in ln.split()[1:3]}
    passing = [p for p in cdl_pins if p not in ext_pins and p in inner]
    if passing:
        text = re.sub(rf"^(\.SUBCKT\s+{cell}\s+.*)$", lambda m: m.group(1) + " " + " ".join(passing),
                      text, count=1, flags=re.M | re.I)
        ext_pins = ext_pins + passing
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if re.match(rf"\.SUBCKT\s+{cell}\s", ln, re.I))
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ENDS", lines[i], re.I)), None)
    if end is None:
        raise SystemExit(f"{extracted}: .SUBCKT {cell} has no .ENDS")
    head = [ln for ln in lines[:start] if ln.startswith("*")]
    elements: list[str] = []
    for ln in lines[start + 1:end]:
        if ln.startswith("+") and elements:
            elements[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            elements.append(ln.strip())
    check_elements(cell, extracted, elements)
    run_dir = next((d for d in (Path(f"{extracted}.d"), extracted.parent / cell) if lvsdb_of(d, cell)), None)
    bad = extraction_problems(extracted, set(cdl_pins), lvsdb_of(run_dir, cell) if run_dir else None)
    if bad:
        raise SystemExit(f"{extracted}: " + "; ".join(bad[:5]))
    pins, body = canonical(ext_pins, elements)
    # written beside `out` and renamed into place: a reader never sees half a netlist
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    tmp.write_text("\n".join([*head, f".SUBCKT {cell}_pex {' '.join(pins)}", *body, f".ENDS {cell}_pex", "",
                              f".SUBCKT {cell} {' '.join(cdl_pins)}", f"Xpex {' '.join(pins)} {cell}_pex",
                              f".ENDS {cell}"]) + "\n")
    tmp.replace(out)


if __name__ == "__main__":
    wrap(sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]))


# --- a flat-extracted macro under the schematic's names -------------------------------------------
def schematic_names(lvsdb: Path, cell: str) -> dict[str, str]:
    """Layout net (as kpex names it in its netlist, `$73`) -> the schematic net it was paired
    with by kpex's own LVS (`SAE`), for the top-level nets of the schematic (names without a
    hierarchy dot). An LVS that did not match is an error, not a mapping."""
    import klayout.db as db

    if lvsdb is None or not Path(lvsdb).is_file():
        raise RuntimeError(f"{lvsdb}: no LVS database of {cell}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    pairs = [cp for cp in xref.each_circuit_pair()
             if cp.first() is not None and cp.first().name.upper() == cell.upper()]
    if len(pairs) != 1:
        raise RuntimeError(f"{lvsdb}: no layout circuit {cell} in kpex's LVS")
    status = str(pairs[0].status())
    if not status.startswith("Match"):
        raise RuntimeError(f"{lvsdb}: kpex's LVS of {cell} did not match ({status})")
    out: dict[str, str] = {}
    for np_ in xref.each_net_pair(pairs[0]):
        a, b = np_.first(), np_.second()
        if a is None or b is None:
            raise RuntimeError(f"{lvsdb}: a net of {cell} without a partner "
                               f"({a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'})")
        if "." not in b.expanded_name():
            out[a.expanded_name()] = b.expanded_name()
    return out


def name_nets(cell: str, extracted: Path, schematic: Path, lvsdb: Path, out: Path) -> None:
    """Write the flat extraction of `cell` as `.SUBCKT cell` with the schematic's pin order and
    the schematic's name on every top-level net kpex's LVS paired (SAE, REF, DL0, WL3 ...), so a
    bench probes `xrom.sae` in the extracted macro as in its CDL; the nets inside the leaf cells
    get canonical names (canonical()). The extraction must hold every device model of the
    schematic's leaves and capacitance (check_elements's rules) and no line kpex does not write."""
    text = re.sub(r"\n\+", " ", extracted.read_text())
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{extracted}: no .SUBCKT {cell}")
    names = schematic_names(lvsdb, cell)
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if re.match(rf"\.SUBCKT\s+{re.escape(cell)}\s", ln, re.I))
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ENDS", lines[i], re.I)), None)
    if end is None:
        raise RuntimeError(f"{extracted}: .SUBCKT {cell} has no .ENDS")
    elements = [ln.strip() for ln in lines[start + 1:end] if ln.strip() and not ln.lstrip().startswith("*")]
    try:
        check_elements(cell, extracted, elements, _schematic_devices(schematic))
    except SystemExit as e:
        raise RuntimeError(str(e)) from None

    def rename(n: str) -> str:
        return names.get(n.replace("\\", ""), n)

    # a net with capacitance on no device terminal and no pin is a device's well region (kpex's
    # LVS database: no wire layer; extraction_problems refuses any other): no DC path, so ngspice
    # cannot solve it. Its capacitors are left out and counted in the header.
    parsed = [_element(ln) for ln in elements]
    terminals = {n for kind, nets, _ in parsed if kind == "X" for n in nets} | set(m.group(1).split()) | {"0"}
    cap_only = {n for kind, nets, _ in parsed if kind == "C" for n in nets} - terminals
    not_wells = sorted(cap_only - _well_only(lvsdb, cell, sorted(cap_only))) if cap_only else []
    if not_wells:
        raise RuntimeError(f"{extracted}: nets {not_wells[:5]} float (capacitance, no device terminal, no pin)")
    renamed, dropped = [], []
    for ln, (kind, nets, rest) in zip(elements, parsed):
        if kind == "C" and cap_only & set(nets):
            dropped.append(_farad(rest.split()[0]))
            continue
        renamed.append(f"{ln.split()[0]} {' '.join(rename(n) for n in nets)} {rest}".rstrip())
    pins = subckt_ports(schematic, cell)
    ext_pins = [rename(p) for p in m.group(1).split()]
    if sorted(ext_pins) != sorted(pins):
        raise RuntimeError(f"{extracted}: pins {ext_pins} are not the schematic's {pins}")
    fixed = sorted(set(names.values()))
    _, body = canonical(fixed, renamed)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    note = (f"* left out: {len(dropped)} capacitors ({sum(dropped) * 1e15:.3f} fF) of {len(cap_only)} well-only "
            f"nets ({', '.join(sorted(cap_only))}), which have no device terminal")
    tmp.write_text("\n".join([f"* {cell}: flat klayout-pex 2.5D extraction (CC), nets named by kpex's LVS", note,
                              f".SUBCKT {cell} {' '.join(pins)}", *body, f".ENDS {cell}"]) + "\n")
    tmp.replace(out)


def _schematic_devices(schematic: Path) -> list[str]:
    """The device lines (M, Q, D, R) of a CDL and of the files it includes."""
    out = []
    for ln in Path(schematic).read_text().splitlines():
        inc = re.match(r'^\.INCLUDE\s+"?([^"\s]+)"?', ln, re.I)
        if inc:
            f = Path(inc.group(1))
            out += _schematic_devices(f if f.is_absolute() else Path(schematic).parent / f)
        elif ln[:1].upper() in "MQDR":
            out.append(ln)
    return out
