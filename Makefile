# ============================================================================
# Makefile  Simulation, tests and sign-off of ESCAT
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/escat.toml
SETUP   := build/.setup

.PHONY: sim check test pending signoff fit setup clean

# ----------------------------------------------------------------------------
# The two commands of the README
# ----------------------------------------------------------------------------

sim: $(SETUP) extract
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at temp=25

check: test pending signoff

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# The rows, parts and faults that are not met or not built, with their reasons.
pending:
	@echo "signoff/pending: items not met or not built"
	@cat signoff/pending

# Every configuration runs, and the step fails if any of them failed. The
# core and the crossed corners share the cores first, then the whole macro
# takes them all, so no more runs start at once than there are cores.
CORES        ?= $(shell nproc)
CORE_JOBS    := $(shell echo $$(( $(CORES) > 2 ? $(CORES) * 3 / 4 : 1 )))
CROSSED_JOBS := $(shell echo $$(( $(CORES) - $(CORE_JOBS) > 0 ? $(CORES) - $(CORE_JOBS) : 1 )))

signoff: $(SETUP) extract
	@mkdir -p build/logs
	@status=0; \
	$(SIGNOFF) run -j $(CORE_JOBS) signoff/escat_core.toml > build/logs/escat_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $(CROSSED_JOBS) signoff/escat_crossed.toml > build/logs/escat_crossed.log 2>&1 & crossed=$$!; \
	wait $$core || status=1; wait $$crossed || status=1; \
	cat build/logs/escat_core.log build/logs/escat_crossed.log; \
	$(SIGNOFF) run -j $(CORES) $(CONFIG) || status=1; \
	exit $$status

fit: $(SETUP)
	$(PYTHON) scripts/fit_linearizer.py

setup: $(SETUP)

$(SETUP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# Front-end core layout
# ----------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORE_GDS       := build/layout/escat_frontend.gds
CORE_EXTRACTED := build/layout/escat_frontend.extracted.spice

.PHONY: layout extract layout-picture

# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so each build (signoff builds faults side by side
# in copies of the project) takes a folder of its own.
LAYOUT_TMP := build/layout/tmp

layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(abspath $(LAYOUT_TMP)) $(KLAYOUT_PYTHON) layout/escat_frontend.py --out $(CORE_GDS)

# The core's configuration names the netlist made here, and signoff extract
# copies that in place of Magic's. Magic's own comes from a copy without it.
extract: layout
	sed '/^extracted/d' signoff/escat_core.toml > build/layout/escat_core_magic.toml
	$(SIGNOFF) extract build/layout/escat_core_magic.toml escat_frontend
	$(PYTHON) layout/selft_off.py build/extracted/escat_frontend.spice $(CORE_EXTRACTED)

layout-picture:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(abspath $(LAYOUT_TMP)) $(KLAYOUT_PYTHON) layout/escat_frontend.py --out $(CORE_GDS) --png doc/escat_frontend_layout.png

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

.PHONY: plots

# Run folders of the last signoff run of signoff/escat.toml
PLOT_CONVERT  ?= build/signoff/escat/spec/convert/tt_temp_25
PLOT_ACCURACY ?= build/signoff/escat/spec/model_accuracy

plots: $(SETUP)
	$(PYTHON) scripts/plots.py --convert $(PLOT_CONVERT) --accuracy $(PLOT_ACCURACY) \
	    --accuracy-file model_accuracy_errors.txt --out doc

# ----------------------------------------------------------------------------
# Sequencer and decimator through the stock flow
# ----------------------------------------------------------------------------

.PHONY: flow flow-picture

FLOW_DIR := build/flow/escat_dig

flow:
	sh flow/escat_dig/run.sh $(FLOW_DIR)

flow-picture: flow
	$(KLAYOUT_PYTHON) flow/escat_dig/picture.py $(FLOW_DIR) doc/escat_dig_layout.png

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings

crossings: $(SETUP) extract
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
