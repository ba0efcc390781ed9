PYTHON ?= python3
CONFIG := signoff/crest.toml
CORNER ?= tt
KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYCACHE ?= $(or $(TMPDIR),/tmp)/crest-pycache

.PHONY: all test sim bench signoff crossings enc-sweep clean layout layout-png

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

# outside CI, about 40 minutes
crossings: all
	crossings/run

# outside CI, about 8 minutes; the table is written whatever a corner's verdict
ENC_CORNERS := tt ss_cold ff_hot
enc-sweep: all
	status=0; \
	for corner in $(ENC_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/enc_sweep/$$corner || status=1; \
	done; \
	$(PYTHON) tools/enc_sweep.py build/enc_sweep $(ENC_CORNERS) --rst doc/enc_sweep.rst \
		--csv doc/enc_sweep.csv && exit $$status

clean:
	rm -rf build
