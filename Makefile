PYTHON ?= python3
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
export TMPDIR ?= /tmp

# every block drawn by a script of its own under layout/
BLOCKS = $(patsubst layout/%.tcl,%,$(filter-out layout/primitives.tcl,$(wildcard layout/*.tcl)))

all: build/rtl/cal_search_cosim.vvp build/synth/cal_search.spice $(BLOCKS:%=build/layout/%.gds)

# the model, the logic's benches and flow, and the datasheet's plots add their own targets
include model/model.mk flow/flow.mk doc/doc.mk

build/rtl/cal_search_cosim.vvp: rtl/cal_search.sv sim/cal_search_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the flow's own cell exclusions, read from its platform at build time, so the
# netlist on transistors holds the cells that the flow may route
build/synth/dont_use.txt: flow/config.mk $(FLOW_HOME)/platforms/sky130hd/config.mk
	mkdir -p $(@D)
	$(MAKE) -s --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk print-DONT_USE_CELLS >$@

build/synth/typical.lib: $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/synth/dont_use.txt flow/dont_use.py
	$(PYTHON) flow/dont_use.py $< build/synth/dont_use.txt $@

build/synth/cal_search.json: rtl/cal_search.sv flow/synth.ys build/synth/typical.lib
	yosys -q -s flow/synth.ys -l build/synth/yosys.log

build/synth/cal_search.spice: build/synth/cal_search.json flow/spice_netlist.py flow/dont_use.py build/synth/dont_use.txt
	$(PYTHON) flow/spice_netlist.py $< $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@ --top cal_search \
	  --dont-use build/synth/dont_use.txt

# the drawn blocks; Magic exits 0 even when the script stops on an error, so the
# log is checked and the GDS must be there
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	! grep -E '^Error' build/layout/$*.log
	test -s $@
	grep -E '^area:' build/layout/$*.log

layout: $(BLOCKS:%=build/layout/%.gds)

layout/%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# wiring resistance of the core, extracted once outside CI: each output's
# mirror source drop from the vdd port, and the spread without mismatch with
# and without that resistance
rc-extract: build/layout/bias_core.gds
	mkdir -p build/rc
	sed '/^schematic = /a parasitics = "rc"' signoff/bias_core.toml >build/rc/extract.toml
	signoff extract build/rc/extract.toml bias_core --to build/rc
	sed '/^schematic = /a extracted = "build/rc/bias_core.spice"' signoff/bias_core.toml >build/rc/bias_core.toml
	printf '\n[[bench]]\nname = "rail"\ndeck = "build/rc/rail.sp"\npost = "python3 benches/core_post.py"\n' >>build/rc/bias_core.toml
	$(PYTHON) layout/rail_drop.py build/rc/bias_core.spice benches/core.sp build/rc/rail.sp
	signoff sim build/rc/bias_core.toml rail --corner tt --samples 0 -j 2 --out build/rc/rail
	signoff sim signoff/bias_core.toml core --corner tt --samples 0 -j 2 --out build/rc/core

# the tests run in a venv of their own, so a fresh clone needs nothing but this target
VENV = build/venv

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

top: all
	signoff sim signoff/skycalbias.toml top --corner tt

# the whole circuit with the synthesized search on kit transistors, too long for CI
top-gates: all
	signoff sim benches/gate_level.toml top_gates --corner ss_cold --out build/top_gates/ss_cold
	signoff sim benches/gate_level.toml top_gates --corner ff_hot --out build/top_gates/ff_hot

signoff: all
	signoff run signoff/skycalbias.toml
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	$(MAKE) crossings

clean:
	rm -rf build

.PHONY: all test top top-gates signoff clean crossings layout rc-extract

# the crossings of the specification's ranges, also run by CI
crossings: all
	signoff run signoff/crossings.toml
