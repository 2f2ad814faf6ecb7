# ============================================================================
# Makefile : homing-edge benches, tests and sign-off
# ============================================================================

SYSTEM_PYTHON ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
PIP           := $(VENV)/bin/pip --disable-pip-version-check --no-cache-dir
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv converter drift-relock model test selftest flow tables layout layout-views signoff readme datasheet plots clean

all: test

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# A private environment, so that a fresh machine or an empty HOME serves.

venv: $(VENV)/installed

$(VENV)/installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PIP) install -q numpy pytest
	touch $@

$(VENV)/installed-layout: $(VENV)/installed
	$(PIP) install -q gdstk
	touch $@

$(VENV)/installed-plots: $(VENV)/installed
	$(PIP) install -q matplotlib
	touch $@

# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------

# Converter bench at typical: skew, lock and C_OP charge
converter: venv
	$(PYTHON) -m homing_edge.converter

# Relock from V_ON at VDD18 after 12 cycles at 30 mA and a step to 100 mA,
# outside CI (about an hour of one core)
drift-relock: venv
	$(PYTHON) -m homing_edge.converter --drift-relock

# Loop model on block runs against its own typical converter run (about 40 min)
model: venv
	$(PYTHON) -m homing_edge.model_bench

# Unit tests of the measurements, the model and the drawn implants
test: $(VENV)/installed-layout
	$(PYTHON) -m pytest -q tests

# Self-test bench in Icarus
selftest:
	tb/run.sh

# Stock OpenROAD flow and timing of the self-test
flow:
	flow/run.sh

# Sizing tables from ngspice sweeps
tables: venv
	$(PYTHON) -m homing_edge.sizing

# Layouts of det1, det4 and vcdl into build/gds
layout: $(VENV)/installed-layout
	$(PYTHON) layout/draw.py build/gds

# Whole sign-off, every configuration
signoff: venv layout
	@for config in $(CONFIGS); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

# Results table of README.md from the last sign-off run
readme: venv
	$(PYTHON) -m homing_edge.readme_table

# Results table of doc/datasheet.rst from the last sign-off run
datasheet: venv
	$(PYTHON) -m homing_edge.datasheet_table

# PNG views of the layouts in doc/, with KLayout's Python
layout-views: layout
	$(PYTHON_EXE) layout/render.py build/gds doc

# Plots of doc/ from the last typical converter run
plots: $(VENV)/installed-plots
	$(PYTHON) -m homing_edge.plots

clean:
	rm -rf build spec
