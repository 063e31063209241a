# Logic power

The logic's share of the loop power is computed from the synthesised netlist of the whole control logic (lawtick_ctrl, every module in rtl/ except the d_cosim wrappers) and the activity of one run. Yosys maps the RTL to the ASAP7 standard cells of the flow's platform. Icarus replays the run's register writes and TDC codes at 250 MHz into the RTL and into the netlist, checks that every output agrees on every cycle, and writes a VCD of the netlist. OpenSTA reads that VCD and reports internal, switching and leakage power at the typical corner. The RTL is read from rtl/ at the time of the run, so the figure always belongs to the current logic.

## Running

```
tclsh flow/logic_power.tcl --script SCRIPT [--from CYCLE] TRACE [RUN_DIR]
```

| Argument | Meaning |
|---|---|
| --script SCRIPT | register script of the run, in the format of the wrapper's +script (required) |
| --from CYCLE | first cycle of the activity window (default 1, the whole trace) |
| --netlist SYNTH_DIR | take the synthesised netlist of an earlier run folder instead of synthesising again; it is refused if it was made from other sources or another synthesis script, or if it is the run folder itself. The folder's compiled netlist replay is taken too when it was compiled from the same testbench, netlist and cell models |
| TRACE | trace that the d_cosim wrapper wrote with +trace in the same run |
| RUN_DIR | run folder, build/work/power/run by default, cleared at the start |

FLOW_HOME must point to the flow, and yosys, iverilog, vvp, sta and timeout must be on the path. A run of the 600-cycle locked trace takes about 70 s of one core, 40 s of it in synthesis. The script prints each step and ends with

```
logic_power_netlist = synthesised
logic_power_cells = 9300
logic_power_mw = 0.39799
```

where the last line is the sum of internal, switching and leakage power over the window. The script prints "logic_power: FAIL" and a reason and exits with status 1 when the trace or the script is missing or has a line it cannot read, when a tool fails or runs for more than 300 s, when the netlist and the RTL disagree on any output of any cycle, when OpenSTA prints an error or a warning, or when more than 1 % of the cell and port pins have no activity from the VCD. Pins clocked by CKREF or DIV take their activity from the clock, which agrees with the VCD. A wrong usage exits with status 2.

| File in RUN_DIR | Contents |
|---|---|
| lawtick_ctrl_netlist.v | netlist from flow/synth_ctrl.tcl |
| synth_stat.txt | cells and area |
| tdc_words.hex, writes.hex | stimulus of the replay |
| outputs_rtl.txt, outputs_netlist.txt | outputs of each replayed cycle |
| activity_netlist.vvp, replay_key.txt | compiled netlist replay and the hashes of its testbench, netlist and cell models |
| activity_netlist.vcd | activity of every cell pin in the window |
| power.tcl, sta.log | OpenSTA script and its report |

## Inputs

The trace has one line per rising edge of CKREF after reset, with the columns that the wrapper writes. Lines that begin with # are skipped.

| Column | Use |
|---|---|
| cycle | must run 1, 2, 3 and so on |
| code | decoded TDC code read at that edge, 0 to 16, replayed |
| fine, band, gate_en, dco_en | compared with the replay and reported |
| time_ps, state, lock, cal_failed | read as numbers and not used |

The script follows the rules of +script: one write a line as CYCLE ADDR DATA, cycles rising from 1, ADDR 0 to 7, DATA in decimal or 0x hex up to 32 bits, and # lines as comments. A write after the last cycle of the trace is refused. A trace must give at least 16 cycles of activity.

## Replay

The testbench tb/lawtick_ctrl_activity_tb.sv releases reset on a falling edge of CKREF, so the next rising edge is cycle 1. The TDC bits for cycle n are a clean thermometer of that cycle's code, applied 25 ps after the falling edge ahead of rising edge n, as the retiming flops deliver them. A write for cycle n is presented at the same time and sampled on edge n. Outside writes the bus reads STATUS, as in the wrapper. DIV runs at 250 MHz throughout, its rising edges 500 ps after those of CKREF, as in lock.

Both models are compared a quarter cycle after each rising edge on bus_rdata, BIAS_EN, DCO_EN, DIV_RSTB, GATE_EN, DIV_N, BAND and FINE. The script also reports on how many cycles the replay reproduces the trace's FINE, BAND, GATE_EN and DCO_EN. After a preset start it must be every cycle. After a calibrated start it need not be, because the replay's DIV does not follow the band search, so this is reported and not failed.

## Libraries and settings

Synthesis and power both use the platform's typical-corner NLDM files of the RVT cells (asap7sc7p5t_AO, INVBUF, OA, SIMPLE and SEQ, TT, 0.7 V, 25 C), read from $FLOW_HOME/platforms/asap7/lib/NLDM where they lie. The synthesis script follows the platform's own: the same cells are left out (x1p, xp, SDF and ICG cells), full adders are mapped with the platform's adder map, and abc runs the flow's speed script against a 4 ns clock. Note that the flow itself maps for timing at the slow corner. The cell names are the same at every corner, so its netlist can be analysed in the same way.

