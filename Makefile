# guidedot-rom: leaf cells, sign-off and (later) the ROM macro for IHP SG13G2.
# `make cells` builds every leaf cell; `make test` runs every check. Both create the venv.

PY312   ?= $(HOME)/.pyenv/versions/3.12.1/bin/python
VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

CELLS = $(shell test -x $(PY) && $(PY) -m guidedot.build --list)
# Cells with devices are checked alone; device-less slices (tap, edges, corner) in gd_abut_lvs.
DEVICE_CELLS = $(basename $(notdir $(shell grep -lE '^[MXQRCD]' views/cdl/*.cdl)))
export PDK := ihp-sg13g2

.PHONY: all venv cells list-cells drc lvs abut xor pex report test clean
all: cells

# uv resolves in seconds where pip takes minutes; compileall keeps `import ihp` fast.
$(VENV)/.done: requirements.lock requirements-nodeps.txt
	test -x $(PY) || $(PY312) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade uv
	$(VENV)/bin/uv pip install -q --python $(PY) -r requirements.lock
	$(VENV)/bin/uv pip install -q --python $(PY) --no-deps -r requirements-nodeps.txt
	$(PY) -m compileall -q -j 0 $(VENV)/lib > /dev/null || true
	touch $@
venv: $(VENV)/.done

list-cells: $(VENV)/.done
	@$(PY) -m guidedot.build --list

cells: $(VENV)/.done
	$(PY) -m guidedot.build --out $(BUILD)/gds

abut: cells
	$(PY) -m guidedot.abutment --out $(BUILD)/abut

# One kit DRC / LVS run per cell, in parallel: make -j drc
drc: cells abut
	$(MAKE) -j$(JOBS) $(addprefix $(BUILD)/drc/,$(addsuffix .ok,$(CELLS) $(ABUT_DRC)))
lvs: cells abut
	$(MAKE) -j$(JOBS) $(addprefix $(BUILD)/lvs/,$(addsuffix .ok,$(DEVICE_CELLS) gd_abut_lvs gd_abut_me_lvs))

ABUT_DRC = gd_abut_mix gd_abut_me_lvs gd_abut_menand2 gd_abut_menand3 gd_abut_menand4_n1 gd_abut_menand4_n2
$(addprefix $(BUILD)/drc/,$(addsuffix .ok,$(ABUT_DRC))): $(BUILD)/drc/%.ok: $(BUILD)/abut/%.gds
	$(PY) -m guidedot.signoff drc $* --gds $< && touch $@
$(BUILD)/drc/%.ok: $(BUILD)/gds/%.gds
	$(PY) -m guidedot.signoff drc $* && touch $@
$(BUILD)/lvs/gd_abut_lvs.ok $(BUILD)/lvs/gd_abut_me_lvs.ok: $(BUILD)/lvs/%.ok: $(BUILD)/abut/%.gds
	$(PY) -m guidedot.signoff lvs $* --deep --gds $< --cdl $(BUILD)/abut/$*.cdl && touch $@
$(BUILD)/lvs/%.ok: $(BUILD)/gds/%.gds views/cdl/%.cdl
	$(PY) -m guidedot.signoff lvs $* && touch $@

# Parasitic extraction with klayout-pex 2.5D (Magic mis-extracts npn13G2); build/pex/<cell>.spice
# has the CDL's pin order, so benches swap it for views/cdl/<cell>.cdl by file name.
pex: cells
	$(MAKE) -j$(JOBS) $(addprefix $(BUILD)/pex/,$(addsuffix .spice,$(DEVICE_CELLS)))
$(BUILD)/pex/%.spice: $(BUILD)/gds/%.gds views/cdl/%.cdl
	mkdir -p $(BUILD)/pex
	$(VENV)/bin/kpex extract --pdk ihp_sg13g2 --2.5D --mode CC --threads 1 --gds $< --cell $* \
	  --schematic views/cdl/$*.cdl --out-dir $(BUILD)/pex/$* --out-netlist $(BUILD)/pex/$*.kpex.spice \
	  > $(BUILD)/pex/$*.log 2>&1 || { tail -20 $(BUILD)/pex/$*.log; exit 1; }
	$(PY) -m guidedot.pexwrap $* $(BUILD)/pex/$*.kpex.spice $@

# ME decoder path against the CMOS paths, on the extracted netlists: reports/me_vs_cmos.md
report: pex
	$(PY) -m guidedot.report_me

xor: cells
	$(PY) -m guidedot.kitxor $(BUILD)/gds/*.gds

test: cells abut
	$(PY) -m pytest -n $(JOBS) tests

clean:
	rm -rf $(BUILD)

# --- ROM bit array from a content file and configuration (issue 6) ----------------------------
# make rom CONFIG=tests/cases/rom64x16_checker.yaml   -> build/rom/<name>/<name>_array.gds, .cdl
# make rom-signoff CONFIG=...                         -> the same, then kit DRC and LVS on it
CONFIG ?= tests/cases/rom64x16_checker.yaml
.PHONY: rom rom-signoff
rom: $(VENV)/.done
	$(PY) -m guidedot.romarray $(CONFIG) --out $(BUILD)/rom
rom-signoff: $(VENV)/.done
	$(PY) -m guidedot.romarray $(CONFIG) --out $(BUILD)/rom --signoff

# --- Simulation of the ME-NAND decoder slice (issue 3, ngspice; guidedot/spice.py, sim/) -------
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
	$(PY) -m guidedot.safety $(SIM_ARGS) --report $(SIM_REPORTS)/safety.md
mc: $(VENV)/.done
	$(PY) -m guidedot.sim_mc --n $(MC_N) $(SIM_ARGS) --report $(SIM_REPORTS)/mc.md
sizing: $(VENV)/.done
	$(PY) -m guidedot.sim_sizing $(SIM_ARGS) --out $(BUILD)/sim/sizing.md
