# ============================================================================
# Makefile : homing-edge benches, tests and sign-off
# ============================================================================

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all converter test tables signoff readme plots clean

all: test

# Converter bench at typical: skew, lock and C_OP charge
converter:
	$(PYTHON) -m homing_edge.converter

# Unit tests of the measurements
test:
	$(PYTHON) -m pytest -q tests

# Sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m homing_edge.sizing

# Whole sign-off, every configuration
signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Results table of README.md from the last sign-off run
readme:
	$(PYTHON) -m homing_edge.readme_table

# Plots of doc/ from the last typical converter run
plots:
	$(PYTHON) -m homing_edge.plots

clean:
	rm -rf build spec
