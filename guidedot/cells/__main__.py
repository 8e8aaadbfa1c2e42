"""Write one GDS per leaf cell: build/gds/<cell>.gds with the single top cell <cell>."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from guidedot.cells import CELLS
from guidedot.draw import write_gds


def write_cell(name: str, out_dir: Path) -> Path:
    comp = CELLS[name]()
    if comp.name != name:
        raise SystemExit(f"generator for {name} produced cell {comp.name}")
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    tmp = path.with_name(f".{name}.tmp.gds")
    write_gds(comp, tmp)
    if path.is_file() and path.read_bytes() == tmp.read_bytes():
        tmp.unlink()        # the same layout: the file and its time stay, so make keeps what was made from it
    else:
        tmp.replace(path)   # never leave a partial GDS behind
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--out", type=Path, default=Path("build/gds"))
    ap.add_argument("--list", action="store_true", help="print the cell names and stop")
    a = ap.parse_args(argv)
    if a.list:
        print("\n".join(CELLS))
        return 0
    unknown = [n for n in a.cells if n not in CELLS]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in a.cells or CELLS:
        print(write_cell(name, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
