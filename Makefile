PYTHON ?= python3
CONFIG := signoff/crest.toml
CORNER ?= tt

.PHONY: all test sim bench signoff crossings clean

all: cosim

include rtl/build.mk

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# outside CI, about 25 minutes
crossings: all
	crossings/run

clean:
	rm -rf build
