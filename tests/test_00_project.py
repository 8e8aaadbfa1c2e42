"""The project as CI receives it: found and installed without HOME, no clock deciding a result,
one run folder per test worker, no import circle, flow outputs kept out of git.

Each check is shown to catch the fault it exists for (a damaged copy beside the real thing)."""
from __future__ import annotations

import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from guidedot import cache
from guidedot.bench import spice

from conftest import ROOT

MAKE = shutil.which("make")


def make_value(var: str, env: dict[str, str], cwd: Path = ROOT) -> str:
    """What the Makefile gives `var` under `env` (the value only; nothing is built)."""
    p = subprocess.run([MAKE, "-s", "--no-print-directory", "--eval", f"print-var: ; @echo '$({var})'", "print-var"],
                       cwd=cwd, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


def bare_env(home: Path, **extra: str) -> dict[str, str]:
    """An empty HOME, and no PYENV_ROOT or PY312 unless given."""
    env = {k: v for k, v in os.environ.items() if k not in ("PYENV_ROOT", "PY312", "MAKEFLAGS", "MFLAGS")}
    return {**env, "HOME": str(home), **extra}


# --- Python 3.12 without HOME -----------------------------------------------------------------
def test_python312_found_with_an_empty_home(tmp_path):
    py = make_value("PYTHON312", bare_env(tmp_path, PYENV_ROOT=os.environ.get("PYENV_ROOT", "")))
    assert py, "the Makefile found no Python 3.12"
    out = subprocess.run([py, "-c", "import sys; print(sys.version_info[:2])"], capture_output=True, text=True).stdout
    assert out.strip() == "(3, 12)", (py, out)


def test_python_other_than_312_is_not_taken(tmp_path):
    """Deliberate test bug: PY312 naming a 3.11 or 3.13; it is passed over (just past the version on
    each side); no Python 3.12 anywhere gives an empty choice."""
    others = [p for p in ("/usr/bin/python3.11", "/usr/bin/python3.13", sys.executable) if Path(p).is_file()]
    assert len(others) >= 2
    path = f"{tmp_path}:/usr/bin:/bin"
    for other in others:
        ver = subprocess.run([other, "-c", "import sys; print(sys.version_info[:2])"], capture_output=True,
                             text=True).stdout.strip()
        got = make_value("PYTHON312", bare_env(tmp_path, PATH=path, PY312=other))
        if ver == "(3, 12)":
            assert got == other
        else:
            assert got == "", (other, ver, got)


def test_no_python312_stops_with_one_clear_line(tmp_path):
    """Deliberate test bug: a PATH without any Python 3.12; `make venv` says so in one line and
    creates nothing."""
    work = tmp_path / "clone"
    work.mkdir()
    for f in ("Makefile", "requirements.lock", "requirements-nodeps.txt", "pyproject.toml"):
        shutil.copy(ROOT / f, work / f)
    p = subprocess.run([MAKE, "-s", "venv"], cwd=work, env=bare_env(tmp_path, PATH=str(tool_bin(tmp_path))),
                       capture_output=True, text=True)
    assert p.returncode != 0
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("error:")]
    assert len(errors) == 1 and "Python 3.12" in errors[0], p.stderr
    assert not (work / ".venv").exists()


# --- caches and settings under build/ ---------------------------------------------------------
CACHE_VARS = ("XDG_CACHE_HOME", "XDG_CONFIG_HOME", "XDG_DATA_HOME", "XDG_STATE_HOME", "UV_CACHE_DIR",
              "MPLCONFIGDIR", "KLAYOUT_HOME")


@pytest.mark.parametrize("var", CACHE_VARS)
def test_tool_caches_under_build(tmp_path, var):
    value = make_value(var, bare_env(tmp_path))
    assert Path(value).is_relative_to(ROOT / "build"), (var, value)


