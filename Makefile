PYTHON ?= python3
CONFIG := signoff/crest.toml
CORNER ?= tt
KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYCACHE ?= $(or $(TMPDIR),/tmp)/crest-pycache

.PHONY: all test sim bench signoff crossings flow enc-sweep noise-floor clean layout layout-png datasheet

all: cosim layout

include rtl/build.mk

layout: build/gds/csa_core.gds

build/gds/csa_core.gds: layout/csa_core.py
	mkdir -p build/gds
	PYTHONPYCACHEPREFIX=$(PYCACHE) $(KIT_PYTHON) layout/csa_core.py $@

layout-png: build/gds/csa_core.gds
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=doc/csa_core_layout.png

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# outside CI, about 45 minutes
crossings: all
	crossings/run

# The datasheet's table and plots come from the records of a whole signoff
# run (RUN, its output folder) and the model's ENC sweep, named in LABEL and
# SWEEP_LABEL. matplotlib is installed into build/ for this target alone.
RUN ?= build/signoff/crest
PLOT_VENV := build/plot-venv

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy

datasheet: $(PLOT_VENV)/bin/python
	test -n "$(LABEL)" -a -n "$(SWEEP_LABEL)" || { echo "datasheet: set LABEL and SWEEP_LABEL"; exit 1; }
	$(PYTHON) tools/datasheet_table.py $(RUN)/spec/values.csv doc/datasheet.rst --run "$(LABEL)"
	$(PLOT_VENV)/bin/python tools/datasheet_plots.py $(RUN) doc/enc_sweep.csv doc \
		--label "$(LABEL)" --sweep-label "$(SWEEP_LABEL)"

# sequencer through the stock OpenROAD flow, about a minute
flow:
	flow/run

# outside CI, about 8 minutes; the table is written whatever a corner's verdict
ENC_CORNERS := tt ss_cold ff_hot
enc-sweep: all
	status=0; \
	for corner in $(ENC_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/enc_sweep/$$corner || status=1; \
	done; \
	$(PYTHON) tools/enc_sweep.py build/enc_sweep $(ENC_CORNERS) --rst doc/enc_sweep.rst \
		--csv doc/enc_sweep.csv && exit $$status

# outside CI, about 15 minutes; the input device, the channel's charge
# transfer and dc levels, written to doc/noise_floor_tables.rst
noise-floor: all
	studies/run

clean:
	rm -rf build
