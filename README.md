# guidedot-rom

An open ROM macro and leaf-cell library for the IHP SG13G2 130 nm SiGe BiCMOS kit, whose row
decoder uses the multi-emitter BiCMOS idea (one inverter per input, each driving its own npn13G2
emitter follower, the emitters OR-dotted). See `../shared/references/INDEX.md` for the papers
and `docs/slice_grid.md` for the grid every cell is drawn on.

## Set up and run (fresh machine)

Needs the kit in `$PDK_ROOT/ihp-sg13g2`, KLayout's Python in `$PYTHON_EXE` (for the kit's
run_drc.py / run_lvs.py), the machine's klayout, ngspice, openroad, sta and yosys on PATH, and a
Python 3.12 (klayout-pex needs it). Both commands create `.venv` first; nothing needs HOME:

- Python 3.12 is `PY312` if given, else pyenv's (under `$PYENV_ROOT`, or beside the `pyenv` on
  PATH), else `python3.12` on PATH; none gives one line `error: no Python 3.12 ...` and no venv.
- `make tools` (run before the venv) checks the machine's tools and the kit, each missing one
  named in one line, and installs from Debian what a fresh machine may lack (iverilog).
- Every tool's cache and settings (uv, pip, KLayout, matplotlib, XDG) live in `build/home`;
  `.ci/run` fails a run that writes anything into HOME. `make clean` keeps `build/home`.

    make macro      # the 64x16 macro (CONFIG=tests/cases/<case>.yaml for another): build/macro/<name>/
    make test       # every check (kit DRC and LVS of cells, arrays and macros, benches, damaged copies)

