# Lawtick

Lawtick is an all-digital integer-N PLL clock generator for ASAP7 systems on chip. It multiplies a 250 MHz reference by N = 6 to 12 and delivers 1.5 to 3.0 GHz with a loop bandwidth near 6 MHz. The oscillator is a double-capacitor relaxation DCO: one charging current from a current DAC is steered in turn into two grounded timing capacitors, and a double-differential latching comparator flips the steering when a capacitor reaches VREF (Flynn and Lidholm, A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). A 16-stage TDC compares the divided clock with the reference, and the control logic in SystemVerilog (lawtick_ctrl) searches the band, measures the loop gain, runs a PI filter on the DAC's 10-bit fine code at the reference rate, and opens the output gate at lock.

```
 REF_IN ─► refbuf ─► CKREF ──────────────┬──────────────► logic clk
                      │                  │
                      ▼ (8-stage match)  ▼
          DIV ────► tdc (16 stages) ──► TDC[15:0] ───────► logic
           ▲                                               │ BAND[4:0] FINE[9:0]
           │        vref_bias ─► VREF, VBP ─┐              │ DCO_EN BIAS_EN
  CK ◄──── dco ◄────────────────────────────┴──────────────┤ DIV_N[3:0] DIV_RSTB
   ├─────► divider ─► DIV                                  │ GATE_EN
   └─────► outgate ─► CKOUT (50 fF)  ◄─────────────────────┘
```

