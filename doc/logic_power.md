# Logic power

The logic's share of the loop power is computed from the synthesised netlist of the loop filter (lawtick_filter) and the activity of a trace of TDC codes. Yosys maps the RTL to the ASAP7 standard cells of the flow's platform, Icarus replays the trace at 250 MHz into the netlist and writes a VCD, and OpenSTA reads that VCD and reports internal, switching and leakage power at the typical corner. The figure covers the filter only. The other logic modules add to it once they are written.

## Running

```
tclsh flow/logic_power.tcl TRACE [RUN_DIR]
```

RUN_DIR defaults to build/work/power/run and is cleared at the start. FLOW_HOME must point to the flow, and yosys, iverilog, vvp and sta must be on the path. A run takes about 6 s. The script prints each step and ends with the line

```
logic_power_mw = 0.02348
```

which is the sum of internal, switching and leakage power. It exits with status 1 when the trace is missing or cannot be read, when a tool fails or runs for more than 120 s, when the netlist and the RTL disagree on any cycle of the trace, when OpenSTA prints an error or a warning, or when more than 1 % of the cell and port pins have no activity from the VCD. Pins clocked by ckref take their activity from the clock, which agrees with the VCD.

| File in RUN_DIR | Contents |
|---|---|
| lawtick_filter_netlist.v | netlist from flow/synth_filter.tcl |
| synth_stat.txt | cell count and area |
| fine_rtl.txt, fine_netlist.txt | cycle, code and fine code of each replayed cycle |
| activity_netlist.vcd | activity of every cell pin |
| power.tcl, sta.log | OpenSTA script and its report |

## Trace format

A trace has one line per reference cycle, in the order the filter saw the codes. Blank lines and lines that begin with # are skipped.

| Line | Meaning |
|---|---|
| 0 to 16 | decoded TDC code, replayed as a clean thermometer code |
| 16 binary digits | the TDC bits, tdc[15] first, replayed as they are (bubbles included) |
| kp = N | proportional gain, 0 to 2047 (default 211) |
| ki = N | integral gain, 0 to 4095 (default 289) |
| fine_preset = N | preset, 0 to 255 (default 128) |

A trace needs at least 16 cycles. The defaults are the gains for G = 0.17. Each word is applied 25 ps after a falling edge of ckref, as the retiming flops deliver it, and reset is released on the falling edge before the first word.

## Libraries

Synthesis and power both use the platform's typical-corner NLDM files of the RVT cells (asap7sc7p5t_AO, INVBUF, OA, SIMPLE and SEQ, TT, 0.7 V, 25 C), read from $FLOW_HOME/platforms/asap7/lib/NLDM where they lie. RVT is the platform's default threshold, and the power row is given at the typical corner, so the netlist is mapped and analysed with the same data. The script follows the platform's synthesis: the same cells are left out (x1p, xp, SDF and ICG cells), full adders are mapped with the platform's adder map, and abc runs the flow's speed script against a 4 ns clock. Note that the flow itself maps for timing at the slow corner. The cell names are the same at every corner, so its netlist can be analysed in the same way.

The cell models for simulation are the platform's own (verilog/stdcell). Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for the flip-flop's specify block. The specify blocks carry no delay in this run, so the message is expected.

## Assumptions

| Item | Value used |
|---|---|
| clock | 4 ns on ckref, tdc input delay 25 ps from the falling edge |
| cell delays in simulation | none, so glitches carry no activity |
| kp, ki, fine_preset | held at the trace's values, no toggles, duty from their bits |
| rst_n | high throughout the window, no toggles |
| wire load | 0.5 fF on every net, about 3 um of signal wire at the platform's 0.17 fF/um |
| activity window | from reset release to the end of the last cycle |

With no wire load the locked figure falls from 0.0235 mW to 0.0211 mW. Glitches in the multipliers and adders are not counted, because a timed run of the netlist does not work in Icarus (see the note power-icarus-sdf-timing).

## Results

| Figure | Value |
|---|---|
| cells | 1042, of which 32 are DFFASRHQNx1 |
| cell area | 108.1 um² |
| locked trace (tests/cases/filter_codes_locked.txt) | 0.0235 mW |
| of which internal, switching, leakage | 0.0155, 0.0078, 0.0001 mW |
| codes drawn at random from 0 to 16 | 0.0780 mW |

The locked trace is synthetic. It is a fixed-seed run of the quantised loop at G = 0.17 with the filter's own arithmetic, 256 cycles with codes 6 to 10 and most at 8.

## Tests

```
tclsh tests/logic_power_test.tcl
```

The test runs the driver on the locked trace, on a trace of codes drawn from 0 to 16 with a fixed seed, on the locked trace again, on the locked trace written as TDC bits, and on a missing, a garbled, an out-of-range and a short trace. It takes about 25 s and ends with a line "N passed, N failed".

| Check | Passes when |
|---|---|
| locked band | 0.02 × C × 1 fJ × 250 MHz ≤ P ≤ 0.5 × C × 1 fJ × 250 MHz, C the cell count |
| wide against locked | the wide figure is above the locked one run before it and after it |
| repeat | the two locked runs give exactly the same figure |
| TDC bits | the locked trace as TDC bits gives the same figure as its codes |
| bad traces | the driver exits non-zero and prints no figure |

The band takes 1 fJ for one toggle of a cell, which is about 2 fF switched at 0.7 V (input pins, 0.5 fF of wire and the cell's internal nodes), and a locked loop that toggles each cell on 2 to 50 % of the cycles. For the present netlist the band is 0.0052 to 0.130 mW.