def _ci_copy(tmp_path: Path, recipe: str) -> subprocess.CompletedProcess:
    """.ci/run in a copy whose `make test` runs `recipe`, with HOME an empty folder."""
    work, home = tmp_path / "ci", tmp_path / "home"
    (work / ".ci").mkdir(parents=True)
    (work / "reports").mkdir()
    home.mkdir()
    shutil.copy(ROOT / ".ci" / "run", work / ".ci" / "run")
    shutil.copy(ROOT / "reports" / "unmet.md", work / "reports" / "unmet.md")
    (work / "Makefile").write_text(f"test:\n\t{recipe}\n")
    return subprocess.run(["bash", str(work / ".ci" / "run")], env=bare_env(home), capture_output=True, text=True)


def test_ci_fails_a_run_that_writes_into_home(tmp_path):
    """Deliberate test bug: a stand-in `make test` that writes into HOME; .ci/run must fail it, and
    pass the same run writing under build/."""
    bad = _ci_copy(tmp_path / "bad", "mkdir -p $$HOME/.cache/tool && touch $$HOME/.cache/tool/settings")
    assert bad.returncode != 0 and "wrote into HOME" in bad.stdout and ".cache/tool/settings" in bad.stdout
    good = _ci_copy(tmp_path / "good", "mkdir -p build/home && touch build/home/settings")
    assert good.returncode == 0, good.stdout + good.stderr
    assert "reports/unmet.md" in good.stdout and "CI time: wall" in good.stdout


def test_ci_fails_a_run_whose_home_cannot_be_searched(tmp_path):
    """Deliberate test bug: HOME removed by the run; the search for what was written fails, and so
    does the run, never 'nothing written'."""
    bad = _ci_copy(tmp_path / "bad", "rm -rf $$HOME")
    assert bad.returncode != 0 and "cannot search HOME" in bad.stdout, bad.stdout


def test_an_empty_parameter_list_fails_the_run(tmp_path):
    """Deliberate test bug: a test module whose parametrize list came out empty (a glob that matched
    no file); under the project's pytest settings the run fails at collection."""
    (tmp_path / "test_empty.py").write_text(
        "# deliberate test bug: a parameter list built from files that match nothing\n"
        "import pytest\n\n\n@pytest.mark.parametrize('cell', [])\ndef test_cell(cell):\n    pass\n")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-c", str(ROOT / "pyproject.toml"),
                        "--rootdir", str(tmp_path), str(tmp_path / "test_empty.py")], capture_output=True, text=True)
    assert p.returncode != 0 and "Empty parameter set" in p.stdout, p.stdout


# --- the cell lists of make drc / lvs / pex ---------------------------------------------------------
@pytest.mark.parametrize("verb, fault", [("drc", "listing fails"), ("drc", "lists nothing"),
                                         ("lvs", "no CDL with a device"), ("pex", "no CDL with a device")])
def test_a_cell_list_that_fails_checks_nothing_and_fails(tmp_path, verb, fault):
    """Deliberate test bugs: a stand-in Python whose cell listing fails or lists nothing, a CDL
    folder without devices; make drc / lvs / pex in that copy fails naming why. `make -n` with cells
    and abut taken as made: only the verb's own recipe runs."""
    (tmp_path / "views" / "cdl").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "views" / "cdl" / "gd_blank.cdl").write_text(".SUBCKT gd_blank A\n.ENDS\n")
    fake = tmp_path / "python"
    fake.write_text("#!/bin/sh\n# deliberate test bug: a cell listing that "
                    + ("fails\nexit 3\n" if fault == "listing fails" else "lists nothing\nexit 0\n"))
    fake.chmod(0o755)
    p = subprocess.run([MAKE, "-n", "-o", "cells", "-o", "abut", verb, f"PY={fake}"], cwd=tmp_path,
                       env=bare_env(tmp_path), capture_output=True, text=True)
    why = "failed or listed no cell" if verb == "drc" else "no CDL in views/cdl with a device"
    assert p.returncode != 0 and f"error: " in p.stderr and why in p.stderr, p.stderr


