"""Files under build/ that several test workers or benches may want at once.

Each file has its own lock (`.<name>.lock` beside it): the first caller builds it under a
private temporary name and renames it into place, the others wait and then read it. A file
that is there is never rebuilt, so a half-written file is never seen."""
from __future__ import annotations

import fcntl
import hashlib
import os
import pickle
import subprocess
from collections.abc import Callable, Iterator
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PEX = BUILD / "pex"


@contextmanager
def locked(path: Path) -> Iterator[None]:
    """Hold the lock of `path` (one lock per file, not per directory)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(f".{path.name}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def once(path: Path, make: Callable[[Path], object]) -> Path:
    """`path`, made by make(tmp) under the lock if it is not there yet; make writes `tmp`."""
    with locked(path):
        if not path.is_file():
            tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp{path.suffix}")
            try:
                make(tmp)
                if not tmp.is_file():
                    raise RuntimeError(f"{make} wrote no {tmp}")
                tmp.replace(path)
            finally:
                tmp.unlink(missing_ok=True)
    return path


def worker() -> str:
    """This process's test worker (pytest-xdist's gw0, gw1 ...), or `main` outside the tests."""
    return os.environ.get("PYTEST_XDIST_WORKER", "main")


def run_root(base: Path) -> Path:
    """base/<worker>: where this worker runs its tools, apart from every other worker."""
    return base / worker()


def pex_netlist(cell: str) -> Path:
    """build/pex/<cell>.spice (kpex 2.5D, the CDL's pin order) through the Makefile rule, so a
    bench, a test and `make pex` make it the same way; kpex's run directory is per cell."""
    out = PEX / f"{cell}.spice"
    with locked(out):
        subprocess.run(["make", "-s", str(out.relative_to(ROOT))], cwd=ROOT, check=True)
    if not out.is_file():
        raise RuntimeError(f"make wrote no {out}")
    return out


def pex_netlists(cells) -> dict[str, Path]:
    return {c: pex_netlist(c) for c in cells}


def pex_rule(makefile: Path = ROOT / "Makefile") -> str:
    """The Makefile's rule that extracts a cell (target line and recipe: kpex's options, the
    wrapper): an input of every extracted figure, where the rest of the Makefile is not."""
    lines = makefile.read_text().splitlines()
    at = [i for i, ln in enumerate(lines) if ln.startswith("$(BUILD)/pex/%.spice:")]
    if len(at) != 1:
        raise RuntimeError(f"{makefile}: {len(at)} rules for $(BUILD)/pex/%.spice, not one")
    end = next((i for i in range(at[0] + 1, len(lines)) if not lines[i].startswith("\t")), len(lines))
    return "\n".join(lines[at[0]:end])


def pex_inputs(cells) -> list:
    """What the cells' kpex netlists are made from, for the digest of a committed result: each
    cell's GDS (written the same, byte for byte, for the same layout), its CDL, the Makefile's
    extraction rule, the wrapper and the kpex and KLayout versions. A committed result is keyed
    on its inputs, never on a file a run built."""
    from importlib.metadata import version

    out: list = []
    for c in cells:
        gds = BUILD / "gds" / f"{c}.gds"
        if not gds.is_file():
            raise FileNotFoundError(f"{gds}: not built (make cells): a digest needs the layout")
        out += [c, gds, ROOT / "views" / "cdl" / f"{c}.cdl"]
    return out + [pex_rule(), ROOT / "guidedot" / "signoff" / "pexwrap.py", version("klayout-pex"), version("klayout")]


NETLISTS = (".spice", ".cdl", ".sp")


def digest(inputs) -> str:
    """sha1 of the inputs: files by content, other values by repr. A netlist's comment lines are
    left out (kpex dates its output), so the same circuit gives the same digest on every run."""
    h = hashlib.sha1()
    for x in inputs:
        if isinstance(x, Path):
            data = x.read_bytes()
            if x.suffix in NETLISTS:
                data = b"\n".join(ln for ln in data.splitlines() if not ln.lstrip().startswith(b"*"))
            h.update(data)
        else:
            h.update(repr(x).encode())
        h.update(b"\0")
    return h.hexdigest()


def memo(name: str, inputs, compute):
    """compute()'s result, once for the given inputs (see digest), pickled under build/memo/:
    tests that need the same characterization share one run."""
    path = once(BUILD / "memo" / f"{name}_{digest(inputs)[:16]}.pkl",
                lambda tmp: tmp.write_bytes(pickle.dumps(compute())))
    return pickle.loads(path.read_bytes())
