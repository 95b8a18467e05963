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
	$(MAKE) crossings

clean:
	rm -rf build

.PHONY: all test top signoff clean crossings

# the crossings of the specification's ranges, also run by CI
crossings: all
	signoff run signoff/crossings.toml