def test_the_cell_lists_name_the_cells():
    """The same recipes in the tree: the sub-make that drc starts (its trace) names every drawn
    cell, the one of lvs and pex those with devices and not the device-less tap."""
    for verb, target, has, lacks in (("drc", "drc/{}.ok", "gd_tap", None), ("lvs", "lvs/{}.ok", "gd_senseamp", "gd_tap"),
                                     ("pex", "pex/{}.spice", "gd_senseamp", "gd_tap")):
        p = subprocess.run([MAKE, "-n", "-o", "cells", "-o", "abut", verb], cwd=ROOT, capture_output=True, text=True)
        trace = [ln for ln in p.stderr.splitlines() if ln.startswith("+ ") and " -j" in ln]
        assert len(trace) == 1 and "error: " not in p.stderr, p.stderr[-800:]
        assert f"build/{target.format(has)}" in trace[0]
        assert lacks is None or f"build/{target.format(lacks)}" not in trace[0]


# --- the machine's tools, checked up front ----------------------------------------------------
MACHINE_TOOLS = ("klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp")


def tool_bin(tmp_path: Path, drop: str = "") -> Path:
    """A folder holding only the machine's tools (less `drop`), to be the whole PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    for t in MACHINE_TOOLS:
        if t != drop and not (bin_dir / t).exists():
            (bin_dir / t).symlink_to(shutil.which(t))
    return bin_dir


def _tools_run(tmp_path: Path, drop: str = "", **extra: str) -> subprocess.CompletedProcess:
    """`make tools` with PATH holding only the machine's tools (less `drop`)."""
    return subprocess.run([MAKE, "-s", "tools"], cwd=ROOT, env=bare_env(tmp_path, PATH=str(tool_bin(tmp_path, drop)), **extra),
                          capture_output=True, text=True)


