# guidedot-rom: the ROM macro, its leaf cells and their sign-off for IHP SG13G2.
# `make macro` builds a macro (the main job); `make test` runs every check. Both create the venv.

VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

# Python 3.12 (klayout-pex needs it), found without HOME: PY312 if given, else pyenv's install
# (PYENV_ROOT, or beside the pyenv on PATH), else python3.12 on PATH; the first that is 3.12.
PY312_CANDIDATES = $(PY312) $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) \
  $(wildcard $(dir $(realpath $(shell command -v pyenv)))../versions/3.12*/bin/python3.12) \
  $(shell command -v python3.12)
PYTHON312 = $(firstword $(foreach p,$(PY312_CANDIDATES),\
  $(shell "$(p)" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null && echo "$(p)")))

# Every tool's cache and settings under build/home, never in HOME (CI may give an empty one).
TOOL_HOME := $(abspath $(BUILD))/home
export XDG_CACHE_HOME  := $(TOOL_HOME)/cache
export XDG_CONFIG_HOME := $(TOOL_HOME)/config
export XDG_DATA_HOME   := $(TOOL_HOME)/data
export XDG_STATE_HOME  := $(TOOL_HOME)/state
export UV_CACHE_DIR    := $(TOOL_HOME)/cache/uv
export MPLCONFIGDIR    := $(TOOL_HOME)/matplotlib
export KLAYOUT_HOME    := $(TOOL_HOME)/klayout
# pip asks rustc its version for its user agent, and rustup would write its settings into HOME
BOOTSTRAP_ENV := RUSTUP_HOME=$(TOOL_HOME)/rustup

# Tools the machine provides, built for the kit (OSDI models, KLayout's Python): checked up front.
MACHINE_TOOLS = klayout ngspice openroad sta yosys
# Tools a fresh machine may lack that Debian packages: installed (apt) when missing.
APT_TOOLS = iverilog:iverilog vvp:iverilog

# The cell lists are read by the recipe's own shell, so a listing that fails or lists nothing
# fails the rule instead of checking nothing: `$(LIST_CELLS)` sets $$cells to every drawn cell,
# `$(LIST_DEVICE_CELLS)` to those with devices (checked alone; the device-less slices, tap, edges
# and corner, in gd_abut_lvs / gd_abut_half).
LIST_CELLS = cells="$$($(PY) -m guidedot.cells --list)" && test -n "$$cells" \
  || { echo "error: '$(PY) -m guidedot.cells --list' failed or listed no cell: nothing to check" >&2; exit 2; }
LIST_DEVICE_CELLS = cdls="$$(grep -lE '^[MXQRCD]' views/cdl/*.cdl)" && test -n "$$cdls" \
  || { echo "error: no CDL in views/cdl with a device (grep failed or found none): nothing to check" >&2; exit 2; }; \
  cells="$$(for f in $$cdls; do basename $$f .cdl; done)"
export PDK := ihp-sg13g2

.DELETE_ON_ERROR:
.PHONY: all venv tools cells list-cells drc lvs abut xor pex report test clean
all: macro

# uv resolves in seconds where pip takes minutes; compileall keeps `import ihp` fast.
# The package itself (pyproject.toml: the guidedot-rom command) is built by uv's own backend, offline.
$(VENV)/.done: requirements.lock requirements-nodeps.txt pyproject.toml | tools
	@test -n "$(PYTHON312)" || { echo "error: no Python 3.12 (klayout-pex needs it): pyenv install 3.12, or make PY312=/path/to/python3.12" >&2; exit 2; }
	test -x $(PY) || $(BOOTSTRAP_ENV) $(PYTHON312) -m venv $(VENV)
	$(BOOTSTRAP_ENV) $(PY) -m pip install -q "$$(grep '^uv==' requirements.lock)"
	$(VENV)/bin/uv pip install -q --python $(PY) -r requirements.lock
	$(VENV)/bin/uv pip install -q --python $(PY) --no-deps -r requirements-nodeps.txt
	$(VENV)/bin/uv pip install -q --python $(PY) --offline --no-deps -e .
	$(PY) -m compileall -q -j 0 $(VENV)/lib > /dev/null || true
	touch $@
venv: $(VENV)/.done

