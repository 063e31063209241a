# Lawtick control logic constraints
# Times in ps and loads in fF, the units of the ASAP7 libraries.

current_design lawtick_ctrl

# Reference clock
# CKREF edges from refbuf into 30 fF: 29.7 ps rising and 24.2 ps falling
# (doc/tdc.md, Results, bench/refbuf_tb.tcl at tt, schematic).
set clk_period 4000
create_clock -name ckref -period $clk_period [get_ports ckref]
set_input_transition 30 [get_ports ckref]

# Divided clock
# DIV clocks only the Gray counter. Manual mode can run the top band at the
# lowest ratio, so the counter is timed at the top band at ff (6.71 GHz,
# doc/dco.md, Results at ss and ff, `signoff sim signoff/lawtick.toml dco
# --corner ff` on commit 9edead3, schematic) divided by 6. That is twice the
# 550 MHz that band search reaches at N = 12.
set div_period [expr {round(6 / 6.71e9 * 1e12)}]
create_clock -name div -period $div_period [get_ports div]
set_input_transition 15 [get_ports div]

# The counter reaches CKREF through a two-flop Gray synchroniser
set_clock_groups -asynchronous -group ckref -group div

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TDC bits
# The retime flops change the bits about 20 ps after the falling edge of
# CKREF (doc/tdc.md, Operation, bench/tdc_tb.tcl on commit d2063e9,
# schematic), so the filter has half a period to take them.
set_input_delay -clock ckref -clock_fall 20 [get_ports tdc*]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports tdc*]

# Register bus and reset
# The bus has no bench of its own. Writes arrive 25 ps after the falling
# edge, as the d_cosim wrapper and the power replay present them
# (doc/logic_power.md, Replay), and the reader keeps a quarter period of the
# combinational read for its own path.
set bus_inputs [get_ports {bus_write bus_addr* bus_wdata* rst_n}]
set_input_delay -clock ckref -clock_fall 25 $bus_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_output_delay -clock ckref [expr {$clk_period / 4}] [get_ports bus_rdata*]

# Controls of the analog blocks
# Codes and enables must settle within the reference cycle, which keeps the
# loop delay at exactly one cycle (doc/logic.md, Timing).
set controls [get_ports {bias_en dco_en div_rstb gate_en band* fine*}]
set_output_delay -clock ckref 0 $controls

# DIV_N leaves on the falling edge and must reach the divider's ratio
# latches within their smallest setup margin, 1315.6 ps from that edge
# (6 to 12 at 1.5 GHz at ss, doc/divider.md, Ratio change timing,
# `tclsh bench/divider_tb.tcl ss` on commit d0042fa, schematic).
set_output_delay -clock ckref [expr {$clk_period / 2 - 1315.6}] [get_ports div_n*]

# Output loads
# The benches drive each block input from a one-fin inverter standing for
# the logic, loaded by a 1 fF bridge and the corner's wire_ff of 0.15 fF
# (bench/lib/loop.tcl, loop::ctrl_lines). Twice that stands for the block
# pins and the wire to them.
set_load 2.3 [all_outputs]
