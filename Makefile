# Agrix: build, benches and tests.
#   make layout  agrix_core's GDS (build/layout/agrix_core.gds) from layout/core.py
#   make model   the Verilog-A model model/agrix.va compiled by OpenVAF into
#                build/model/agrix.osdi (the bench "model" fits and checks it)
#   make bench   the main bench (dc) at the typical corner, through signoff
#   make test    what CI runs: build, the whole sign-off on each configuration,
#                the pending list, the error budget, then the measurement tests
#   make budget  the error budget from the model, with the figures of the last
#                `make signoff` (build/signoff/agrix/spec/values.csv)
#   make results RUN="..."  the results table of README.md and doc/datasheet.md, from
#                the last `make signoff` (build/signoff/agrix/spec), naming RUN
#   make crossings  outside CI: the plan's crossings (bench/crossings.toml), each
#                block's benches once there, recorded in doc/crossings.md
# Needs on PATH: ngspice, signoff, and a python3 with numpy, scipy, pytest
# (.ci/run makes that environment); PYTHON_EXE, a python with KLayout's module;
# OPENVAF, OpenVAF's compiler.

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
OPENVAF ?= /usr/local/bin/openvaf

.PHONY: all build layout model bench test signoff pending budget results pytest plots crossings clean

all: test

# The blocks are hand-written SPICE, read as they are; the drawn core's GDS is made
# here, since signoff judges a layout and makes none.
build: layout model
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# agrix_core drawn with the kit's PCells; also redraws doc/core_layout.png.
layout:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }
	$(PYTHON_EXE) layout/core.py

# The model, compiled again whenever its source is newer; for any CPU (generic),
# never for this machine's alone (OpenVAF's default is native).
model: build/model/agrix.osdi

build/model/agrix.osdi: model/agrix.va
	@command -v $(OPENVAF) >/dev/null || { echo "OPENVAF=$(OPENVAF) is missing"; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic $< -o $@

bench: build
	signoff sim signoff/agrix.toml dc --corner tt

signoff: build
	@mkdir -p build
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items, each with its reason and best figure)"
	@cat signoff/pending

budget: model
	$(PYTHON) model/budget.py

results:
	@test -n "$(RUN)" || { echo 'name the run: make results RUN="signoff run of DATE, commit X"'; exit 1; }
	$(PYTHON) doc/results.py --run "$(RUN)"

pytest:
	$(PYTHON) -m pytest -q tests

test: build
	$(MAKE) signoff
	$(MAKE) pending
	$(MAKE) budget
	$(MAKE) pytest

clean:
	rm -rf build

# The datasheet's curves, from the loop and settle benches at tt (generated PNGs).
plots: build
	signoff sim signoff/agrix.toml loop --corner tt
	signoff sim signoff/agrix.toml settle --corner tt
	$(PYTHON) doc/plots.py

# The plan's crossings, outside CI: one `signoff sim` of the benches at each corner of
# bench/crossings.toml, at most 2 ngspice runs at once; writes doc/crossings.md and
# fails while a row is missed or unread there.
crossings: build
	$(PYTHON) bench/crossings.py
