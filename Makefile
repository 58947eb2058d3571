# ------------------------------------------------------------------------------
# Makefile  furrow-slew build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff deps plots crossings
all: rtl

include rtl/rtl.mk

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(IVERILOG) >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, matplotlib" || { echo "numpy, pytest and matplotlib are needed: pip install numpy pytest matplotlib"; exit 1; }

sim: deps rtl
	$(SIGNOFF) sim signoff/furrow-slew.toml transfer --corner typ
	$(SIGNOFF) sim signoff/furrow-slew.toml settle --corner typ

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

# signoff sim exits 1 while a row is missed, so the plot's own checks decide the status
plots: deps
	-$(SIGNOFF) sim signoff/furrow-slew.toml settle --corner typ --samples 0
	$(PYTHON) scripts/plot_boost.py build/signoff/furrow-slew.sim.settle/spec/settle/typ --corner typ --out doc/boost_slew.png

crossings: deps rtl
	$(PYTHON) scripts/crossings.py
