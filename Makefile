# Lawtick

SHELL := /bin/bash
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .sp,$(CELLS)))
LEVEL_NETLISTS := $(addprefix build/spice/,$(addsuffix .sp,$(LEVELS)))
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists clean check test test-unit test-logic test-cosim loop pulling worstdac drift tworun model plot signoff
.SECONDARY:

all: netlists

netlists: $(CELL_NETLISTS) $(LEVEL_NETLISTS)

# Netlist each leaf cell
build/xschem/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/devices/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Add wire load on every local net
build/cells/%.sp: build/xschem/%.spice scripts/wireload.tcl
	@mkdir -p build/cells
	tclsh scripts/wireload.tcl $< $@

build/spice/%.sp: spice/%.sp scripts/wireload.tcl
	@mkdir -p build/spice
	tclsh scripts/wireload.tcl $< $@

# Unit tests of the project's own measurements and scripts
test-unit:
	tclsh tests/measure_test.tcl
	tclsh tests/wireload_test.tcl
	tclsh tests/dco_test.tcl
	tclsh tests/logic_power_test.tcl
	tclsh tests/model_test.tcl

# Loop filter testbench and d_cosim smoke run
build/logic/lawtick_filter_tb.vvp: rtl/lawtick_filter.sv tb/lawtick_filter_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

test-logic: build/logic/lawtick_filter_tb.vvp
	vvp -n $<

test-cosim:
	tclsh tb/cosim_smoke.tcl
	tclsh tb/lawtick_ctrl_cosim_smoke.tcl

test: test-unit test-logic test-cosim

# Whole transistor loop and the pulling run, at the typical corner unless CORNER is given
CORNER ?= tt
loop: netlists
	tclsh bench/lawtick_tb.tcl loop $(CORNER)

pulling: netlists
	tclsh bench/lawtick_tb.tcl pulling $(CORNER)

# DCO drift between the temperature and supply extremes of a process corner
drift: netlists
	tclsh bench/dco_drift_tb.tcl $(CORNER)

# The model locked across the worst fine step of the DNL bench's seeds
worstdac: netlists
	tclsh bench/lawtick_tb.tcl worstdac $(CORNER)

# Either two-run bench alone, outside sign-off
tworun model: netlists
	tclsh bench/lawtick_tb.tcl $@ $(CORNER)

# Lock transient plot from the last loop run at CORNER
plot:
	scripts/plot_lock.sh build/work/loop/$(CORNER) doc/lock_transient.png

# Sign-off of every configuration
signoff: netlists
	signoff run signoff/lawtick.toml

# Run the tests beside the sign-off, which takes far longer
check: netlists
	$(MAKE) -j 2 test signoff

clean:
	rm -rf build
