# The real-number models' tuning table, model/ring_table.svh, from a ring-bench CSV (columns
# band,vctrl,f_ghz: every band at 0.20 V, vdd/2 and 0.50 V). From the project's root:
#   make -f model/Makefile model-table CSV=path/to/ring.csv    from the ring bench's CSV
#   make -f model/Makefile model-table                         from model/ring_tt_25.csv
# (or make -C model model-table CSV=/absolute/path.csv). A CSV path is taken from where make runs.
PYTHON ?= python3
HERE   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CSV    ?= $(HERE)/ring_tt_25.csv

.PHONY: model-table
model-table:
	$(PYTHON) $(HERE)/gen_ring_table.py $(CSV) $(HERE)/ring_table.svh