# The machine's tools and the kit, checked before anything is built; Debian's packages installed.
tools:
	@missing=""; for t in $(APT_TOOLS); do command -v $${t%%:*} > /dev/null || missing="$$missing $${t#*:}"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing from Debian:$$missing"; \
	  if [ "$$(id -u)" = 0 ]; then sudo=; else sudo=sudo; fi; \
	  $$sudo apt-get update -qq && $$sudo apt-get install -y -qq --no-install-recommends $$(echo $$missing | tr ' ' '\n' | sort -u) > /dev/null \
	    || { echo "error: apt-get could not install$$missing" >&2; exit 2; }; fi
	@for t in $(MACHINE_TOOLS) $(foreach t,$(APT_TOOLS),$(firstword $(subst :, ,$(t)))); do \
	  command -v $$t > /dev/null || { echo "error: '$$t' is not on PATH (the machine provides it: $(MACHINE_TOOLS))" >&2; exit 2; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech" || { echo "error: no ihp-sg13g2 kit in PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; }
	@"$(PYTHON_EXE)" -c 'import klayout.db' 2> /dev/null || { echo "error: PYTHON_EXE=$(PYTHON_EXE) cannot import klayout (the kit's run_drc.py / run_lvs.py need it)" >&2; exit 2; }

list-cells: $(VENV)/.done
	@$(PY) -m guidedot.cells --list

MAKE_CELLS = $(PY) -m guidedot.cells --out $(BUILD)/gds
MAKE_ABUT = $(PY) -m guidedot.signoff.abutment --out $(BUILD)/abut
cells: $(VENV)/.done
	$(MAKE_CELLS)

abut: cells
	$(MAKE_ABUT)

# One kit DRC / LVS run per cell, in parallel: make -j drc
drc: cells abut
	@$(LIST_CELLS); set -x; $(MAKE) -j$(JOBS) $$(for c in $$cells; do echo $(BUILD)/drc/$$c.ok; done) \
	  $(addprefix $(BUILD)/drc/,$(addsuffix .ok,$(ABUT_DRC)))
lvs: cells abut
	@$(LIST_DEVICE_CELLS); set -x; $(MAKE) -j$(JOBS) $$(for c in $$cells; do echo $(BUILD)/lvs/$$c.ok; done) \
	  $(addprefix $(BUILD)/lvs/,$(addsuffix .ok,$(ABUT_LVS)))

ABUT_DEC = gd_abut_dec_menand3 gd_abut_dec_menand4_n1
ABUT_LVS = gd_abut_lvs gd_abut_me_lvs gd_abut_meclk_lvs gd_abut_half gd_abut_drvh_lvs $(ABUT_DEC)
ABUT_DRC = gd_abut_mix gd_abut_me_lvs gd_abut_meclk_lvs gd_abut_drvh_lvs gd_abut_menand2 gd_abut_menand3 gd_abut_menand4_n1 gd_abut_menand4_n2 gd_abut_std gd_abut_half gd_abut_half_mix $(ABUT_DEC)
$(addprefix $(BUILD)/drc/,$(addsuffix .ok,$(ABUT_DRC))): $(BUILD)/drc/%.ok: $(BUILD)/abut/%.gds
	$(PY) -m guidedot.signoff.kit drc $* --gds $< && touch $@
$(BUILD)/drc/%.ok: $(BUILD)/gds/%.gds
	$(PY) -m guidedot.signoff.kit drc $* && touch $@
$(addprefix $(BUILD)/lvs/,$(addsuffix .ok,$(ABUT_LVS))): $(BUILD)/lvs/%.ok: $(BUILD)/abut/%.gds
	$(PY) -m guidedot.signoff.kit lvs $* --deep --gds $< --cdl $(BUILD)/abut/$*.cdl && touch $@
# A cell's LVS reads its CDL through the order wrapper: the .SUBCKT line must list the pins in
# the order of the cell's LEF (guidedot.signoff.kit.lvs_in_order). CDL_DIR and LEF_DIR point
# the rule at other copies of the views (tests/test_03_lvs.py runs it on damaged ones).
CDL_DIR ?= views/cdl
LEF_DIR ?= views/lef
$(BUILD)/lvs/%.ok: $(BUILD)/gds/%.gds $(CDL_DIR)/%.cdl $(LEF_DIR)/%.lef
	$(PY) -m guidedot.signoff.kit lvs $* --gds $< --cdl $(CDL_DIR)/$*.cdl --order $(LEF_DIR)/$*.lef \
	  --run-dir $(BUILD)/lvs/$* && touch $@

