# Lawtick

SHELL := /bin/bash
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .sp,$(CELLS)))
LEVEL_NETLISTS := $(addprefix build/spice/,$(addsuffix .sp,$(LEVELS)))
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists clean check test test-unit test-logic test-cosim loop pulling worstdac drift tworun model plot signoff crossings wireload isf phase-noise bias_noise ddlc dco-noise gate-stop stall sweep flow flow-plot plot-tuning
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
	tclsh tests/duty_test.tcl
	tclsh tests/dco_start_test.tcl
	tclsh tests/op_test.tcl
	tclsh tests/wireload_test.tcl
	tclsh tests/dco_test.tcl
	tclsh tests/logic_power_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/wireload_report_test.tcl
	tclsh tests/corners_test.tcl
	tclsh tests/noise_test.tcl
	tclsh tests/jitter_test.tcl
	python3 tests/noise_budget_test.py
	tclsh tests/dco_noise_test.tcl
	tclsh tests/ddlc_test.tcl
	tclsh tests/ratio_timing_test.tcl
	tclsh tests/tdc_codes_test.tcl
	tclsh tests/loop_test.tcl
	tclsh tests/gate_stop_test.tcl
	tclsh tests/preset_start_test.tcl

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
	tclsh scripts/run_log.tcl build/work/loop/$(CORNER)/loop.log tclsh bench/lawtick_tb.tcl loop $(CORNER)

pulling: netlists
	tclsh bench/lawtick_tb.tcl pulling $(CORNER)

# DCO drift between the temperature and supply extremes of a process corner
drift: netlists
	tclsh bench/dco_drift_tb.tcl $(CORNER)

# Noise of the charging current at the code nearest 3.0 GHz, by contributor
bias_noise: netlists
	tclsh bench/bias_noise_tb.tcl $(CORNER)

# Comparator trip levels, noise, offset over seeds, and its power in the DCO
ddlc: netlists
	tclsh bench/ddlc_tb.tcl $(CORNER)

# The model locked across the worst fine step of the DNL bench's seeds
worstdac: netlists
	tclsh bench/lawtick_tb.tcl worstdac $(CORNER)

# DCO start and run at the slow end of the range with capacitance added on
# IOUT, and over mismatch seeds, counting stalls (slow and cold unless CORNER is given)
STALL_CORNER ?= ss_cold
stall: netlists
	tclsh scripts/run_log.tcl build/work/dco_stall/$(STALL_CORNER).log tclsh bench/dco_stall_tb.tcl $(STALL_CORNER)

# The logic through the stock OpenROAD flow, and a picture of the routed block
flow:
	tclsh scripts/run_log.tcl build/work/flow/flow.log tclsh flow/run_flow.tcl

flow-plot:
	$${PYTHON_EXE:-python3} scripts/plot_flow_layout.py build/flow/results/asap7/lawtick_ctrl/base/6_final.gds doc/flow_layout.png

# Running DCO at every fine code within 220 of the 3.0 GHz code
sweep: netlists
	tclsh scripts/run_log.tcl build/work/dco_sweep/$(CORNER).log tclsh bench/dco_sweep_tb.tcl $(CORNER)

# The two-run lock bench at one corner, which runs outside CI for its CPU time
# (doc/loop.md), and the model bench alone, outside sign-off
tworun model: netlists
	tclsh bench/lawtick_tb.tcl $@ $(CORNER)

# Impulse sensitivity of the DCO to charge into IOUT, against the noise budget's di/I
isf: netlists
	tclsh bench/isf_tb.tcl $(CORNER)

# Fixed-seed noise transient of the DCO against the comparator's jitter formula
dco-noise: netlists
	tclsh bench/dco_noise_tb.tcl $(CORNER)

# Phase noise by source at the worst corner of the last model runs (make model CORNER=...)
phase-noise:
	scripts/plot_phase_noise.sh doc/phase_noise.png $(wildcard build/work/model/*/noise/budget.txt)

# Lock transient plot from the last loop run at CORNER
plot:
	scripts/plot_lock.sh build/work/loop/$(CORNER) doc/lock_transient.png

# Tuning curves from the DCO bench logs of the last sign-off run
plot-tuning:
	scripts/plot_tuning.sh doc/tuning.png $(foreach corner,tt ss ff,build/signoff/lawtick/spec/dco/$(corner)/command.log)

# DCO stopped through the output gate in 1 ps steps from S rising to CK
# rising, one corner after another
GATE_STOP_CORNERS ?= tt ss ff
gate-stop: netlists
	for corner in $(GATE_STOP_CORNERS); do \
	  tclsh scripts/run_log.tcl build/work/gate_stop/$$corner/gate_stop.log tclsh bench/gate_stop_tb.tcl $$corner || exit 1; \
	done

# Each block's shortest bench once at every crossing of the specification's ranges
# BENCHES and CROSSINGS choose fewer runs, and the page lists every bench
CROSSING_BENCHES := dco dco_start dac_dnl divider gate tdc refbuf vref duty
BENCHES ?=
CROSSINGS ?=
crossings: netlists
	tclsh scripts/crossings.tcl $(CROSSING_BENCHES) $(if $(BENCHES),--only "$(BENCHES)") \
	  $(if $(CROSSINGS),--crossings "$(CROSSINGS)")

# Sign-off benches and the whole loop with every wire load doubled, beside
# the figures of the last sign-off run in this tree. LOOP=only runs the loop
# alone; REPORT=no runs and logs without writing the page, so that runs can be
# split over processes, and RUN=no then writes the page from their logs.
CORNERS ?= tt ss ff
LOOP ?= yes
REPORT ?= yes
RUN ?= yes
VALUES ?= build/signoff/lawtick/spec/values.csv
wireload: netlists
	tclsh scripts/wireload_runs.tcl --corners "$(CORNERS)" --loop $(LOOP) --values $(VALUES) \
	  --report $(REPORT) --run $(RUN) $(if $(BENCHES),--benches "$(BENCHES)")

# Sign-off of every configuration
signoff: netlists
	signoff run signoff/lawtick.toml

# Run the tests beside the sign-off, which takes far longer
check: netlists
	$(MAKE) -j 2 test signoff

clean:
	rm -rf build
