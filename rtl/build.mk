# wake_sequencer model for d_cosim

COSIM_SOURCES := rtl/wake_sequencer.sv rtl/wake_sequencer_cosim.sv
COSIM_WORK    := build/cosim

.PHONY: cosim
cosim: build/wake_sequencer_cosim.so

# vlnggen names its library after the first source that ends in .v, so the
# wrapper is linked under that name. It also exits 0 when Verilator fails,
# so the library itself is checked.
build/wake_sequencer_cosim.so: $(COSIM_SOURCES) rtl/build.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s $(CURDIR)/rtl/wake_sequencer_cosim.sv $(COSIM_WORK)/wake_sequencer_cosim.v
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module wake_sequencer_cosim -Wall \
		wake_sequencer_cosim.v $(CURDIR)/rtl/wake_sequencer.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_WORK)/wake_sequencer_cosim.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	mv $(COSIM_WORK)/wake_sequencer_cosim.so $@
