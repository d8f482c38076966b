# The real-number models. From the project's root:
#   make -f model/Makefile model-table CSV=path/to/ring.csv    the logic bench's tuning tables,
#                                                              model/ring_table.svh and ring_table_far.svh,
#                                                              from a ring-bench CSV
#   make -f model/Makefile model-table                         from model/ring_tt_25.csv
#   make -f model/Makefile model-bench CORNER=ss [TEMP=125]    the model bench at one corner
#                                                              (bench/pll.py model: fitted models, RTL,
#                                                              Verilator), one job, in build/signoff/model_CORNER
# (or make -C model model-table CSV=/absolute/path.csv). A CSV path is taken from where make runs.
PYTHON ?= python3
HERE   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CSV    ?= $(HERE)/ring_tt_25.csv
CORNER ?= tt
TEMP   ?= $(if $(filter ss,$(CORNER)),125,$(if $(filter ff,$(CORNER)),-40,25))

.PHONY: model-table model-bench
model-table:
	$(PYTHON) $(HERE)/gen_ring_table.py $(CSV) $(HERE)/ring_table.svh
	$(PYTHON) $(HERE)/gen_ring_table.py --far $(CSV) $(HERE)/ring_table_far.svh

model-bench:
	signoff sim signoff/bosring.toml model --corner $(CORNER) --at temp=$(TEMP) -j 1 \
	  --out build/signoff/model_$(CORNER)