def test_machine_tools_present():
    p = subprocess.run([MAKE, "-s", "tools"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stderr == "", p.stderr


@pytest.mark.parametrize("tool", ["ngspice", "openroad", "klayout"])
def test_missing_machine_tool_named(tmp_path, tool):
    """Deliberate test bug: a PATH holding the machine's tools less one; `make tools` must fail
    naming it."""
    p = _tools_run(tmp_path, drop=tool)
    assert p.returncode != 0 and f"'{tool}' is not on PATH" in p.stderr, p.stderr


def test_missing_kit_named(tmp_path):
    """Deliberate test bug: PDK_ROOT pointing at no kit; `make tools` must fail naming it."""
    p = _tools_run(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert p.returncode != 0 and "no ihp-sg13g2 kit" in p.stderr, p.stderr


def test_kit_python_without_klayout_named(tmp_path):
    """Deliberate test bug: the kit's Python set to /usr/bin/python3, which may lack klayout; `make
    tools` must fail, naming it, exactly when it does."""
    p = _tools_run(tmp_path, PYTHON_EXE="/usr/bin/python3")
    has_klayout = subprocess.run(["/usr/bin/python3", "-c", "import klayout.db"], capture_output=True).returncode == 0
    assert (p.returncode == 0) == has_klayout, p.stderr
    if not has_klayout:
        assert "cannot import klayout" in p.stderr


# --- limits by count, never by the clock ------------------------------------------------------
CLOCK_LIMIT = re.compile(r"(?i)time-?" r"out|HANG_" r"SECONDS|\bsignal\.al" r"arm\b|\bulimit\s+-\w*t")


def clock_limits(text: str) -> list[int]:
    """Lines (1-based) that give a run a wall-clock limit (a keyword, a command, a CI setting)."""
    return [i for i, ln in enumerate(text.splitlines(), 1) if CLOCK_LIMIT.search(ln)]


def tracked_files() -> list[Path]:
    """Every tracked file: code, Makefile, .ci, sim/ decks, block/ scripts, docs, views."""
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    files = [ROOT / f for f in out.split("\0") if f]
    assert {"Makefile", ".ci/run", "block/flow.tcl"} <= {f.relative_to(ROOT).as_posix() for f in files}
    assert any(f.parts[-2] == "sim" for f in files)
    return files


def test_no_wall_clock_limit_decides_a_result():
    found = {str(f.relative_to(ROOT)): clock_limits(f.read_text()) for f in tracked_files()}
    assert {f: ls for f, ls in found.items() if ls} == {}


@pytest.mark.parametrize("line", [
    "p = subprocess.run(cmd, " + "time" + "out=300)",          # Python
    "\t" + "time" + "out 600 ngspice -b deck.sp",                # a Makefile recipe
    "    " + "time" + "out-minutes: 60",                         # a CI setting
    "python -m pytest --" + "time" + "out=900 tests",           # a pytest plug-in
    "signal.al" + "arm(120)",
    "ulimit" + " -t 3600",
    "HANG_" + "SECONDS = 900",
])
def test_clock_limit_is_caught(line):
    """Deliberate test bug: one line that gives a run a wall-clock limit (each form in turn);
    clock_limits must name its line."""
    assert clock_limits("x = 1\n" + line) == [2]


def test_words_about_time_are_not_a_limit():
    assert clock_limits("# ngspice runs to its end; a tool that hangs meets CI's own limit") == []
    assert clock_limits("print(f'{corner}: {len(jobs)} decks in {time.time() - t0:.0f} s wall')") == []


# --- one run folder per worker, one thread per ngspice run ---------------------------------------
def test_each_worker_has_its_own_run_folder(monkeypatch):
    folders = set()
    for w in ("gw0", "gw1"):
        monkeypatch.setenv("PYTEST_XDIST_WORKER", w)
        folders.add(cache.run_root(spice.BUILD_SIM))
    monkeypatch.delenv("PYTEST_XDIST_WORKER")
    folders.add(cache.run_root(spice.BUILD_SIM))
    assert len(folders) == 3 and all(f.parent == spice.BUILD_SIM for f in folders)


def test_ngspice_runs_in_the_worker_folder_on_one_thread():
    # the worker in the title: a result kept from another worker's run would name its folder
    deck = f"* threads, worker {cache.worker()}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"nthreads = $num_threads\"\necho \"sim_done = 1\"\n.endc\n.end\n"
    r = spice.run_deck("project_threads", deck, need=["nthreads"])
    assert r.values["nthreads"] == 1
    assert r.deck.parent.parent == cache.run_root(spice.BUILD_SIM)


# --- no import circle ------------------------------------------------------------------------
def import_graph(root: Path, package: str) -> dict[str, set[str]]:
    """Module -> the package's modules it imports (at the top or inside a function)."""
    def name(p: Path) -> str:
        parts = list(p.relative_to(root).with_suffix("").parts)
        return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)

    mods = {name(p): p for p in (root / package).rglob("*.py")}
    graph = {}
    for m, p in mods.items():
        here = m if p.name == "__init__.py" else m.rpartition(".")[0]
        deps = set()
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, ast.Import):
                deps |= {a.name for a in node.names if a.name in mods}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    up = here.split(".")[:len(here.split(".")) - node.level + 1]
                    base = ".".join(up + ([node.module] if node.module else []))
                for a in node.names:
                    full = f"{base}.{a.name}"
                    deps.add(full if full in mods else base)
        graph[m] = {d for d in deps if d in mods and d != m}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Groups of modules that import each other, directly or around a loop."""
    reach = {m: set() for m in graph}
    for m in graph:
        todo = list(graph[m])
        while todo:
            d = todo.pop()
            if d not in reach[m]:
                reach[m].add(d)
                todo += graph[d]
    groups = {frozenset({m} | {d for d in reach[m] if m in reach[d]}) for m in graph if m in reach[m]}
    return sorted(sorted(g) for g in groups)


def test_no_import_circle():
    assert circles(import_graph(ROOT, "guidedot")) == []


def test_import_circle_is_caught(tmp_path):
    """Deliberate test bug: a package whose pair of modules import each other only inside functions;
    that is a circle too, and the package without it has none."""
    pkg = tmp_path / "pkg"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "macro.py").write_text("def main():\n    from pkg.readback import read_words\n")
    (pkg / "readback.py").write_text("def read_words():\n    from .macro import main\n")
    (pkg / "plan.py").write_text("")
    assert circles(import_graph(tmp_path, "pkg")) == [["pkg.macro", "pkg.readback"]]
    (pkg / "readback.py").write_text("from pkg.plan import *\n")
    assert circles(import_graph(tmp_path, "pkg")) == []


# --- flow outputs stay out of git ------------------------------------------------------------
def ignored(paths: list[str]) -> set[str]:
    p = subprocess.run(["git", "check-ignore", "--no-index", *paths], cwd=ROOT, capture_output=True, text=True)
    return set(p.stdout.split())


def test_flow_outputs_are_ignored():
    outputs = ["block/gd_block.spef", "block/gd_block.def", "sim/run.log", "x/macro.gds", "x/w.raw"]
    assert ignored(outputs) == set(outputs)


def test_sources_are_not_ignored():
    sources = ["guidedot/tech.py", "sim/col_read.sp", "views/lef/gd_tap.lef", "reports/unmet.md",
               "views/lib/guidedot_typ_1p20V_25C.lib", "tests/cases/rom16x4.hex"]
    assert ignored(sources) == set()


# --- every deliberate test bug says so, and tests/faults/INDEX.md lists it ------------------------
LABEL = "deliberate test bug"
PLANTING_MODULES = ("damage", "faults")       # tests/damage.py, tests/faults/*.py
INDEX = ROOT / "tests" / "faults" / "INDEX.md"
INDEX_HEAD = ["test", "deliberate test bug", "check that catches it"]


def _planting_imports(tree: ast.Module) -> set[str]:
    """Names a module binds by importing from damage, faults or faults.* (at the top or inside a
    function)."""
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and not node.level and (node.module or "").split(".")[0] in PLANTING_MODULES:
            names |= {a.asname or a.name for a in node.names}
        elif isinstance(node, ast.Import):
            names |= {a.asname or a.name.split(".")[0] for a in node.names if a.name.split(".")[0] in PLANTING_MODULES}
    return names


def _test_functions(tree: ast.Module) -> list[ast.FunctionDef]:
    """The module's test functions: top level, or in a class."""
    found = []
    for node in tree.body:
        body = node.body if isinstance(node, ast.ClassDef) else [node]
        found += [f for f in body if isinstance(f, (ast.FunctionDef, ast.AsyncFunctionDef)) and f.name.startswith("test_")]
    return found


def _plants(func: ast.FunctionDef, imported: set[str]) -> bool:
    """The function (its name, body, decorators and parameters) uses a name imported from damage
    or faults, or a name with 'garble' in it (any case), or takes a garble parameter. Decorators
    count: a fault list often reaches the test only through its parametrize."""
    if "garble" in func.name.lower():
        return True
    for node in ast.walk(func):
        if isinstance(node, ast.Name) and (node.id in imported or "garble" in node.id.lower()):
            return True
        if isinstance(node, ast.Attribute) and "garble" in node.attr.lower():
            return True
        if isinstance(node, ast.arg) and "garble" in node.arg.lower():
            return True
    return False


def planted_and_labelled(source: str) -> tuple[set[str], set[str]]:
    """Of one test module's text: (the test functions that plant a deliberate test bug by the names
    they use, the test functions whose docstring says 'deliberate test bug', any case and wrapped
    across lines or not)."""
    tree = ast.parse(source)
    imported = _planting_imports(tree)
    funcs = _test_functions(tree)
    return ({f.name for f in funcs if _plants(f, imported)},
            {f.name for f in funcs if LABEL in " ".join((ast.get_docstring(f) or "").split()).lower()})


def index_rows(text: str) -> list[str]:
    """The `test` column (file::function) of the one Markdown table of INDEX.md's text, a row per
    entry; a text without that table, or with a second one, is an error."""
    tables, run = [], []
    for ln in [*text.splitlines(), ""]:
        if ln.lstrip().startswith("|"):
            run.append([c.strip() for c in ln.strip().strip("|").split("|")])
        elif run:
            tables, run = [*tables, run], []
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} tables, need one")
    (table,) = tables
    if table[0] != INDEX_HEAD or len(table) < 2 or not all(set(c) <= set("-: ") for c in table[1]):
        raise ValueError(f"the table's head is {table[0]}, need {INDEX_HEAD} and a rule under it")
    bad = [r for r in table[2:] if len(r) != len(INDEX_HEAD) or not re.fullmatch(r"`?tests/test_\w+\.py::\w+`?", r[0])]
    if bad:
        raise ValueError(f"rows that are not file::function and two more cells: {bad[:3]}")
    return [r[0].strip("`") for r in table[2:]]