| Item | Value used |
|---|---|
| clocks | CKREF and DIV at 4 ns, asynchronous to each other |
| input delay | 25 ps from the falling edge of CKREF on the TDC and bus inputs |
| cell delays in simulation | none, so glitches carry no activity |
| wire load | 0.5 fF on every net, about 3 um of signal wire at the platform's 0.17 fF/um |
| activity window | from the falling edge ahead of cycle CYCLE (reset release for 1) to the end of the trace |
| clock nets | C × V² × f added to the switching power, C from report_net |

OpenSTA charges the switching of a net to the cell that drives it. The CKREF and DIV nets are driven by ports, so the script adds their switching itself, from the middle of the rise and fall load that report_net gives and the VDD of the libraries. There is no clock tree, so its buffers are not counted. OpenSTA adds the internal power of the VDD and the VSS groups of each pin, which in these libraries are about equal. Glitches in the adders and multipliers are not counted, because a timed run of the netlist does not work in Icarus (see the note power-icarus-sdf-timing).

The cell models for simulation are the platform's own (verilog/stdcell). Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for the flip-flop's specify block. The specify blocks carry no delay in this run, so the message is expected.

## Results

The figures below come from the RTL of commit 5d6bd97, with the traces of tests/logic_power_test.tcl run on this machine. The locked trace is a preset start at tt (tests/cases/logic_preset_script.txt: band 11, fine 579, G = 0.186, hold 8) through the d_cosim wrapper and the behavioural plant of tb/lawtick_preset_tb.sv, 600 cycles with lock on cycle 93, so its activity comes from the model, not from transistors.

| Figure | Value |
|---|---|
| cells | 9300, with 1009 flip-flops |
| cell area | 1175 um² |
| locked trace, whole | 0.398 mW |
| of which internal, switching (clock nets), leakage | 0.336, 0.060 (0.049), 0.0012 mW |
| idle trace (no writes, 100 cycles) | 0.385 mW |
| codes drawn at random from 0 to 16 after cycle 30 | 0.454 mW |

The clock sets almost all of it. Each flip-flop costs about 1.3 fJ of internal energy a cycle while it holds its data, and its clock pin 0.2 fJ more, which at 250 MHz and 1009 flip-flops gives about 0.37 mW before any data moves. Lock adds about 3 % to the idle figure and a loop that reads noise about 18 %. The DIV count of the lock detector and the falling-edge DIV_N register added 15 flip-flops and 0.009 mW to the locked figure (0.389 mW with 994 flip-flops before).

## Tests

```
tclsh tests/logic_power_test.tcl
```

The test first makes the locked trace with tb/lawtick_preset_tb.sv. It then runs the driver on the locked trace, an idle trace, a wide trace (the locked one with random codes from cycle 31), the locked trace again and a window of the wide trace. Three planted faults from tests/faults/ (power_netlist_gate_en, power_vcd_top_only, power_tdc_late) are applied to a copy of the driver and run on the locked trace cut 30 cycles after lock (123 cycles), which shows each of them, and bad inputs are tried, among them a missing netlist, one made from other sources and one in the run folder. The synthesis fault ties gate_en low, and the test makes the same fault in a copy of the locked run's netlist rather than synthesising the patched script, while the patched script's hash gives the key of the netlist "from another synthesis script". Every run but the repeat takes the locked run's netlist through --netlist, so Yosys runs twice, and the idle, wide and window runs also take its compiled netlist replay. The two faults that patch the replay testbench must compile their own, and the test checks that they do. The test ends with a line "N passed, N failed". It took 140 s of CPU on commit 16be913, against 156 s before the replay was reused and the faults shortened (commit 51531f6), both runs side by side on this machine.

| Check | Passes when |
|---|---|
| locked trace | the run prints a figure, a synthesised netlist and a replay that follows the trace on every cycle |
| reuse | the idle run takes the locked run's netlist and compiled replay, the TDC fault compiles its own |
| idle against the library | within 5 % of F × (1.28 fJ + 0.398 fF × (0.7 V)²) × 250 MHz, F the flip-flops |
| clock nets | within 2 % of F × 0.398 fF × (0.7 V)² × 250 MHz |
| order | locked above idle, wide above the locked run before it and after it |
| repeat | the two locked runs give exactly the same figure |
| window | the wide trace from cycle 301 within 2 % of the whole wide trace |
| netlist fault | a netlist with GATE_EN tied low fails with "netlist and RTL differ" |
| activity fault | a VCD without the cell pins fails for missing activity |
| timing fault | TDC words one cycle late part from the short trace on some cycles |
| bad inputs | the driver exits non-zero and prints no figure |

The 1.28 fJ is the CLK internal energy of DFFASRHQNx1 holding its data, both groups together at 5 ps of slew, and 0.398 fF is the middle of its CLK capacitance (0.334 rise, 0.463 fall), both from the TT SEQ library. Note that the repeat check fails when rtl/ changes while the test runs, and the two cell counts then differ in its line.