The analog blocks are transistor circuits on the kit's low-threshold FinFETs at 0.7 V. Leaf cells are xschem schematics in cells/, the levels above them are SPICE subcircuits in spice/, and the top level is spice/lawtick.sp. Every local net carries the corner's wire load. The logic is in rtl/, and in the benches it runs in ngspice through d_cosim. The behavioural model in model/ (a Verilog-A oscillator, the divider and gate in d_cosim, and the product's logic) runs cold start, ratio changes, restart and drift with block parameters that each bench measures on transistors at its own corner.

## Results

Every figure below comes from one run of `.ci/run` (`make check`) on a clean clone with an empty HOME at tt, ss and ff, through `signoff run signoff/lawtick.toml`, and each names its bench. Nothing is extracted, because the design has no drawn layout. "Schematic" figures come from the schematic netlists with wire load, and "model" figures from the behavioural loop with block parameters that the same bench measured on those netlists at that corner.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 1.5 GHz | 1.000 GHz | 0.788 GHz | 1.302 GHz | bench/dco_tb.tcl, schematic |
| Highest frequency (range_high) | at least 3.0 GHz | 5.673 GHz | 4.295 GHz | 7.380 GHz | bench/dco_tb.tcl, schematic |
| Least band overlap (band_overlap) | at least 20 % | 87.2 % | 87.2 % | 87.3 % | bench/dco_tb.tcl, schematic |
| Duty cycle (duty_low, duty_high) | 47 to 53 % | not built | not built | not built | |
| Divider count errors (divider_count) | 0 | 0 | 0 | 0 | bench/divider_tb.tcl, schematic |
| Output runts (gate_runts) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic |
| Output edges while disabled (gate_early_edges) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic |
| Lock drift (lock_tt_drift, lock_drift) | at most 8 ps | 0.051 ps | 0.130 ps | 0.136 ps | tworun, settling run: model oscillator and divider, schematic TDC, reference buffer and logic |
| Lock spread (lock_tt_spread, lock_spread) | at most 60 ps | 1.573 ps | 1.289 ps | 2.870 ps | tworun, settling run |
| DIV periods without 12 CK periods (lock_count) | 0 | 0 | 0 | 0 | tworun, transistor run, schematic |
| Corrections of the wrong sign (lock_sign) | 0 | 0 | 0 | 0 | tworun, transistor run, schematic |
| Power at 3.0 GHz (power) | at most 12 mW | 1.078 mW | 0.965 mW (not a row) | 1.271 mW (not a row) | tworun, transistor run (schematic, 0.676 mW) plus logic from its synthesised netlist (0.402 mW) |
| Model against transistors (model_agreement) | at most 20 % | 12.24 % | 20.98 % (unmet) | 18.80 % | tworun, model and transistor runs, steps of 5.99, 5.96 and 5.96 tau; unmet after four attempts, best 19.13 / 14.68 / 18.91 % (doc/notes/model-agreement.md) |
| Cold start (cold_start) | at most 20 us | 13.23 us | 13.37 us | 12.60 us | model bench, model |
| Relock after a ratio change (relock_time) | at most 20 us | 14.12 us | 11.96 us | 11.91 us | model bench, model |
| Cold starts during ratio changes (relock_cold_starts) | 0 | 0 | 0 | 0 | model bench, model |
| Output runts (model_runts) | 0 | 0 | 0 | 0 | model bench, model |
| Output edges before lock (model_early_edges) | 0 | 0 | 0 | 0 | model bench, model |
| Jitter-transfer peaking (peaking) | at most 1 dB | 0.511 dB | 0.509 dB | 0.500 dB | model bench, model |
| Random jitter (jitter) | at most 8 ps | not built | not built | not built | |
| Logic bench failures (logic_bench) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Flow slack and routing (flow_setup, flow_hold, flow_route) | | not built | | | |
| Fine DAC, most negative step (fine_dac_dnl, own row) | at least -0.75 LSB | -0.550 | -0.385 | -0.721 | bench/dac_dnl_tb.tcl, schematic, 32 seeds |
| Fine code's margin to a rail under drift (fine_drift_margin, own row) | at least 32 codes | 377 | 210 | 412 | model bench, model |

The settling run starts from the preset code, holds it for three cycles, stretches the reference before the compared edge so that DIV is 6 tau late of the TDC's code-8 point there, and runs 62 reference cycles after it. The transistor run starts the whole transistor deck the same way from a preset within half a code of 3.0 GHz, measures its own frequency offset while the preset is held, and runs the loop for 12 cycles after the first correction (doc/loop.md). The model is started the same way, at the frequency offset that the transistor run measured while held, and compared with it over those 12 cycles. These figures come from the CI run of commit e7688ba, whose sources this commit keeps (only the README and doc/ changed since). It ended SIGNOFF OPEN: every row failed is listed in signoff/pending. It took 32.7 min of wall time on 8 cores and 140 min of CPU (user plus sys), under the 180 min within which CI lands in 120 min on 2 cores.

Rows of the specification that are not met or not built yet, with their reasons, are listed in signoff/pending, which CI prints.

## Commands

You need the tools below on PATH, and the ASAP7 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make check` | builds everything, runs the unit tests, the logic testbench and the d_cosim runs, then `signoff run signoff/lawtick.toml` |
| `make test` | unit tests, logic testbench and d_cosim runs only |
| `make netlists` | netlists the leaf cells with xschem and adds the wire load |
| `make tworun CORNER=ss` | the two-run lock bench alone at one corner (tt by default) |
| `make model CORNER=ss` | the model bench alone at one corner |
| `make loop CORNER=tt` | the whole loop on transistors for 62 reference cycles, outside sign-off (about an hour of CPU) |
| `make pulling CORNER=tt` | the whole transistor deck with the fine code held 20 codes from the preset for 15 cycles |
| `make drift CORNER=tt` | the DCO at the four temperature and supply extremes of a process corner |
| `make worstdac CORNER=tt` | the DNL bench's 32 seeds, then the model locked across the worst fine step it found, beside an ideal step |

`make check` is the test command, and .ci/run calls it.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff help`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI, d_cosim and ivlng.so | every simulation |
| xschem | netlisting the leaf cells |
| Icarus Verilog | the logic testbenches and d_cosim |
| OpenVAF | compiling the model's oscillator and the benches' reference source |
| Yosys and OpenSTA | the logic's power from its synthesised netlist |
| tclsh with tcllib | benches, measurements and tests |

`signoff run signoff/lawtick.toml` judges every row of the specification at the tt, ss and ff corners. While rows stay in signoff/pending its last line reads SIGNOFF OPEN, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/dco.md | DCO, current DAC and bias |
| doc/tdc.md | TDC and reference buffer |
| doc/divider.md, doc/outgate.md | divider and output gate |
| doc/logic.md, doc/logic_power.md | control logic, its registers, and its power |
| doc/model.md | behavioural model and the model bench |
| doc/loop.md | lock at every corner: the settling run, the transistor run and the model beside it |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/notes/ | design failures met on the way, with cause and fix |