# Parasitic extraction with klayout-pex 2.5D (Magic mis-extracts npn13G2); build/pex/<cell>.spice
# has the CDL's pin order, so benches swap it for views/cdl/<cell>.cdl by file name, and a canonical
# inner form (guidedot/signoff/pexwrap.py): the same layout gives the same netlist every run.
pex: cells
	@$(LIST_DEVICE_CELLS); set -x; $(MAKE) -j$(JOBS) $$(for c in $$cells; do echo $(BUILD)/pex/$$c.spice; done)
$(BUILD)/pex/%.spice: $(BUILD)/gds/%.gds views/cdl/%.cdl guidedot/signoff/pexwrap.py
	mkdir -p $(BUILD)/pex
	PYTHONHASHSEED=0 $(VENV)/bin/kpex extract --pdk ihp_sg13g2 --2.5D --mode CC --threads 1 --gds $< --cell $* \
	  --schematic views/cdl/$*.cdl --out-dir $(BUILD)/pex/$* --out-netlist $(BUILD)/pex/$*.kpex.spice \
	  > $(BUILD)/pex/$*.log 2>&1 || { tail -20 $(BUILD)/pex/$*.log; exit 1; }
	$(PY) -m guidedot.signoff.pexwrap $* $(BUILD)/pex/$*.kpex.spice $@

# ME decoder path against the CMOS paths, on the extracted netlists: reports/me_vs_cmos.md
report: pex
	$(PY) -m guidedot.bench.me_vs_cmos

