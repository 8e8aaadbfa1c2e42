"""Give a kpex netlist the pin order of the cell's hand-written CDL, so a bench can swap the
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

from guidedot.tile import CDL_DIR, subckt_pins


KPEX = Path(sys.executable).parent / "kpex"


def extract(gds: Path, cell: str, schematic: Path, out: Path, log: Path) -> None:
    """kpex 2.5D (CC mode, one thread: tests run many at once) of `cell` in `gds` into `out`;
    its run directory is <out>.d. Callers hold the lock of `out` (guidedot.cache). A fixed hash
    seed keeps kpex's own Python set orders still; wrap() makes the rest canonical."""
    with open(log, "w") as f:
        p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC", "--threads", "1",
                            "--gds", str(gds), "--cell", cell, "--schematic", str(schematic),
                            "--out-dir", f"{out}.d", "--out-netlist", str(out)], stdout=f, stderr=subprocess.STDOUT,
                           env={**os.environ, "PYTHONHASHSEED": "0"})
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"kpex failed on {cell}: see {log}")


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


def check_elements(cell: str, extracted: Path, elements: list[str]) -> None:
    """An extraction to simulate holds every device model of the cell's CDL and the wiring's
    capacitance, and no line kpex does not write (devices as X, capacitors C, resistors R)."""
    odd = [ln for ln in elements if ln[0].upper() not in "XCR"]
    if odd:
        raise SystemExit(f"{extracted}: lines that are no element kpex writes: {odd[:3]}")
    models = {_model(ln) for ln in elements if ln[0].upper() == "X"}
    cdl = [ln for ln in (CDL_DIR / f"{cell}.cdl").read_text().splitlines() if ln[:1].upper() in "MQDRX"]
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
    pins, body = canonical(ext_pins, elements)
    # written beside `out` and renamed into place: a reader never sees half a netlist
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    tmp.write_text("\n".join([*head, f".SUBCKT {cell}_pex {' '.join(pins)}", *body, f".ENDS {cell}_pex", "",
                              f".SUBCKT {cell} {' '.join(cdl_pins)}", f"Xpex {' '.join(pins)} {cell}_pex",
                              f".ENDS {cell}"]) + "\n")
    tmp.replace(out)


if __name__ == "__main__":
    wrap(sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]))