def deliberate_bug_problems(sources: dict[str, str], index: str) -> list[str]:
    """sources: tests/test_*.py path -> its text. A planting function whose docstring does not say
    so; a labelled function the index lacks; a row twice; a row naming no labelled function."""
    problems, labelled = [], set()
    for path, text in sorted(sources.items()):
        planted, said = planted_and_labelled(text)
        problems += [f"{path}::{f}: plants a deliberate test bug, its docstring does not say so" for f in sorted(planted - said)]
        labelled |= {f"{path}::{f}" for f in said}
    try:
        rows = index_rows(index)
    except ValueError as e:
        return [*problems, f"index: {e}"]
    problems += [f"{r}: indexed {rows.count(r)} times" for r in sorted(set(rows)) if rows.count(r) > 1]
    problems += [f"{r}: labelled, not in the index" for r in sorted(labelled - set(rows))]
    problems += [f"{r}: in the index, not a test labelled '{LABEL}'" for r in sorted(set(rows) - labelled)]
    return problems


def test_every_deliberate_test_bug_is_labelled_and_indexed():
    """Each test whose code uses a name from damage or faults, or a garble, is labelled (LABEL in
    its docstring); tests/faults/INDEX.md lists exactly the labelled tests."""
    sources = {f"tests/{p.name}": p.read_text() for p in sorted((ROOT / "tests").glob("test_*.py"))}
    planted = {f"{path}::{f}" for path, text in sources.items() for f in planted_and_labelled(text)[0]}
    assert {"tests/test_03_lvs.py::test_leaf_fault_fails_the_make_rule", "tests/test_05_damaged_copies.py::test_rom_via_removed_fails_lvs",
            "tests/test_02_drc.py::test_garbled_drc_run_is_not_a_verdict"} <= planted, "the name rules found nothing"
    assert deliberate_bug_problems(sources, INDEX.read_text()) == []


