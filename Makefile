# bosring: a 4 GHz five-phase clock IP (integer-N charge-pump PLL) on ASAP7.
#   make lock    the main job: the transistor loop locking at typical, with its plot
#   make test    what .ci/run calls: the sign-off and the project's own tests
#   make tuning  the ring bench at typical, with the tuning curves' plot
SIGNOFF ?= signoff
CONFIG  := signoff/bosring.toml
PYTHON  ?= python3
SIM     := build/signoff/bosring.sim

.PHONY: lock test signoff pytest tuning behav clean

lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	mkdir -p docs/plots
	cp $(SIM).loop/spec/loop/tt/lock.png docs/plots/lock_tt.png

tuning:
	$(SIGNOFF) sim $(CONFIG) ring --corner tt
	$(PYTHON) bench/plot_tuning.py $(SIM).ring/spec/ring/tt_temp_25/tuning_tt_25.csv docs/plots/tuning_tt.png

behav:
	$(PYTHON) bench/behav_loop.py tt

test: signoff pytest

signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)'

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