`make test` runs pytest on every core (`-n nproc`, each worker with its own scratch folder under
build/pytest and its own ngspice run folder build/sim/<worker>/, one ngspice thread per run); CI
(`bash .ci/run`) runs it on a clean clone and prints its wall and CPU time and `reports/unmet.md`
last. No clock decides a result: a run is bounded by its own counts (steps, samples, retries of a
crashed KLayout) and a tool that hangs meets CI's own limit. Times and the budget left for the
macro's checks: reports/ci_time.md. Inside the venv, `guidedot-rom
CONFIG.yaml [--signoff]` is the same command as `make macro` (`make macro-signoff` adds the kit
DRC and LVS). Results that tests share (kpex netlists, ngspice values, kit DRC/LVS verdicts,
characterizations) are kept under build/ by the content of their inputs; `make clean` drops them.

Results too long to make again in every CI run on two cores are committed with the run that
made them (commit and command) and the digest (sha1) of every input they are made from (code,
decks, CDLs, the layouts and CDLs each extraction is made from with kpex's rule and version, the
kit's model cards and OSDI models, the ngspice build; never a file a run built itself):

| command | report | CI makes again (tests) |
|---|---|---|
| `make lib` | views/lib/*.lib (the digest is each library's `revision`) | one combinational and one sequential cell per library (41, 42) |
| `make safety` | reports/safety.md | per slice and corner the supply, load, bias and clamp cases that bound it (20) |
| `make read-proof` | reports/read_proof.md: the 64x16's half-row reads on its CDL, the flat-extracted 64x4 and 64x1 adverse macros' covering reads, one part per read | the parts of each side's least margin: the 64x16's, and on the extraction of rom64x1_adverse (14, 16) |
| `make column-proof` | reports/column_proof.md: every gated column read | the least-margin read per corner and the read that misses (34) |
| `make ctrl-proof` | reports/ctrl.md: the timer, colsel, rowctl and iref benches at every corner | the timer at its tightest corner, colsel, rowctl, iref (08) |
| `make wldrvclk`, `make wldrvclkh` | reports/wldrv_clk.md, reports/wldrv_clkh.md: the wordline drivers at every corner and load | the case closest to each limit (33, 37, 38) |

CI checks that each digest is today's, checks every number the report states against its limit,
and makes the covering part again, which must give the committed numbers; every damaged copy is
still planted and caught in every run. A change to any input fails CI until the command is run and
its result committed (guidedot/bench/proof.py reads a kept report strictly).

Other targets: `make cells` (every leaf cell: build/gds/<cell>.gds), `make list-cells`, `make drc`,
`make lvs`, `make pex` (klayout-pex 2.5D), `make xor`, `make abut` (abutment arrays), `make views`
(LEF + Liberty, below), `make block` (routed OpenROAD block), `make sta`, `make readback` / `make readback-corners` (the macro read from its pins on its CDL), `make readback-pex` (the same on the macro's flat klayout-pex extraction, nets named by its LVS) and `make readback-extracted` (every extracted read at typ and slow judged at 6 sigma on each side: reports/readback_extracted.md), `make wldrvclk` (clocked
and static wordline drivers on kpex: reports/wldrv_clk.md), `make wldrvclkh` (half-row clocked drivers:
reports/wldrv_clkh.md), `make read-proof`, `make column-proof`, `make ctrl-proof` (the kept
proofs above), `make areg` (the address register on kpex: reports/areg.md), `make safety`
/ `make mc` / `make sizing` (decoder benches: reports/safety.md, reports/mc.md), `make report` (ME
against CMOS decoder paths after extraction: reports/me_vs_cmos.md), `make macro-views` (the
test macros' LEF, stub, model and datasheet into views/macro/), `make clean`. Decks live in
`sim/` (see sim/README.md). Where a read's time goes: `python -m guidedot.bench.stages CONFIG
--corner C` (CLK -> wordline -> replica trip -> SAE -> DOUT); leaf-cell variants of that path
before layout: `python -m guidedot.bench.speed_study` (reports/read_speed.md).

## Layout of the repository

| path | what |
|---|---|
| `guidedot/tech.py` | layers, rules, slice grid, supplies, metal assignment (the only place with layer facts) |
| `guidedot/draw.py`, `guidedot/devices.py` | drawing helpers; the kit's own PCells (npn13G2, Schottky) as static cells, never redrawn |
| `guidedot/tile.py` | abutment on the grid, and the netlist written from the same intent |
| `guidedot/cache.py` | files under build/ that parallel workers share: one lock per file, atomic rename; kpex netlists |
| `guidedot/cells/` | one generator per leaf cell (gdsfactory `@gf.cell`); `python -m guidedot.cells` writes them |
| `views/cdl/<cell>.cdl` | the CDL of each cell, written from the circuit (not derived from the layout) |
| `guidedot/rom/` | the macro: content file (`content.py`), configuration (`config.py`), address and column plan (`plan.py`), floorplan, placement and wiring (`macro.py`, `wiring.py`), the CDL from the circuit (`netlist.py`), read-back from the GDS (`readback.py`); docs/macro.md |
| `guidedot/views/` | LEF (`lef.py`), Liberty (`liberty.py`, sequential cells in `char_seq.py`), the macro's black-box Verilog (`verilog.py`) |
| `guidedot/bench/` | ngspice runner (`spice.py`, decks in `sim/`) and every bench: the macro read from its pins (`macro_read.py`), safety, Monte Carlo (`mc.py`), column read, periphery, restorer, sizing, ME against CMOS (`me_vs_cmos.py`), Verilog against ngspice (`vectors.py`) |
| `guidedot/signoff/` | the kit's run_drc.py / run_lvs.py (`kit.py`, refuses a run that did not happen; `lvs_in_order`: LVS that sees the port order; `drc_cells`: many layouts in one DRC run, a gallery 200 um apart, past the deck's longest rule distance, each marker given to its layout), kit-cell XOR, abutment arrays, kpex wrapper |
| `tests/` | numbered by hierarchy (0x leaf cells, 1x content files and the macro, its read-back from the pins on the CDL and on its flat extraction, 2x decoder benches, 3x periphery, 4x views, 5x block); `tests/damage.py` makes the damaged copies; `tests/faults/` holds the deliberate test bugs, each with the check that must catch it (index in its `__init__.py`: LVS, netlists, decks, models); `guidedot/` plants none |
| `reports/` | measured reports; `reports/unmet.md` is the one list of figures not yet met |

`pyproject.toml` declares the package and the `guidedot-rom` command (the macro); the
Makefile installs it into `.venv` (editable, built offline by uv's own build backend), after the
pinned packages of `requirements.lock`.

## Releases and unmet figures

Every figure the project has set itself and not yet met is one row of `reports/unmet.md` (figure,
target, measured, where, command). CI prints that file at the end of every run, pass or fail.
Nothing else is skipped: no test is skipped or marked xfail. No release is cut while
`reports/unmet.md` holds a row.

## Python packages

Pinned in `requirements.lock` (from `requirements.in`), installed with uv; ihp-gdsfactory 2.0.1 is
installed `--no-deps` from `requirements-nodeps.txt` because its declared dependencies pull
gplugins, which the project does not use. Every package named in the issues is served by PyPI.
Build outputs (GDS, reports of the kit tools, extraction) go to `build/` and are never committed.

## Conventions

- ROM content: a bit with the via (`gd_rombit_via`) pulls its bitline low when its row is
  selected, and stores 1; a blank bit (`gd_rombit_blank`) stores 0.
- Device-less slices (tap, edges, corner) are LVS-checked in context (`gd_abut_lvs`,
  `gd_abut_half`; the column periphery's `gd_colfill`, `gd_colfill7`, `gd_edge_sa` in
  `gd_abut_colper`); a lone cell without devices has nothing for the kit LVS to compare.
- Port order: the kit LVS pairs pins by name, so a CDL with two ports swapped in its .SUBCKT
  line matches alone while every user that instantiates it by position is miswired. `make lvs`
  and `make macro-signoff` therefore compare each cell and macro through a wrapper
  (`guidedot.signoff.kit.lvs_in_order`): a top cell placing it with copies of its labels, against
  a top subcircuit instantiating the CDL by position in the order of another view (a cell's LEF,
  a macro's black-box stub `<name>_stub.v`). Pins that are the same circuit either way (the ME
  slices' inputs; pass-through lines no device touches) say so in the cell's docstring
  ("Interchangeable pins:"); test 03 swaps them and needs a match. The Verilog models list
  outputs first, as the kit's sg13g2_stdcell.v, so their port order is not the CDL's.
- Extraction: kpex 2.5D (CC). A cell alone as `make pex` runs it; a tiled stack or a macro flat
  (`guidedot.signoff.pexwrap.extract(flat=True)`: the layout flattened, only its own labels kept),
  since kpex on a hierarchy leaves every leaf's wiring without capacitance and merges wires of
  cells that share an internal net name. Every netlist a bench simulates is checked before it is
  kept (`extraction_problems`): a subcircuit with devices and no capacitor, or a net with
  capacitance that reaches no device terminal and no pin, refuses it (a well region in kpex's LVS
  database is part of a device, not such a net).
- Half-row bit cells (`gd_rombit2_via` / `_blank`, `gd_tap2`, `gd_edge_row2`, 0.96 x 3.78) put
  two wordlines in a decoder row: the lower bit row R0, the upper one mirrored (grid entry
  `NAME:MX`) on the shared VDD rail; the pair has the rails, ties and NWell band of one 7.56 row.
  The lowest pair sits directly on `gd_precharge`, `gd_edge_col` / `gd_corner` close the top
  (`gd_abut_half`, `gd_abut_half_mix`, tests/test_06). The ROM front end does not place them yet.

## ROM content and configuration

A macro is built from a content file and a configuration (examples in `tests/cases/`, written by
`tests/cases/make_cases.py`); docs/macro.md has its circuit, floorplan, pins, area and times:

    make macro CONFIG=tests/cases/rom64x16_checker.yaml           # build/macro/<name>/<name>.gds, .cdl, _stub.v, build.log
    make macro-signoff CONFIG=tests/cases/rom64x16_checker.yaml   # the same, then kit DRC and LVS

(`python -m guidedot.rom.readback CONFIG.yaml` reads the words back from the GDS.)

    make readback CONFIG=tests/cases/rom16x4.yaml CORNER=typ   # every word read by ngspice from the pins

`make readback` (guidedot/bench/macro_read.py, sim/macro_read.sp) simulates the macro's CDL from
its pins only: VDD, VSS, VCC at the corner, CLK, CS and A from a vector file (a warm-up read, every
address once, an edge with CS low; `--vectors FILE` for another), 10 fF on each DOUT; it prints
per read the word expected and read, DL - REF at the instant SAE fires and the clock-to-DOUT, and
exits non-zero on any wrong word (reports/readback.md; tests/test_13_macro_read.py runs rom16x4
at typ in CI). `make readback-corners CONFIGS="..."` runs each macro at typ, slow and fast with
VCC at its limits and nominal (a table of clock-to-DOUT, margins, energy per read from VDD and
VCC, currents, the bias nodes); `--search period|setup|hold|cs-setup|cs-hold --range FAIL PASS`
bisects a limit in a fixed count of runs; `--covering [lower|upper]` reads one wordline per row
(or only those of the lower or upper half rows); `--leaf CELL=NETLIST` simulates a what-if netlist
of one leaf cell (sim/variants/). Test 14 runs rom16x4 at slow, the 64x16 at typ on the covering
reads split between its two images (the checkerboard's lower half rows, the address image's
upper ones), and each stated limit just inside and just past it. The command
prints a line per stage with its time; a 64x16 macro builds in 0.7 s (6.5 s with Python imports),
its kit DRC takes about 21 s and its LVS about 7 s.

- Content file (`$readmemh` compatible): `// width: W` and `// depth: D` header lines before the
  first word, then exactly D hexadecimal words, one per line, each at most W bits; `//` comments
  and blank lines anywhere. Width 1..16, depth 2..64 and a multiple of 4 (4:1 column mux). No
  `@address`, x/z digits, underscores or block comments.
