# Lawtick control logic on ASAP7

export PLATFORM = asap7
export DESIGN_NAME = lawtick_ctrl
export DESIGN_NICKNAME = lawtick_ctrl

LAWTICK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LAWTICK_ROOT := $(abspath $(LAWTICK_FLOW)/..)

# Sources, without the d_cosim wrappers
export VERILOG_FILES = $(sort $(filter-out %_cosim.sv,$(wildcard $(LAWTICK_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LAWTICK_FLOW)/lawtick_ctrl.sdc

# Leave the adders to abc. The platform's full-adder cells form ripple chains
# on the path from the TDC bits to the fine code, which then misses its half
# period at the slow corner by about 1 ns.
export ADDER_MAP_FILE =

# Corners
# Synthesis maps at the slow corner. Placement, the clock tree and routing
# repair both corners, and the reports give the worse of the two.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Repair
# Both margins cover the change from the placed estimate of the parasitics to
# the routed wires, which cost the TDC path about 7 ps of setup slack. The
# repair after global routing is skipped to save CPU, so the margins must
# carry the design through routing.
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

export OR_SEED = 1
