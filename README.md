# guidedot-rom

An open ROM macro and leaf-cell library for the IHP SG13G2 130 nm SiGe BiCMOS kit, whose row
decoder uses the multi-emitter BiCMOS idea (one inverter per input, each driving its own npn13G2
emitter follower, the emitters OR-dotted). See `../shared/references/INDEX.md` for the papers
and `docs/slice_grid.md` for the grid every cell is drawn on.

## Set up and run (fresh machine)

Needs the kit in `$PDK_ROOT/ihp-sg13g2`, KLayout's Python in `$PYTHON_EXE` (for the kit's
run_drc.py / run_lvs.py) and pyenv's Python 3.12.1. Both commands create `.venv` first.

    make cells      # build every leaf cell: build/gds/<cell>.gds
    make test       # build, then every check (kit DRC and LVS, kit-cell XOR, damaged copies)

Other targets: `make list-cells`, `make drc`, `make lvs`, `make pex` (klayout-pex 2.5D),
`make xor`, `make abut` (abutment arrays), `make clean`.

## Layout of the repository

| path | what |
|---|---|
| `guidedot/tech.py` | layers, rules, slice grid, supplies, metal assignment (the only place with layer facts) |
| `guidedot/cells/<cell>.py` | one generator per leaf cell (gdsfactory `@gf.cell`) |
| `views/cdl/<cell>.cdl` | hand-written CDL of each cell, from the circuit |
| `guidedot/signoff.py` | runs the kit's run_drc.py / run_lvs.py and refuses a run that did not happen |
| `guidedot/tile.py`, `guidedot/abutment.py` | abutment on the grid and the netlist written from the same intent |
| `guidedot/kitxor.py` | XOR of Activ, GatPoly, Metal1 against every sg13g2_stdcell cell |
| `tests/` | numbered by hierarchy; `tests/damage.py` makes the damaged copies |

## Python packages

Pinned in `requirements.lock` (from `requirements.in`), installed with uv; ihp-gdsfactory 2.0.1 is
installed `--no-deps` from `requirements-nodeps.txt` because its declared dependencies pull
gplugins, which the project does not use. Every package named in the issues is served by PyPI.
Build outputs (GDS, reports of the kit tools, extraction) go to `build/` and are never committed.

## Conventions

- ROM content: a bit with the via (`gd_rombit_via`) pulls its bitline low when its row is
  selected, and stores 1; a blank bit (`gd_rombit_blank`) stores 0.
- Device-less slices (tap, edges, corner) are LVS-checked in context (`gd_abut_lvs`); a lone
  cell without devices has nothing for the kit LVS to compare.
