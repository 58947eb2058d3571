# ------------------------------------------------------------------------------
# Makefile  furrow-slew build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff deps plots crossings layout rules model seqtb flow noise results-table records steps mismatch
all: rtl

include rtl/rtl.mk

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(IVERILOG) >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, matplotlib" || { echo "numpy, pytest and matplotlib are needed: pip install numpy pytest matplotlib"; exit 1; }
	@command -v $(KLAYOUT) >/dev/null || { echo "klayout is missing"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "the klayout Python module is missing for $(PYTHON_EXE)"; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "openroad or yosys is missing"; exit 1; }
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "the OpenROAD flow scripts are missing (FLOW_HOME)"; exit 1; }

sim: deps rtl layout
	$(SIGNOFF) sim signoff/furrow-slew.toml transfer --corner typ
	$(SIGNOFF) sim signoff/furrow-slew.toml settle --corner typ

test: deps rtl
	$(PYTHON) -m pytest -q tests

# The model's parameters from transistor runs at typ, and its agreement with them
model: deps rtl layout
	$(SIGNOFF) sim signoff/furrow-slew.toml model --corner typ --samples 0

# The amplifier's noise in the amplify phase at typ, an estimate from .noise
noise: deps rtl layout
	$(SIGNOFF) sim signoff/furrow-slew.toml noise --corner typ --samples 0

# The datasheet's results table from the last `make signoff` (RUN names that run)
RUN ?= the last make signoff of the working tree
results-table:
	$(PYTHON) scripts/results_table.py build/signoff/furrow-slew/spec/values.csv \
	    --config signoff/furrow-slew.toml --pending signoff/pending --run "$(RUN)" --out doc/results_table.rst

# The sequencer's benches around the model, in Icarus
seqtb: deps
	$(PYTHON) scripts/seqtb.py --workdir build/seqtb

# The sequencer through the kit's stock OpenROAD flow, slow and fast corners
flow: deps
	$(PYTHON) flow/run_flow.py --workdir build/flow

# The core's layout, drawn by script from the kit's PCells; never committed. Each drawing prints the
# wiring of its paired nets from signoff's extraction, and fails when a pair differs by over 5 %.
# The kit's PCell library writes its modules to fixed names in the temporary folder and removes
# them, so two KLayout runs at once (two faults' builds) break each other: each gets its own.
layout: build/gds/ota.gds
	$(SIGNOFF) extract signoff/ota.toml ota
	$(PYTHON) scripts/paired_nets.py build/extracted/ota.spice --schematic cells/ota.spice

build/gds/ota.gds: layout/ota.py layout/netlist.py cells/ota.spice
	@mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -t -r layout/ota.py \
	    -rd netlist=cells/ota.spice -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# The project's own check of LU.b and wide-line spacing on the drawn core
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/ota.gds --top ota

signoff: deps rtl layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test rules signoff

doc/ota_layout.png: build/gds/ota.gds scripts/plot_layout.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -t -r scripts/plot_layout.py \
	    -rd gds=$< -rd png=$@; status=$$?; rm -rf $$tmp; exit $$status

# The datasheet's curves at typ, each from its own run; signoff sim exits 1 while a row is
# missed, so each plot script checks its run itself
PLOT_RUNS := build/plots
plots: deps rtl layout doc/ota_layout.png
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	-$(SIGNOFF) sim signoff/furrow-slew.toml settle    --corner typ --samples 0 --out $(PLOT_RUNS)/settle
	$(PYTHON) scripts/plot_boost.py $(PLOT_RUNS)/settle/spec/settle/typ --corner typ --out doc/boost_slew.png
	-$(SIGNOFF) sim signoff/furrow-slew.toml loop      --corner typ --samples 0 --out $(PLOT_RUNS)/loop
	$(PYTHON) scripts/plot_datasheet.py loop      $(PLOT_RUNS)/loop      --out doc/loop_gain.png
	-$(SIGNOFF) sim signoff/furrow-slew.toml sfdr      --corner typ --samples 0 --out $(PLOT_RUNS)/sfdr
	$(PYTHON) scripts/plot_datasheet.py sfdr      $(PLOT_RUNS)/sfdr      --out doc/sfdr_spectrum.png
	-$(SIGNOFF) sim signoff/furrow-slew.toml wake      --corner typ --samples 0 --out $(PLOT_RUNS)/wake
	$(PYTHON) scripts/plot_datasheet.py wake      $(PLOT_RUNS)/wake      --out doc/wake.png
	-$(SIGNOFF) sim signoff/furrow-slew.toml returnmap --corner typ --samples 0 --out $(PLOT_RUNS)/returnmap
	$(PYTHON) scripts/plot_datasheet.py returnmap $(PLOT_RUNS)/returnmap --out doc/return_map.png

# Long records on the model, outside CI: about 10 minutes a corner on 2 cores
RECORDS_CORNERS ?= typ slow slow_cold fast
records: deps
	@for c in $(RECORDS_CORNERS); do \
	    $(PYTHON) scripts/records.py --corner $$c --workdir build/records/$$c --table build/records/$$c.md || exit 1; \
	done

crossings: deps rtl
	$(PYTHON) scripts/crossings.py

# ngspice runs at a time for steps and mismatch, one thread each
JOBS ?= 4

# The settle bench over output step size on the drawn core at four corners, outside CI
steps: deps layout
	$(PYTHON) scripts/steps.py --jobs $(JOBS)

# Thirty fixed-seed samples of settle, idle and loop against every row, outside CI
mismatch: deps layout
	$(PYTHON) scripts/mismatch.py --jobs $(JOBS)
