# bosring: a 4 GHz five-phase clock IP (integer-N charge-pump PLL) on ASAP7.
#   make lock    the main job: the transistor loop locking at typical, with its plot
#   make test    what .ci/run calls: the sign-off and the project's own tests
#   make tuning  the ring bench at typical, with the tuning curves' plot
#   make model-table CSV=...  the real-number ring model's tuning table from a ring-bench CSV
#   make logic   the logic bench (bench/logic/run.sh: lint, Yosys, the cases in Verilator)
#   make reset   the logic's reset test in Icarus Verilog (bench/logic/reset.sh)
#   make flow    the flow bench: the logic through the OpenROAD flow on asap7 and OpenSTA, with the
#                routed block's plot (bench/flow/run.sh)
#   make search  the logic's band search on transistors, once at tt (hours; not in CI)
#   make wireload  every transistor bench at twice the wire load, and doc/wireload.md (not in CI)
#   make crossings  each leaf's shortest bench at the four crossings of the ranges, and
#                doc/crossings.md (not in CI)
#   make deps    the Python packages of requirements.txt (a prerequisite of the targets above)
SIGNOFF ?= signoff
CONFIG  := signoff/bosring.toml
PYTHON  ?= python3
SIM     := build/signoff/bosring.sim

.PHONY: lock test signoff pytest tuning behav deps model-table logic reset flow search wireload crossings clean

# Every package a bench, model or test imports, installed into the Python that runs them before
# anything else starts (design review, RV-12), then imported once to prove it. Works with an
# empty HOME: no user site, no cache.
deps:
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	$(PYTHON) -c "import numpy, scipy, control, matplotlib, pytest"

# signoff sim exits non-zero while any row of the loop bench is not met, so `make lock` judges its
# own row: the loop bench must have run and printed locks_typical (the transistor loop with its
# logic at typical, from reset), whose line it prints, met or missed (a miss stands on the pending
# list with its reason); the lock transient's plot is copied to doc/plots.
lock: deps
	mkdir -p build doc/plots
	-$(SIGNOFF) sim $(CONFIG) loop --corner tt 2>&1 | tee build/lock.log
	@grep -E '^row locks_typical, (met|missed)' build/lock.log || \
	  { echo "make lock: the loop bench did not measure locks_typical (build/lock.log)"; exit 1; }
	cp $(SIM).loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

# The band search on transistors (architecture, "Benches and models"): the loop bench's deck with
# the logic searching on its own (bench/cosim/bosring_search.sv: M = 64, TBAND = 4), about 1.9 us
# simulated, hours of one core. With BOSRING_SEARCH=1 the loop bench only writes search.sh (its
# corner's netlist and environment, bench/pll.py), which then runs outside signoff and its
# time-out; the loop rows that signoff reads as not measured there are not this target's concern.
search: deps
	mkdir -p build
	-BOSRING_SEARCH=1 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/search > build/search_prep.log 2>&1
	sh build/search/spec/loop/tt/search.sh 2>&1 | tee build/search.log
	@grep -q '^search_band = ' build/search.log || \
	  { echo "make search: the search did not end (build/search.log)"; exit 1; }

# The wire-load report: on ASAP7 nothing analog is drawn, so the layout step is the doubled wire
# load. Every transistor bench at its corners with cwire = 3e-16 (twice the corners' 0.15 fF),
# then doc/wireload.md (bench/wireload.py) from that run and a sign-off run of the same commit at
# the corners' own cwire (WIRELOAD_BASE: build/signoff/bosring, which `make test` leaves). A second
# whole run, about as long as the sign-off: not in CI. signoff sim exits non-zero while any row is
# missed, which the report shows, so its exit is not this target's; a row it did not measure is
# written so in the report.
WIRELOAD_BASE ?= build/signoff/bosring
wireload: deps
	mkdir -p build
	-$(SIGNOFF) sim $(CONFIG) ring pump phases loop step wake model drift holdover --at cwire=3e-16 \
	  --out build/wireload 2>&1 | tee build/wireload.log
	$(PYTHON) bench/wireload.py --base $(WIRELOAD_BASE) --double build/wireload --out doc/wireload.md

# The crossings: slow and cold, fast and hot at low supply, and R and C against the devices (ss
# with R and C at 0.8, ff at 1.2), each leaf's shortest bench once at each (bench/crossings.py,
# three simulations at a time, about half an hour). A miss is written into doc/crossings.md,
# so it is not this target's exit; a bench that could not run is written there as a miss too.
crossings:
	mkdir -p build
	$(PYTHON) bench/crossings.py --out doc/crossings.md --signoff $(SIGNOFF) 2>&1 | tee build/crossings.log
	@grep -q '^figures = ' build/crossings.log || \
	  { echo "make crossings: bench/crossings.py wrote no table (build/crossings.log)"; exit 1; }

tuning: deps
	$(SIGNOFF) sim $(CONFIG) ring --corner tt
	$(PYTHON) bench/plot_tuning.py $(SIM).ring/spec/ring/tt_temp_25/tuning_tt_25.csv doc/plots/tuning_tt.png

model-table: deps
	$(MAKE) -f model/Makefile model-table $(if $(CSV),CSV=$(CSV))

logic:
	bench/logic/run.sh

reset:
	bench/logic/reset.sh

# The flow bench (bench/flow/run.sh): Yosys with read_slang, the stock OpenROAD flow on asap7 to
# detailed route and its final report, OpenSTA at the slow and fast Liberty; on two cores. signoff
# sim exits non-zero while a row is missed, so `make flow` judges its own: the bench must have
# measured its five rows, met or missed; the routed block's picture (bench/flow/layout_png.py, from
# the run's final GDS) goes to doc/plots.
flow:
	mkdir -p build doc/plots
	-$(SIGNOFF) sim $(CONFIG) flow 2>&1 | tee build/flow.log
	@for r in flow_runs setup_slack hold_slack route_drc electrical; do \
	  grep -q -E "^row $$r, (met|missed)" build/flow.log || \
	  { echo "make flow: the flow bench did not measure $$r (build/flow.log)"; exit 1; }; done
	cp $(SIM).flow/spec/flow/tt/logic_layout.png doc/plots/logic_layout.png

behav: deps
	$(PYTHON) bench/behav_loop.py tt

test: deps
	$(MAKE) signoff pytest

signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)'

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
