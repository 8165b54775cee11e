# ============================================================================
# Makefile  Simulation, tests and sign-off of ESCAT
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/escat.toml
SETUP   := build/.setup

.PHONY: sim check test signoff fit setup clean

# ----------------------------------------------------------------------------
# The two commands of the README
# ----------------------------------------------------------------------------

sim: $(SETUP)
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at temp=25

check: test signoff

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	$(SIGNOFF) run $(CONFIG)

fit: $(SETUP)
	$(PYTHON) scripts/fit_linearizer.py

setup: $(SETUP)

$(SETUP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	mkdir -p build && touch $@

clean:
	rm -rf build
