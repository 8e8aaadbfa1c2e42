"""Give a kpex netlist the pin order of the cell's hand-written CDL, so a bench can swap the
extracted netlist for the schematic one by file name alone. The extracted subcircuit is kept
as <cell>_pex and wrapped; a CDL pin the extraction dropped (a floating net) stays open."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from guidedot.tile import subckt_pins


KPEX = Path(sys.executable).parent / "kpex"


def extract(gds: Path, cell: str, schematic: Path, out: Path, log: Path) -> None:
    """kpex 2.5D (CC mode, one thread: tests run many at once) of `cell` in `gds` into `out`;
    its run directory is <out>.d. Callers hold the lock of `out` (guidedot.cache). kpex numbers
    nets in Python set order: a fixed hash seed gives the same netlist every run."""
    with open(log, "w") as f:
        p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC", "--threads", "1",
                            "--gds", str(gds), "--cell", cell, "--schematic", str(schematic),
                            "--out-dir", f"{out}.d", "--out-netlist", str(out)], stdout=f, stderr=subprocess.STDOUT,
                           env={**os.environ, "PYTHONHASHSEED": "0"})
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"kpex failed on {cell}: see {log}")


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
    body = re.sub(rf"^(\.SUBCKT\s+){cell}\b", rf"\g<1>{cell}_pex", text, flags=re.M | re.I)
    body = re.sub(rf"^(\.ENDS\s+){cell}\b", rf"\g<1>{cell}_pex", body, flags=re.M | re.I)
    out.write_text(f"{body}\n.SUBCKT {cell} {' '.join(cdl_pins)}\n"
                   f"Xpex {' '.join(ext_pins)} {cell}_pex\n.ENDS {cell}\n")


if __name__ == "__main__":
    wrap(sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]))
