# Lawtick

Lawtick is an all-digital integer-N PLL clock generator for ASAP7 systems on chip. It multiplies a 250 MHz reference by N = 6 to 12 and delivers 1.5 to 3.0 GHz with a loop bandwidth near 6 MHz. The oscillator is a double-capacitor relaxation DCO: one charging current from a current DAC is steered in turn into two grounded timing capacitors, and a double-differential latching comparator flips the steering when a capacitor reaches VREF (Flynn and Lidholm, A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). A 16-stage TDC compares the divided clock with the reference, and a PI filter in SystemVerilog drives the DAC's fine code at the reference rate.

```
 REF_IN ─► refbuf ─► CKREF ──────────────┬──────────────► logic clk
                      │                  │
                      ▼ (8-stage match)  ▼
          DIV ────► tdc (16 stages) ──► TDC[15:0] ───────► logic
           ▲                                               │ BAND[4:0] FINE[7:0]
           │        vref_bias ─► VREF, VBP ─┐              │ DCO_EN BIAS_EN
  CK ◄──── dco ◄────────────────────────────┴──────────────┤ DIV_N[3:0] DIV_RSTB
   ├─────► divider ─► DIV                                  │ GATE_EN
   └─────► outgate ─► CKOUT (50 fF)  ◄─────────────────────┘
```

The analog blocks are transistor circuits on the kit's low-threshold FinFETs at 0.7 V. Leaf cells are xschem schematics in cells/, the levels above them are SPICE subcircuits in spice/, and the top level is spice/lawtick.sp. Every local net carries the corner's wire load. The logic is in rtl/, and in the benches it runs in ngspice through d_cosim. This release closes the loop with the loop filter alone. The band, the preset fine code and the filter gains come from the loop bench, and the sequencer, band search, gain calibration, lock detection and registers are not built yet.

## Results

Every figure below comes from the schematic netlists with wire load; nothing is extracted, because the design has no drawn layout. The runs are the sign-off benches of signoff/lawtick.toml (`make check`), each named by its bench file.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 1.5 GHz | 1.001 GHz | 0.791 GHz | 1.304 GHz | bench/dco_tb.tcl |
| Highest frequency (range_high) | at least 3.0 GHz | 4.908 GHz | 3.707 GHz | 6.444 GHz | bench/dco_tb.tcl |
| Least band overlap (band_overlap) | at least 20 % | 44.1 % | 48.5 % | 43.3 % | bench/dco_tb.tcl |
| Divider count errors, N = 6 to 12 | 0 | 0 | 0 | 0 | bench/divider_tb.tcl |
| Output runts (gate_runts) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl |
| Output edges while disabled | 0 | 0 | 0 | 0 | bench/gate_tb.tcl |
| Lock drift, whole loop on transistors | at most 8 ps | 0.027 ps | not run | not run | bench/lawtick_tb.tcl |
| Lock spread, whole loop on transistors | at most 60 ps | 0.419 ps | not run | not run | bench/lawtick_tb.tcl |
| Power at 3.0 GHz, whole loop | at most 12 mW | 0.750 mW | | | bench/lawtick_tb.tcl |

The loop starts from a preset fine code measured on the transistor DCO, with the first compared edge 6 tau late of the TDC's code-8 point, and settles in 14 reference cycles (doc/loop.md). The power is 0.729 mW of transistor blocks from the supply current and 0.021 mW of logic from the synthesised filter with the run's TDC codes. The whole loop at tt takes about 63 minutes of CPU on one core.

Not met or not built yet: the duty cycle over mismatch, lock at ss and ff, cold start, jitter, peaking, relock, the model's agreement and gate rows, the logic bench and reset test, and the OpenROAD flow.

Rows of the specification that are not met yet, with their reasons, are listed in signoff/pending, which CI prints.

## Commands

You need the tools below on PATH, and the ASAP7 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and runs the closed loop on transistors at the typical corner (about 63 minutes of CPU) |
| `make check` | builds everything, runs the unit tests, the logic testbench and the d_cosim run, then `signoff run signoff/lawtick.toml` |
| `make netlists` | netlists the leaf cells with xschem and adds the wire load |
| `make test` | unit tests, logic testbench and d_cosim run only |

`make check` is the test command, and .ci/run calls it.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff help`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI, d_cosim and ivlng.so | every simulation |
| xschem | netlisting the leaf cells |
| Icarus Verilog | the logic testbenches and d_cosim |
| Yosys and OpenSTA | the logic's power from its synthesised netlist |
| tclsh with tcllib | benches, measurements and tests |

`signoff run signoff/lawtick.toml` judges every row of the specification at the tt, ss and ff corners. While rows stay in signoff/pending its last line reads SIGNOFF OPEN, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/dco.md | DCO, current DAC and bias |
| doc/tdc.md | TDC and reference buffer |
| doc/divider.md, doc/outgate.md | divider and output gate |
| doc/logic.md, doc/logic_power.md | loop filter and its power |
| doc/loop.md | closed loop on transistors, with its run time |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/notes/ | design failures met on the way, with cause and fix |