- Configuration (YAML): `name`, `words`, `bits` (must equal the content's depth and width),
  `column_mux` (4), `vcc_rp: {nominal: V, tolerance: fraction}` and `content` (path relative to
  the YAML). The read-path supply's maximum, nominal x (1 + tolerance), must stay below 1.35 V
  (`tech.VCC_RP_MAX`), under the npn13G2 BVceo of 1.4 V min.
- Bad input stops with one line `error: FILE:LINE: what is wrong`, exit code 2, and writes nothing.
- Bit mapping: wordlines = words / 4, bit columns = bits x 4. Word w is on wordline w // 4 (wordline
  r in decoder row r // 2, lower half row for even r) and mux column w % 4; bit b of word w is in
  bit column 4b + w % 4. A 1 is a `gd_rombit2_via`, a 0 a `gd_rombit2_blank`.

## Cell views

IHP's `libs.ref/<lib>/{cdl,lef,lib,verilog}` layout under `views/`:

| view | how it is made | checked by |
|---|---|---|
| `views/cdl/<cell>.cdl` | written from the circuit, not derived from the layout | kit LVS through the pin order wrapper: the .SUBCKT line in the LEF's pin order (test 03) |
| `views/lef/<cell>.lef` | `make lef` (`guidedot/views/lef.py`) from the built GDS: SIZE on CoreSite (0.48 x 3.78; row cells are 2 rows high, the half-row bit cells 1), supply rails on the CoreSite rows (VSS on even, VDD on odd row boundaries), a pin = the labelled metal plus all metal joined to it through vias, everything else OBS (metal and cuts). USE POWER: VDD, VCC (read-path supply); GROUND: VSS; ANALOG: VB, VG, VCL, IREF | byte equality with a fresh run, pin shapes against the GDS, routed pins on tech-LEF tracks, abutment pins (bitlines) on the column grid edge to edge, OpenROAD reads them (test 40) |
| `views/lib/guidedot_typ_1p20V_25C.lib`, `guidedot_slow_1p08V_125C.lib` | `make lib` (`guidedot/views/liberty.py`, `guidedot/views/char_seq.py`): NLDM tables from ngspice on the kpex netlists of the logic cells, written with liberty-parser | the inputs' digest (`revision`) is today's; gd_wldrv_cmos and gd_outlatch characterized afresh and parsed-equal (numbers at 5 digits); direct re-simulation of one arc per cell at a table point and an interpolated point within 10 %; OpenSTA reads them (tests 41, 42) |
| `views/verilog/<cell>.v` | behavioural models with `specify`, written from each cell's function (not generated) | arcs equal the Liberty arcs, Icarus against ngspice on the kpex netlists sample by sample at typ and slow (test 43) |

The ME dot is not a CMOS level: the libraries declare `voltage_map VDOT` (the measured dot high at
the corner) and the DOT pins use it as their signal level. The output latch is a `statetable`; the
sense amplifier an `ff` on SAE with the precharge as a `falling_edge` arc. Timing through the
output latch in OpenSTA needs `set sta_preset_clear_arcs_enabled 1` where a preset/clear model is read.
Characterization takes about 5 minutes for both corners on 8 cores (reports/char.md).

`make sta` times paths through our cells with the kit's flip-flops (test 44). `make block` places
and routes `block/gd_block.v` (every row cell of the read path with sg13g2_stdcell glue: the
static and the clocked wordline drivers, and the reading column mux gd_colmux4p; the NMOS
gd_colmux4, the recorded negative of the column read, is left out) with OpenROAD
(`block/flow.tcl`), merges the GDS with ORFS's `def2stream.py` and runs the kit DRC and LVS on it
(`build/block/`, test 50). The read-path supply VCC is its own Metal5 net, VDD/VSS stay on
Metal1-Metal4 (checked on the routed DEF).

## Macro views

`make macro` (or `guidedot-rom CONFIG.yaml`) writes into `build/macro/<name>/`:

| file | what | checked by |
|---|---|---|
| `<name>.gds`, `<name>.cdl` | the layout (top cell `<name>`) and the netlist written from the circuit | kit DRC and deep LVS through the stub's pin order (`make macro-signoff`; test 12) |
| `<name>.lef` | CLASS BLOCK: SIZE is every drawn shape rounded out to the routing pitch (0.48 across, 0.42 up; ORIGIN puts the GDS origin inside it); CLK, CS, A on Metal4 and DOUT on Metal2 at the bottom edge, on tracks; VDD / VSS the Metal4 straps (POWER / GROUND), VCC the TopMetal1 strap (POWER); Metal1 to Metal4 blocked but for the pins, Metal5 and TopMetal1 shapes as OBS, TopMetal2 free | OpenROAD reads it with the kit's tech LEF; pin shapes equal the GDS's; pins at the edge on tracks; OBS clear of the pins and over everything else (test 17) |
| `<name>.v`, `<name>.hex` | behavioural model (`$readmemh` of the content file beside it; A and CS registered on the rising CLK; DOUT holds with CS low; the wake-up edge leaves DOUT X) with a `specify` block of the figures reports/readback.md has for it (after extraction where run), each other figure named "not measured" | Icarus against ngspice on the CDL edge by edge, a model with two address bits swapped failing (test 18) |
| `<name>_stub.v` | black box for synthesis (supplies under `USE_POWER_PINS`) | its pin order is the LVS order; the model's ports equal it (tests 12, 18) |
| `<name>_datasheet.md`, `<name>.png` | one page: size, grid, metals, pins, supplies (VCC's margin to BVceo), timing and energy per corner from the reports (each with its line and commit, or "not measured" and why), IHP's installed SRAM macros beside it, the layout rendered by KLayout at build time | its numbers read back against the report rows they cite (test 19) |

`make macro-views` copies the LEF, stub, model and datasheet of rom4x1, rom16x4, rom44x7 and
rom64x16_checker to `views/macro/<name>/` (not the GDS or the picture); test 17 compares them with
what `make macro` writes now, so a change of the layout or of reports/readback.md (the datasheet
cites its lines) is followed by `make macro-views`.

## Clocked wordline drivers

`gd_wldrvclk_1` / `gd_wldrvclk_2` (pins DOT VG SE WL): the static restorer of gd_wldrv_1/_2 with
its restore node precharged while SE is low and discharged through a foot only in the access
window (SE high). The window may open before the address (setup -200 ps), must stay open until the
selected wordline is up and must close at least 50 ps (typ) / 76 ps (slow) after the next row's
dot is valid; the address must not glitch inside the window (the node is dynamic). Deselect is the
closing SE edge plus three inverters (130..260 ps) instead of the dot's recovery (600..960 ps).
SE is a Metal4 spine from cell edge to cell edge; one SE per decoder column. Numbers:
reports/wldrv_clk.md; no Liberty view yet.

`gd_wldrvclkh_0` / `gd_wldrvclkh_1` (pins DOT VG SE0 SE1 WL): the same circuit in one half row
(8.64 x 3.78), for two half-row bit rows per decoder row. The driver column holds per row _0 as
drawn (WL at y 1.60) and _1 mirrored above it (WL at 5.96); both restore the row's dot, SE0 fires
the lower wordline and SE1 the upper. SE0, SE1 and VG are Metal4 spines edge to edge (x 0.48,
0.96, 1.44); the dot enters on Metal3 at the left edge and rises on Metal2 to the mirrored cell.
`gd_abut_drvh_lvs` checks them beside gd_menand3 rows; `make wldrvclkh` benches them on kpex
(reports/wldrv_clkh.md, test 38).

## Read control

One rising CLK edge per read (guidedot/cells/ctrl.py, ctrldrv.py, iref.py; test 08; benches
`python -m guidedot.bench.ctrl`). `gd_timer` (28.80 x 15.12): an edge detector sets the RUN latch; the sense instant follows the
replica bitline TBL through the trip gate SAEF = NAND(A5, CSQ, TBL) (PMOS in 2 / 2 / 3 fingers); three
skewed stages after SAEF close the wordlines, end SAE and reset RUN; a five-stage fallback chain
stands in when no wordline opens, its last stage reset at once by RUN's end; two PMOS pull TBL
up while RUN is low. Outputs PCHB_N, WIN, SAEW and SAEF (to gd_saedrv, abutted at the
edge), EN = CSQ. Drivers in their rows' slots: `gd_rowctl` (reference row of the
driver column: SE0 / SE1 = WIN & A2C / A2T, two-finger NAND2s, onto the Metal4 spines, RWL = WIN, the upper
half-row wordline on VSS), `gd_pchdrv` (precharge row: PCHB), `gd_colsel` (mux row: SELB0..3 and
the data-line PCHB), `gd_saedrv` (sense-amp row: SAE = NAND(SAEW, SAEF), four fingers, then a
16-finger inverter onto the SAE line at `ctrldrv.SAE_Y`). `gd_iref`: the bias
reference current into gd_febias's IREF, from a kit rppd, off while EN is low. After kpex, with
the 64x16's replica load (guidedot.bench.ctrl, commit 8fcf56b): D1 (CLK -> WIN) 370 / 589 / 249 ps,
D2 (CLK -> SAEF) 913 / 1473 / 625 ps, SAE at the far amp 1090 / 1757 / 744 ps, D3 (CLK -> end of
RUN) 1891 / 3076 / 1262 ps at typ / slow / fast.

## Column read

`python -m guidedot.bench.column` reads one column stack (mux | precharge | bits | dummy-column
reference) on kpex netlists at typ and slow for checkerboard and adverse patterns:
`reports/column_read.md`, test 34. The NMOS mux `gd_colmux4` fails (recorded there); the PMOS mux
`gd_colmux4p` with its DL precharge reads correctly.

`python -m guidedot.bench.half_column` discharges a bitline through one selected half-row bit on
the kpex column of 16 half rows (and of 16 7.56 rows, and with the selected bit blank) at typ:
`reports/half_column.md`, test 06.

The column periphery joins by abutment (test 39, `gd_abut_colper`): a row of latches, a row of
sense amps, the mux row and the precharge row under the bit columns need no drawn wiring. Mux DL
-> sense amp DL and sense amp Q / QB -> latch S / R meet at the cell edges on Metal5 spines
(x = 1.92; 0.48 / 2.88 in a group); SAE and REF are Metal3 lines edge to edge (y = 2.10 / 5.46 in
the sense-amp row, driven from one end); DOUT leaves the latch's bottom edge on Metal2 (x = 0.48).
Under the dummy column `gd_sa_ref` puts the dummy mux's DL on REF; under a tap column
`gd_colfill` (sense-amp and latch rows), `gd_colfill7` (mux row) and `gd_tap` (precharge row:
its wordline track is PCHB's) pass the lines.