SMALL_MODULE = '''\
import faults.lvs
import pytest
from damage import Damaged
from faults.netlists import swap_pins as swap


def test_labelled(gds):
    """Deliberate test bug: a via removed in a copy."""
    Damaged(gds)


def test_unlabelled(gds):
    """A via removed in a copy."""
    Damaged(gds)


def test_aliased():
    swap("gd_x", "A", "B")


@pytest.mark.parametrize("fault", faults.lvs.LEAF_FAULTS)
def test_in_a_decorator(fault):
    """Each fault."""


def test_garbled_report(tmp_path):
    """A report cut short."""


def test_fixture(garble):
    """Each garble."""


def test_design(gds):
    """The design as built."""
'''
SMALL_INDEX = """A table of one labelled test and one that does not exist:

| test | deliberate test bug | check that catches it |
|---|---|---|
| `tests/test_small.py::test_labelled` | a via removed | LVS fails |
| `tests/test_small.py::test_ghost` | none | none |
"""


def test_unlabelled_or_unindexed_deliberate_test_bug_is_caught():
    """Deliberate test bugs in text: a small module whose planting functions lack the label (a name
    from damage, an alias from faults.netlists, a fault list in a decorator, a garble in a name or a
    parameter), and an index row naming no test; the checker names each, and passes the module
    labelled with its index complete. A second table, a head other than the index's, a row twice:
    each named too."""
    unlabelled = ["test_aliased", "test_fixture", "test_garbled_report", "test_in_a_decorator", "test_unlabelled"]
    assert deliberate_bug_problems({"tests/test_small.py": SMALL_MODULE}, SMALL_INDEX) == [
        *(f"tests/test_small.py::{f}: plants a deliberate test bug, its docstring does not say so" for f in unlabelled),
        f"tests/test_small.py::test_ghost: in the index, not a test labelled '{LABEL}'"]
    fixed = re.sub(r'(def (test_\w+)\([^)]*\):\n    """)', lambda m: m.group(1)
                   + ("Deliberate test bug: " if m.group(2) in unlabelled else ""), SMALL_MODULE)
    fixed = fixed.replace('def test_aliased():\n', 'def test_aliased():\n    """Deliberate test bug: two pins swapped."""\n')
    assert planted_and_labelled(fixed)[1] == {"test_labelled", *unlabelled}
    rows = "".join(f"| `tests/test_small.py::{f}` | x | y |\n" for f in ["test_labelled", *unlabelled])
    head = "| test | deliberate test bug | check that catches it |\n|---|---|---|\n"
    assert deliberate_bug_problems({"tests/test_small.py": fixed}, head + rows) == []
    assert deliberate_bug_problems({"tests/test_small.py": fixed}, head + rows + rows.splitlines(keepends=True)[0]) == \
        ["tests/test_small.py::test_labelled: indexed 2 times"]
    assert deliberate_bug_problems({}, head + "\nand\n\n" + head) == ["index: 2 tables, need one"]
    assert deliberate_bug_problems({}, head.replace("check that catches it", "check")).pop().startswith("index: the table's head")


