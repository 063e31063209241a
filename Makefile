# Lawtick

SHELL := /bin/bash
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .sp,$(CELLS)))
LEVEL_NETLISTS := $(addprefix build/spice/,$(addsuffix .sp,$(LEVELS)))
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists clean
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

clean:
	rm -rf build
