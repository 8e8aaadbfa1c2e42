"""DELIBERATE TEST BUGS: the fixed list of faults the tests plant in copies of the design, each
with the check that must catch it. Nothing here is imported by guidedot/; the benches measure
the design they are given, and a test hands them a damaged copy.

  lvs.py       netlist faults for the kit LVS (a device 5 nm off, ports swapped in a .SUBCKT line)
  netlists.py  netlist faults for the benches (a device cut, a pin swapped or opened, a gate tied
               off), each applied to a copy of the netlist a bench would simulate
  models.py    Verilog model faults for the Icarus-against-ngspice comparison
  decks.py     faults in a deck a bench wrote (a node held at a supply)

Layout faults (a shape cut, moved or removed in a copy of a GDS) are made with tests/damage.py
where each test needs them; each such test names the check that catches it.

tests/faults/INDEX.md lists every test that plants a deliberate test bug, with the check that catches it."""
from __future__ import annotations

from pathlib import Path
from typing import Callable, Mapping

from guidedot.bench.spice import netlist_path


def damaged(cell: str, edit: Callable[[str], str], out: Path,
            netlists: Mapping[str, Path] | None = None) -> dict[str, Path]:
    """Deliberate test bug: `netlists` with `cell`'s netlist (the one a bench would simulate: the
    given one, else the CDL) replaced by a copy in `out` that `edit` changed; an edit that changes
    nothing is an error."""
    src = netlist_path(cell, netlists)
    text = src.read_text()
    bad = edit(text)
    if bad == text:
        raise AssertionError(f"fault {getattr(edit, '__name__', edit)} changed nothing in {src}")
    out.mkdir(parents=True, exist_ok=True)
    dst = out / f"{cell}.{getattr(edit, '__name__', 'edit')}{src.suffix}"
    dst.write_text(bad)
    return {**(netlists or {}), cell: dst}