xor: cells
	$(PY) -m guidedot.signoff.kitxor $(BUILD)/gds/*.gds

# One scratch folder per test worker under build/pytest (pytest-xdist: build/pytest/popen-gw<N>).
# The run's longest chain, the flat extraction of the macro test_16 reads (read_proof's group
# "64x1 adverse extracted typ"), starts at once beside the cells and the other tests; test_16
# waits for it under its lock (guidedot.cache.once) and, if it failed, makes it again and fails.
# One shell, so the extraction is waited for and its CPU counted with the run's (.ci/run).
CI_EXTRACTION := rom64x1_adverse
test: $(VENV)/.done
	mkdir -p $(BUILD); \
	$(PY) -m guidedot.bench.read_proof --extract $(CI_EXTRACTION) > $(BUILD)/ci_extraction.log 2>&1 & bg=$$!; \
	$(MAKE_CELLS) && $(MAKE_ABUT) && \
	$(PY) -m pytest -n $(JOBS) --dist worksteal --durations=25 --basetemp=$(BUILD)/pytest tests; \
	status=$$?; wait $$bg || echo "the extraction started beside the tests failed: $(BUILD)/ci_extraction.log"; exit $$status

# Results go; the download cache (build/home) stays.
clean:
	find $(BUILD) -mindepth 1 -maxdepth 1 ! -name home -exec rm -rf {} + 2> /dev/null || true

# --- The ROM macro from a content file and configuration --------------------------------
# make macro [CONFIG=tests/cases/rom64x16_checker.yaml]  -> build/macro/<name>/<name>.gds, .cdl, build.log
# make macro-signoff [CONFIG=...]                        -> the same, then the kit DRC and LVS on it
CONFIG ?= tests/cases/rom64x16_checker.yaml
.PHONY: macro macro-signoff macro-views
# The small views of the signed test macros (block LEF, black-box stub, behavioural model,
# datasheet; not the GDS or the datasheet's picture) committed under views/macro/<name>/.
VIEW_MACROS = rom4x1 rom16x4 rom44x7 rom64x16_checker
MACRO_VIEWS = %.lef %_stub.v %.v %_datasheet.md
macro-views: $(VENV)/.done
	for m in $(VIEW_MACROS); do \
	  $(PY) -m guidedot.rom.macro tests/cases/$$m.yaml --out $(BUILD)/macro > /dev/null || exit 1; \
	  mkdir -p views/macro/$$m; \
	  for v in $(MACRO_VIEWS); do cp $(BUILD)/macro/$$m/$$(echo $$v | sed "s/%/$$m/") views/macro/$$m/ || exit 1; done; \
	done
macro: $(VENV)/.done
	$(PY) -m guidedot.rom.macro $(CONFIG) --out $(BUILD)/macro
macro-signoff: $(VENV)/.done
	$(PY) -m guidedot.rom.macro $(CONFIG) --out $(BUILD)/macro --signoff

# make readback [CONFIG=...] [CORNER=typ] [NETLIST=cdl] [PERIOD=4e-9]
#   -> every word read by ngspice from the macro's pins (guidedot/bench/macro_read.py), compared
#      with the content; the word table is appended to build/readback/<name>_<corner>.md
CORNER ?= typ
NETLIST ?= cdl
PERIOD ?= 4e-9
# make readback-corners [CONFIGS=...] [PERIOD=...]  -> each configuration at typ, slow and fast, VCC at
#   its limits and nominal (JOBS ngspice runs at once): build/readback/corners.md
CONFIGS ?= tests/cases/rom16x4.yaml tests/cases/rom4x1.yaml
.PHONY: readback readback-corners
readback-corners: $(VENV)/.done
	$(PY) -m guidedot.bench.macro_read $(CONFIGS) --sweep --jobs $(JOBS) --period $(PERIOD) \
	  --report $(BUILD)/readback/corners.md
# make readback-pex [CONFIG=...] [CORNER=typ]  -> the macro's flat klayout-pex extraction (made once, kept
#   under build/pex_macro/ by the digest of its GDS and CDL), its nets named by kpex's LVS, read from its
#   pins on its covering reads at the corner's extracted period: build/readback/<name>_<corner>_pex.md
# make readback-extracted  -> reports/readback_extracted.md: rom16x4 every word, the covering reads of the
#   64x16 images and the adverse pattern, each flat-extracted, at typ and slow and every VCC point, the least
#   margin of each side in mV and sigma (guidedot.bench.sense_margin; hours on 2 cores, not in CI)
EXTRACTED_64 ?= tests/cases/rom64x16_checker.yaml tests/cases/rom64x16_address.yaml tests/cases/rom64x16_adverse.yaml
.PHONY: readback-pex readback-extracted
readback-pex: $(VENV)/.done
	$(PY) -m guidedot.bench.macro_read $(CONFIG) --netlist pex --corner $(CORNER) --covering \
	  --report $(BUILD)/readback/$(basename $(notdir $(CONFIG)))_$(CORNER)_pex.md
readback-extracted: $(VENV)/.done
	$(PY) -m guidedot.bench.sense_margin tests/cases/rom16x4.yaml --netlist pex --corners typ slow \
	  --jobs $(JOBS) --report reports/readback_extracted.md
	$(PY) -m guidedot.bench.sense_margin $(EXTRACTED_64) --netlist pex --covering --corners typ slow \
	  --jobs $(JOBS) --report reports/readback_extracted.md
# make read-proof -> reports/read_proof.md: the reads too long for every CI run (the 64x16's covering
#   reads on its CDL, the flat-extracted adverse macro's), one part per read, with the digest of every
#   input; CI checks the digest and every row and makes the deciding parts again (tests 14, 16)
.PHONY: read-proof
read-proof: cells
	$(PY) -m guidedot.bench.read_proof --jobs $(JOBS)
readback: $(VENV)/.done
	$(PY) -m guidedot.bench.macro_read $(CONFIG) --corner $(CORNER) --netlist $(NETLIST) --period $(PERIOD) \
	  --report $(BUILD)/readback/$(basename $(notdir $(CONFIG)))_$(CORNER).md

# --- Simulation of the ME-NAND decoder slice (ngspice; guidedot/bench/spice.py, sim/) -------
# make safety   -> reports/safety.md  (device limits at typ/slow/fast with and without the clamp,
#                  dot levels, damaged netlists; exits non-zero on a violation)
# make mc       -> reports/mc.md      (mismatch Monte Carlo, MC_N samples per setup)
# make sizing   -> build/sim/sizing.md (delay / idle-current study, not committed)
# Simulate other netlists (e.g. kpex) by file name: SIM_NETLISTS="gd_menand4_n1=build/pex/gd_menand4_n1.spice ..."
# (reports then go to build/sim/ so the committed schematic reports stay as they are).
MC_N ?= 500
SIM_NETLISTS ?=
SIM_ARGS := $(addprefix --netlist ,$(SIM_NETLISTS))
SIM_REPORTS := $(if $(strip $(SIM_NETLISTS)),$(BUILD)/sim,reports)
.PHONY: safety mc sizing
safety: $(VENV)/.done
	$(PY) -m guidedot.bench.safety $(SIM_ARGS) --report $(SIM_REPORTS)/safety.md
mc: $(VENV)/.done
	$(PY) -m guidedot.bench.mc --n $(MC_N) $(SIM_ARGS) --report $(SIM_REPORTS)/mc.md
sizing: $(VENV)/.done
	$(PY) -m guidedot.bench.sizing $(SIM_ARGS) --out $(BUILD)/sim/sizing.md

# Wordline drivers of the 7.56 row on their kpex netlists: the clocked ones in the 16-row bank and
# the static ones alone, every corner and load; writes the kept report reports/wldrv_clk.md (run,
# inputs digest, figures), which tests 33 and 37 check and partly run again. Each bench makes the
# kpex netlists it needs.
.PHONY: wldrvclk
wldrvclk: cells
	$(PY) -m guidedot.bench.wldrv --jobs $(JOBS) --report reports/wldrv_clk.md

# Half-row clocked drivers (two wordlines per decoder row) on their kpex netlists, typ/slow/fast:
# writes the kept report reports/wldrv_clkh.md (run, inputs digest, figures), which test 38 checks
# and partly runs again.
.PHONY: wldrvclkh
wldrvclkh: cells
	$(PY) -m guidedot.bench.wldrvh --jobs $(JOBS) --report reports/wldrv_clkh.md

# Address / chip-select register gd_areg on its kpex netlist (typ/slow/fast): the table of
# reports/areg.md is written to build/sim/areg_table.md
.PHONY: areg
areg: cells
	$(PY) -m guidedot.bench.areg --jobs $(JOBS) --out $(BUILD)/sim/areg_table.md

# --- Cell views for block designers ---------------------------------------------------
# make views  -> views/lef/<cell>.lef (all cells) and views/lib/guidedot_<corner>.lib (logic
#                cells, characterized in ngspice on the kpex netlists). views/verilog/ and
#                views/cdl/ are written from the circuit, not derived from the layout. make sta / make block read them.
.PHONY: views lef lib sta block
views: lef lib
lef: cells
	$(PY) -m guidedot.views.lef --out views/lef
lib: pex
	$(PY) -m guidedot.views.liberty --out views/lib --report reports/char.md

# Static timing through our cells (tests/test_44_sta.py: OpenSTA / OpenROAD on views/lib, views/lef).
sta: $(VENV)/.done
	$(PY) -m pytest -q tests/test_44_sta.py

# Routed block (block/): OpenROAD places and routes block/gd_block.v (every row cell with
# sg13g2_stdcell glue) on the committed views/lef, KLayout merges DEF + GDS (ORFS's
# def2stream.py), the kit DRC (--no_density) and deep LVS against the netlist OpenROAD writes:
# build/block/. The read-path supply VCC (LEF USE POWER) is a supply net of its own, drawn by
# the flow on Metal5 only; the biases VB/VCL/VG/IREF (USE ANALOG) are routed by the router; none
# is ever joined to VDD/VSS (see block/flow.tcl). Timing-driven placement on the kit and views/lib
# typ libraries; the flow log's TIMING line gives the worst slack.
SC        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ORFS_FLOW ?= /opt/orfs/flow
BLOCK_CELLS = gd_menand2 gd_menand3 gd_menand4_n1 gd_menand4_n2 gd_nand4_cmos gd_wldrv_1 gd_wldrv_2 \
  gd_wldrvclk_1 gd_wldrvclk_2 gd_wldrv_cmos gd_senseamp gd_outlatch gd_clamp gd_febias gd_vgref gd_precharge gd_colmux4p
BLOCK_LEFS = $(abspath $(addprefix views/lef/,$(addsuffix .lef,$(BLOCK_CELLS))))
BLOCK_LIBS = $(SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(abspath views/lib/guidedot_typ_1p20V_25C.lib)
block: $(BUILD)/block/gd_block.ok
$(BUILD)/block/gd_block.ok: block/gd_block.v block/flow.tcl block/write_cdl.tcl $(BLOCK_LEFS) \
  views/lib/guidedot_typ_1p20V_25C.lib \
  $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(BLOCK_CELLS))) $(addprefix views/cdl/,$(addsuffix .cdl,$(BLOCK_CELLS)))
	rm -rf $@ $(BUILD)/block/drc $(BUILD)/block/lvs
	mkdir -p $(BUILD)/block
	TECH_LEF=$(SC)/lef/sg13g2_tech.lef SC_LEF=$(SC)/lef/sg13g2_stdcell.lef GD_LEFS="$(BLOCK_LEFS)" \
	  LIBS="$(BLOCK_LIBS)" RC_TCL=$(ORFS_FLOW)/platforms/ihp-sg13g2/setRC.tcl \
	  VERILOG=block/gd_block.v OUT=$(BUILD)/block \
	  openroad -exit -no_init block/flow.tcl > $(BUILD)/block/flow.log 2>&1 || { tail -20 $(BUILD)/block/flow.log; exit 1; }
	grep '^BLOCK ' $(BUILD)/block/flow.log
	ODB=$(BUILD)/block/gd_block.odb OUT=$(BUILD)/block/gd_block_top.cdl \
	  CDLS="$(SC)/cdl/sg13g2_stdcell.cdl $(addprefix views/cdl/,$(addsuffix .cdl,$(BLOCK_CELLS)))" \
	  openroad -exit -no_init block/write_cdl.tcl > $(BUILD)/block/write_cdl.log 2>&1
	cat $(SC)/cdl/sg13g2_stdcell.cdl $(addprefix views/cdl/,$(addsuffix .cdl,$(BLOCK_CELLS))) \
	  $(BUILD)/block/gd_block_top.cdl > $(BUILD)/block/gd_block.cdl
	$(PYTHON_EXE) $(ORFS_FLOW)/util/generate_klayout_tech.py --template $(ORFS_FLOW)/platforms/ihp-sg13g2/sg13g2.lyt \
	  --output $(abspath $(BUILD)/block/klayout.lyt) --reference-dir $(abspath $(BUILD)/block) \
	  --lef-files $(SC)/lef/sg13g2_tech.lef $(SC)/lef/sg13g2_stdcell.lef $(BLOCK_LEFS) \
	  --map-files $(ORFS_FLOW)/platforms/ihp-sg13g2/sg13g2.map > /dev/null
	cd $(BUILD)/block && klayout -zz -rd design_name=gd_block -rd in_def=gd_block.def -rd seal_file= \
	  -rd in_files="$(SC)/gds/sg13g2_stdcell.gds $(abspath $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(BLOCK_CELLS))))" \
	  -rd out_file=gd_block.gds -rd tech_file=klayout.lyt -rd layer_map= -r $(ORFS_FLOW)/util/def2stream.py > merge.log 2>&1 \
	  || { tail -20 merge.log; exit 1; }
	$(PY) -m guidedot.signoff.kit drc gd_block --gds $(BUILD)/block/gd_block.gds --run-dir $(BUILD)/block/drc
	$(PY) -m guidedot.signoff.kit lvs gd_block --deep --gds $(BUILD)/block/gd_block.gds --cdl $(BUILD)/block/gd_block.cdl \
	  --run-dir $(BUILD)/block/lvs
	touch $@

# Column read, every read tests/test_34 gates (typ and slow, every pattern and read value; kpex
# of the column stacks, then ngspice, JOBS at once): reports/column_proof.md with the run and the
# digest of its inputs. CI checks the digest and every row, and runs again the deciding reads.
.PHONY: column-proof
column-proof: cells
	$(PY) -m guidedot.bench.column --proof reports/column_proof.md --jobs $(JOBS)

# Read control, every bench tests/test_08 gates (the timer sequence, colsel and rowctl at typ / slow /
# fast, iref at each corner and VDD point; kpex of the control cells, then ngspice, JOBS at once):
# reports/ctrl.md with the run and the digest of its inputs. CI checks the digest and every figure,
# and runs again the timer at the corner of least margin and the short benches.
.PHONY: ctrl-proof
ctrl-proof: cells
	$(PY) -m guidedot.bench.ctrl --report reports/ctrl.md --jobs $(JOBS)