# --- every unbuilt part of the mission stands in reports/unmet.md -------------------------------
# row name (its first cell begins so) -> the test whose existence is the part's own check; until
# that test exists the row stands and says "not built"
UNBUILT = {
    "The macro's Liberty at typ and slow": "tests/test_45_macro_liberty.py",
    "Monte Carlo of the extracted decoder-plus-sense path, CI batch": "tests/test_23_macro_mc.py",
    "Monte Carlo of the extracted decoder-plus-sense path, full samples": "tests/test_23_macro_mc.py",
    "The macro placed and routed in an OpenROAD block": "tests/test_51_macro_block.py",
    "The four damaged macros caught in simulation": "tests/test_26_damaged_macros.py",
    "Device safety in the macro transient": "tests/test_25_macro_safety.py",
    "Read-back of every word of two images after extraction": "tests/test_16_every_word_extracted.py",
    "Liberty and Verilog of the cells that have none": "tests/test_45_cell_views.py",
    "The fast corner of the cells' Liberty": "tests/test_45_cell_views.py",
    "A PDF datasheet": "tests/test_19_datasheet_pdf.py",
    "Next release: a latch-array register file": "tests/test_60_regfile.py",
    "Next release: a small CAM": "tests/test_61_cam.py",
}


def unbuilt_missing(text: str, root: Path = ROOT) -> list[str]:
    """Unbuilt parts whose own test does not exist yet and that have no row of the unmet list
    saying 'not built' (a row's first cell begins with the part's name)."""
    rows = [ln for ln in text.splitlines() if ln.startswith("| ")]
    out = []
    for name, test in UNBUILT.items():
        if (root / test).exists():
            continue
        mine = [ln for ln in rows if ln[2:].startswith(name)]
        if len(mine) != 1 or "not built" not in mine[0]:
            out.append(f"{name}: {len(mine)} row(s){'' if not mine else ', none saying not built'} (its test {test} does not exist)")
    return out


def test_every_unbuilt_part_stands_in_the_unmet_list():
    assert unbuilt_missing((ROOT / "reports" / "unmet.md").read_text()) == []


def test_an_unbuilt_part_left_out_of_the_list_is_caught(tmp_path):
    """Deliberate test bug: copies of the unmet list with one part's row cut, with its 'not built'
    gone, and with it twice; each is caught. A row may go once its part's own test exists."""
    text = (ROOT / "reports" / "unmet.md").read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| A PDF datasheet"))
    for bad in (text.replace(row + "\n", ""), text.replace(row, row.replace("not built", "partly")),
                text.replace(row, row + "\n" + row)):
        assert [m.split(":")[0] for m in unbuilt_missing(bad)] == ["A PDF datasheet"]
    (tmp_path / "tests").mkdir()
    (tmp_path / UNBUILT["A PDF datasheet"]).write_text("")
    assert "A PDF datasheet" not in " ".join(unbuilt_missing(text.replace(row + "\n", ""), tmp_path))


def test_ci_prints_the_unmet_list_last():
    """.ci/run prints reports/unmet.md after the run, pass or fail, and fails if it cannot."""
    run = (ROOT / ".ci" / "run").read_text()
    assert run.rstrip().splitlines()[-2:] == ["cat reports/unmet.md || status=1", 'exit "$status"']
