# furrow-slew: build, simulate and sign off.
#   make sim     the typical transfer and settle benches, with their figures
#   make check   the project's tests, then `signoff run` on every configuration in signoff/
#   make rtl     the wake sequencer's Icarus image for ngspice's d_cosim (rtl/rtl.mk)
#   make test    the project's tests alone
# signoff is the project's sign-off command (installed on the machine; `signoff help`).

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff deps
all: rtl

include rtl/rtl.mk

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(IVERILOG) >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest" || { echo "numpy and pytest are needed: pip install numpy pytest"; exit 1; }

sim: deps rtl
	$(SIGNOFF) sim signoff/furrow-slew.toml transfer --corner typ
	$(SIGNOFF) sim signoff/furrow-slew.toml settle --corner typ

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff
