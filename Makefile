PYTHON ?= python3
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
export TMPDIR ?= /tmp

all: build/rtl/cal_search_cosim.vvp build/synth/cal_search.spice

build/rtl/cal_search_cosim.vvp: rtl/cal_search.sv sim/cal_search_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/synth/typical.lib: $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(@D)
	cp $< $@

build/synth/cal_search.json: rtl/cal_search.sv flow/synth.ys build/synth/typical.lib
	yosys -q -s flow/synth.ys -l build/synth/yosys.log

build/synth/cal_search.spice: build/synth/cal_search.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@ --top cal_search

test:
	$(PYTHON) -m pytest -q tests

top: all
	signoff sim signoff/skycalbias.toml top --corner tt

signoff: all
	signoff run signoff/skycalbias.toml
	signoff run signoff/crossings.toml

clean:
	rm -rf build

.PHONY: all test top signoff clean crossings

CROSSINGS = ss_hot,ff_cold,ss_cold_rlow,ff_hot_lowv,ff_hot_rhigh

# shortest bench of each block at the crossings of the specification's ranges; outside CI
crossings: all
	mkdir -p build/crossings
	for bench in startup calibrated comparator; do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) -j 4 --out build/crossings/$$bench \
	    | tee build/crossings/$$bench.txt || exit 1; \
	done
