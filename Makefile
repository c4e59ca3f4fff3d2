# Agrix: build, benches and tests.
#   make layout  the drawn blocks' GDS (build/layout/agrix_core.gds, agrix_ea.gds) from
#                layout/core.py and layout/ea.py
#   make model   the Verilog-A model model/agrix.va compiled by OpenVAF into
#                build/model/agrix.osdi (the bench "model" fits and checks it)
#   make bench   the main bench (dc) at the typical corner, through signoff
#   make test    what CI runs: build, the whole sign-off on each configuration,
#                the pending list, the error budget, then the measurement tests
#   make budget  the error budget from the model at gains 25, 50 and 100, with the
#                figures of the last `make signoff` (build/signoff/agrix/spec/values.csv)
#   make results RUN="..."  the results table of README.md and doc/datasheet.md, from
#                the last `make signoff` (build/signoff/agrix/spec), naming RUN
#   make ctrl    the control logic's bench (bench/ctrl.py: bench/ctrl/tb_agrix_ctrl.sv on
#                rtl/agrix_ctrl.sv in Icarus), in build/ctrl
#   make flow    agrix_ctrl through the stock OpenROAD flow, ihp-sg13g2 (flow/run.py,
#                flow/config.mk), in build/flow; prints slack, violations and cells
#   make crossings  outside CI: the plan's crossings (bench/crossings.toml), each
#                block's benches once there, recorded in doc/crossings.md
#   make plots   the datasheet's curves (doc/*.png) from the dc, loop, settle and
#                railac and noise benches at three corners; make ripple-sweep first
#                (outside CI)
#   make ripple-sweep  outside CI: VCC ripple rejection 100 kHz to 10 MHz,
#                recorded in doc/ripple_sweep.md
#   make offset-yield  outside CI: the input offset of 300 mismatch samples at each
#                corner (SAMPLES=N for fewer, JOBS=N runs at once, nproc by default),
#                recorded in doc/offset_yield.md and .png
# Needs on PATH: ngspice, signoff, iverilog and vvp, make and the flow's tools ($FLOW_HOME), and a python3 with numpy, scipy, pytest
# (.ci/run makes that environment); PYTHON_EXE, a python with KLayout's module;
# OPENVAF, OpenVAF's compiler.

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
OPENVAF ?= /usr/local/bin/openvaf

.PHONY: all build layout model bench ctrl flow test signoff pending budget results pytest plots ripple-sweep crossings offset-yield clean

all: test

# The blocks are hand-written SPICE, read as they are; the drawn core's GDS is made
# here, since signoff judges a layout and makes none.
build: layout model
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# agrix_core and agrix_ea drawn with the kit's PCells; also redraws doc/core_layout.png
# and doc/ea_layout.png.
layout:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/ea.py

# The model, compiled again whenever its source is newer; for any CPU (generic),
# never for this machine's alone (OpenVAF's default is native).
model: build/model/agrix.osdi

build/model/agrix.osdi: model/agrix.va
	@command -v $(OPENVAF) >/dev/null || { echo "OPENVAF=$(OPENVAF) is missing"; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic $< -o $@

bench: build
	signoff sim signoff/agrix.toml dc --corner tt

# The control logic's bench: two runs (the product's counts, short counts), about 3 s.
ctrl:
	$(PYTHON) bench/ctrl.py

# The control logic's flow, RTL to routed GDS. On this machine (8 cores) it took 1 min
# 20 s alone and 2 min 30 s beside other jobs (load average 24).
flow:
	$(PYTHON) flow/run.py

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

# The datasheet's curves (generated PNGs in doc/, drawn by doc/plots.py): the dc, loop,
# settle, railac and noise benches draw curves whatever their rows say (signoff sim
# exits non-zero on a missed row: the stretch row offset_3sigma always); a run that
# gave no value stops doc/plots.py. build/plots/commit.txt names the commit they ran
# on (doc/ is left out: the records themselves). The dc, loop,
# settle, railac and noise benches at each of PLOT_CORNERS, then the dc bench's 30 mismatch samples
# at tt, one corner at a time and nproc ngspice runs at once; each run's output is kept
# in build/plots/NAME.log, where doc/plots.py reads its netlists. The ripple curve is
# drawn from doc/ripple_sweep.md (make ripple-sweep).
PLOT_CORNERS := tt slow_cold fast_hot
plots: build
	@mkdir -p build/plots
	@c=$$(git rev-parse --short HEAD) || exit 1; \
	  if [ -n "$$(git status --porcelain --untracked-files=no -- . ':(exclude)doc')" ]; then c="$$c + uncommitted changes"; fi; \
	  echo "$$c" > build/plots/commit.txt
	@for c in $(PLOT_CORNERS); do \
	  echo "== signoff sim signoff/agrix.toml dc loop settle railac noise --corner $$c --samples 0"; \
	  signoff sim signoff/agrix.toml dc loop settle railac noise --corner $$c --samples 0 -j $$(nproc) --out build/plots/$$c \
	    | tee build/plots/$$c.log; \
	done
	@echo "== signoff sim signoff/agrix.toml dc --corner tt --samples 30"
	@signoff sim signoff/agrix.toml dc --corner tt --samples 30 -j $$(nproc) --out build/plots/offset \
	  | tee build/plots/offset.log
	$(PYTHON) doc/plots.py

# The VCC ripple from 100 kHz to 10 MHz, outside CI: bench/ripple_sweep.sp at each
# frequency, corner and rail through signoff, two ngspice runs at once; writes
# doc/ripple_sweep.md (generated) and fails when a run fails.
ripple-sweep: build
	$(PYTHON) bench/ripple_sweep.py

# The plan's crossings, outside CI: one `signoff sim` of the benches at each corner of
# bench/crossings.toml, as many ngspice runs at once as nproc gives; writes doc/crossings.md and
# fails while a row is missed or unread there.
crossings: build
	$(PYTHON) bench/crossings.py

# The offset's yield, outside CI: bench/offset_yield.py runs the dc bench's SAMPLES
# mismatch samples at tt, slow_cold and fast_hot in one signoff sim, as many ngspice
# runs at once as nproc gives; writes doc/offset_yield.md (generated, naming its
# commit) and doc/offset_yield.png, and fails when a sample gives no value.
SAMPLES ?= 300
JOBS ?= $(shell nproc)
offset-yield: build
	$(PYTHON) bench/offset_yield.py --samples $(SAMPLES) --jobs $(JOBS)
