# ----------------------------------------------------------------------
# Makefile    set-up, main run, tests and sign-off of euclevelvco
# ----------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP  := build/signoff/euclevelvco.sim.startup/spec/startup/typical

.PHONY: setup startup layout plot-layout test pytest signoff clean

# ======================================================================
# Python environment
# ======================================================================

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ======================================================================
# Main run: start-up at typical, with its envelope plot
# ======================================================================

startup: setup
	signoff sim signoff/euclevelvco.toml startup --corner typical
	$(PYTHON) -m euclevelvco.plot $(STARTUP) build/plots/startup_envelope.png

# ======================================================================
# Drawn core: layout and its picture
# ======================================================================
# The kit's PCells need the klayout module, which only $(PYTHON_EXE) has.

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/vco_core.py

plot-layout: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vco_core.gds doc/vco_core.png

# ======================================================================
# Tests and sign-off
# ======================================================================

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
