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

Every figure below comes from a run of `.ci/run` (`make check`) on a clean clone with an empty HOME on 8 cores, at tt, ss and ff, through `signoff run signoff/lawtick.toml`, and each names its bench. The rows of the tworun bench come from the run of commit 66a87af, the last in which that bench ran in CI, and `make tworun` on the sources of commit 6d558eb read the same figures at every corner; the bench now runs outside CI (doc/loop.md), and its rows stand in signoff/pending. Every other row comes from the run of commit 7d3f7c4, which ended SIGNOFF OPEN with exit 0 in 74.0 min. Nothing is extracted, because the analog blocks have no drawn layout. "Schematic" figures come from the schematic netlists with wire load, and "model" figures from the behavioural loop with block parameters that the same bench measured on those netlists at that corner. SIGNOFF OPEN is not a sign-off: the rows and items in signoff/pending stay open.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 1.5 GHz | 0.998 GHz | 0.773 GHz | 1.317 GHz | bench/dco_tb.tcl, schematic |
| Highest frequency (range_high) | at least 3.0 GHz | 5.205 GHz | 3.944 GHz | 6.697 GHz | bench/dco_tb.tcl, schematic |
| Least band overlap (band_overlap) | at least 20 % | 87.5 % | 87.3 % | 87.7 % | bench/dco_tb.tcl, schematic |
| Lowest duty cycle (duty_low) | at least 47 % | 47.82 % | 47.42 % | 48.04 % | bench/duty_tb.tcl, schematic, 32 seeds at 3.0 and 1.5 GHz (doc/duty.md) |
| Highest duty cycle (duty_high) | at most 53 % | 52.37 % | 53.26 % (missed) | 51.93 % | the same runs; listed in signoff/pending (doc/notes/duty-mismatch-sample.md) |
| Nominal duty, lower and higher of 3.0 and 1.5 GHz (duty_nominal_low, duty_nominal_high, own rows) | 47 to 53 % | 49.94, 50.03 % | 49.97, 50.12 % | 49.98, 50.03 % | bench/duty_tb.tcl -nominal, schematic, no mismatch |
| Divider count errors (divider_count) | 0 | 0 | 0 | 0 | bench/divider_tb.tcl, schematic, with CK stepped between 1.5 and 3.0 GHz at the codes' edge over 31 phases each way |
| Output runts (gate_runts) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic, with CK held high and low for 1 us and the transistor DCO stopped with the gate open at 17, 19 and 16 phases |
| CKOUT level between whole pulses after a stop (gate_stop_glitch, own row) | at most 70 mV | 0.02 mV | 0.29 mV | 0.00 mV | the same runs |
| Output edges while disabled (gate_early_edges) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic |
| Lock drift (lock_tt_drift, lock_drift) | at most 8 ps | 0.012 ps | 0.195 ps | 4.304 ps | `make tworun` outside CI (CI of 66a87af), settling run: model oscillator with the running DCO's fine weights and the model's divider, schematic TDC, reference buffer and logic; listed in signoff/pending as not run in CI |
| Lock spread (lock_tt_spread, lock_spread) | at most 60 ps | 3.598 ps | 1.228 ps | 4.169 ps | `make tworun` outside CI (CI of 66a87af), settling run; listed in signoff/pending |
| DIV periods without N CK periods (lock_count) | 0 | 0 | 0 | 0 | `make tworun` outside CI (CI of 66a87af), transistor run, schematic; listed in signoff/pending |
| Corrections of the wrong sign (lock_sign) | 0 | 0 | 0 | 0 | `make tworun` outside CI (CI of 66a87af), transistor run, schematic; listed in signoff/pending |
| Power at 3.0 GHz (power) | at most 12 mW | 1.599 mW | 1.351 mW (not a row) | 1.982 mW (not a row) | `make tworun` outside CI (CI of 66a87af), transistor run (schematic) plus logic from its synthesised netlist; listed in signoff/pending |
| Power, stretch (power_stretch) | at most 8 mW | 1.599 mW | | | the same run |
| Model against transistors (model_agreement) | at most 20 % | 7.90 % | 13.84 % | 89.22 % (missed) | `make tworun` outside CI (CI of 66a87af), model and transistor runs; listed in signoff/pending (at tt 7.90 % against 5.22 % before the bias wait, doc/loop.md) |
| Cold start (cold_start) | at most 20 us | 13.00 us | 14.29 us | 11.95 us | model bench, model |
| Relock after a ratio change (relock_time) | at most 20 us | 11.85 us | 13.28 us | 11.02 us | model bench, model |
| Cold starts during ratio changes (relock_cold_starts) | 0 | 0 | 0 | 0 | model bench, model |
| Output runts (model_runts) | 0 | 0 | 0 | 0 | model bench, model, with eight resets while locked (shortest pulse near a reset 45.6, 50.7 and 49.8 % of the lock period) |
| Output edges before lock (model_early_edges) | 0 | 0 | 0 | 0 | model bench, model |
| Jitter-transfer peaking (peaking) | at most 1 dB | 0.514 dB | 0.519 dB | 0.533 dB | model bench, model |
| Random jitter (jitter) | at most 8 ps | 7.44 ps | 7.83 ps | 6.29 ps | model bench, an estimate from device noise and simulated sensitivities, counted in full: VREF's threshold noise with the charging current, and the larger of the sum and the whole quantised loop (doc/noise.md) |
| Random jitter, stretch (jitter_stretch) | at most 6 ps | 7.44 ps (missed) | 7.83 ps (missed) | 6.29 ps (missed) | the same runs, printed and not gating |
| Logic bench failures (logic_bench) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Flow setup slack, hold slack, routing violations (flow_setup, flow_hold, flow_route) | at least 0 ns, at least 0 ns, 0 | not run in CI | | | `make flow` outside CI read -0.121 ns (missed), +0.024 ns and 0 on the present logic (doc/flow.md); listed in signoff/pending |
| Fine DAC, most negative step (fine_dac_dnl, own row) | at least -0.75 LSB | -0.500 | -0.356 | -0.656 | bench/dac_dnl_tb.tcl, schematic, 32 seeds |
| Running DCO, most negative step over the judged codes (fine_carry_dnl, own row) | at least -0.75 LSB | -3.07 (missed) | -1.44 (missed) | -2.06 (missed) | bench/dco_tb.tcl, schematic, the 16 codes up to the 16-code carry nearest 3.0 GHz and across the nearest unary carry; listed in signoff/pending |
| Fine code's margin to a rail under drift (fine_drift_margin, own row) | at least 32 codes | 350 | 161 | 463 | model bench, model |
| CK at the end of a preset start from off, against the same codes on a settled bias (preset_start_ck, own row) | within 2 % | -0.010 % | -0.237 % | +0.018 % | bench/preset_start_tb.tcl, schematic, with the logic driving BIAS_EN and DCO_EN |
| Widest and narrowest TDC code from 4 to 12, share of tau (tdc_code_width_max, tdc_code_width_min, own rows) | 70 to 130 % | 110.7, 93.1 % | 115.5, 92.4 % | 105.6, 84.0 % | bench/tdc_codes_tb.tcl, schematic, 1 ps sweep |

With every wire load doubled, every sign-off bench ran at tt, ss and ff and the whole transistor loop at tt (doc/wire_load.md), on cells before the even TDC and before the DCO's stop cell. The whole loop at tt still locked (drift 7.256 ps, spread 7.889 ps, no count or sign errors, 1.587 mW, from `make wireload` on commit 58a3fa8). Rows whose runs were not redone keep the figures of earlier commits, each named in its row. The block benches at the crossings of the specification's ranges in doc/crossings.md come from runs on earlier cells and were not run again on the present ones, which signoff/pending lists.

The settling run starts from the preset code, holds it for three cycles, stretches the reference before the compared edge so that DIV is 6 tau late of the TDC's code-8 point there, and runs 62 reference cycles after it. The transistor run starts the whole transistor deck the same way from a preset within half a code of 3.0 GHz, measures its own frequency offset while the preset is held, and runs the loop for 12 cycles after the first correction (doc/loop.md). The model is started the same way, at the frequency offset that the transistor run measured while held and with the fine bits' weights that the running DCO gives at the preset, and compared with it over those 12 cycles. At ff the whole transistor deck finds no operating point with any of its six solver settings since the DCO's stop flop came in, and starts from its own circuit solved with shunts, with the stop flop and the divider's run flop held there while the rest solve (doc/notes/loop-ff-operating-point.md).

Every start from off runs the sequencer's bias wait of 250 reference cycles before DCO_EN rises, preset mode too. A DCO started on an unsettled bias can latch with both steering switches off and rest there, which the preset start bench reads as a CK that stops (doc/notes/preset-start-bias-wait.md). The tworun bench's decks therefore run the wait on fast reference edges, and its settling run goes in a process of its own beside the transistor run. The bench then costs 80 to 105 min of CPU a corner, so it runs outside CI as `make tworun CORNER=...`, and its rows stand in signoff/pending with the figures of its last runs (doc/loop.md).

A reset while locked drops DCO_EN and GATE_EN together. The DCO stops only at a falling CK edge, through a flop in its stop cell, and a copy of DCO_EN delayed by about 3.4 ns forces the stop when CK has no edges. The output gate's hold chain is cleared from the DCO's RUN, and the logic's BAND and FINE reset to the slowest codes, so every CKOUT pulse that a reset lets finish is whole and at least as long as a lock pulse (doc/outgate.md, Stopping, and doc/logic.md, Reset). gate_runts and model_runts hold that case at every corner, and `make gate-stop` runs the window from S rising to CK rising in 1 ps steps (doc/outgate.md).

CK comes from a set-reset latch of the comparator's outputs, so that both of its edges come through the same kind of path (doc/duty.md). The duty's spread over the 32 seeds reaches the specification's limit. The stop cell's devices draw their mismatch ahead of the comparator's, so every seed now holds another sample of the comparator's offsets than before, and on that sample duty_high is missed at ss by 0.26 %. It stands in signoff/pending (doc/notes/duty-mismatch-sample.md).

The jitter row is met at every corner once every source is counted, and the 6 ps stretch row is missed at every corner. The whole quantised loop of the figure still takes binary fine weights and TDC boundaries from a 5 ps sweep (signoff/pending, jitter_loop_inputs). The circuit changes tried against the jitter row, a filtered copy of VREF and a scaled comparator, have not been brought back (doc/notes/jitter-attempts.md).

The running DCO's fine steps are not binary. Every DAC cell that is on trades charge with the ramp through IOUT, so the frequency steps back wherever a step clears two or more trailing ones of the fine code (doc/notes/dco-fine-steps-in-situ.md). fine_carry_dnl judges every step of the 16 codes up to the 16-code carry nearest 3.0 GHz and the steps across the nearest unary carry, and is missed at every corner. A capacitor on IOUT removes the steps, but it stalled the oscillator through the comparator's clearing path, and with a comparator that clears from decided nodes it moved the duty out of its limits, while that comparator itself cut the fine code's drift margin at ss to 0 codes. Both were taken out (doc/notes/dco-iout-capacitor-duty.md, doc/notes/ddlc-decided-clearing.md). `make stall` shows the comparator stalling at ff, 125 C, 0.665 V once 0.5 or 1 pF is added on IOUT, which the product does not have (doc/dco.md, Comparator stalls).

The control logic goes through the stock OpenROAD flow as `make flow`, outside CI, because one run takes about 40 minutes of CPU. Its last run on the present logic left no routing violation and met hold, and missed setup at the slow corner by 121 ps on the half-cycle path from a TDC bit to the fine code (doc/flow.md).

CI's CPU is over the 150 min that lets a 2-core machine land within 120 min, and stands in signoff/pending as ci_cpu_budget after the recorded attempts (doc/notes/ci-cpu-budget.md, with every bench's CPU time in doc/loop.md). The run of commit 7d3f7c4, without the tworun bench, took 428.7 min of CPU and 74.0 min of wall time on 8 cores. Its dco, duty, divider, model and tdc_codes benches, unchanged since commit bb079b0, took 2.1 to 2.6 times the CPU that the run of commit 0165892 recorded for them, so this machine runs the kit's decks that much slower than the one of that run. At ff the whole transistor run starts from its fallback, and the model's agreement with it reads 89.22 %, which was not traced and stands in signoff/pending as a bench fault still open.

Rows of the specification that are not met or not built yet, with their reasons, are listed in signoff/pending, which CI prints.

## Commands

You need the tools below on PATH, and the ASAP7 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make check` | builds everything, runs the unit tests, the logic testbench and the d_cosim runs, then `signoff run signoff/lawtick.toml` |
| `make test` | unit tests, logic testbench and d_cosim runs only |
| `make netlists` | netlists the leaf cells with xschem and adds the wire load |
| `make tworun CORNER=ss` | the two-run lock bench at one corner (tt by default), outside CI: 80 to 105 min of CPU a corner, on two processes |
| `make model CORNER=ss` | the model bench alone at one corner |
| `make loop CORNER=tt` | the whole loop on transistors for 62 reference cycles, outside sign-off (about an hour of CPU), logged in build/work/loop/CORNER/loop.log |
| `make pulling CORNER=tt` | the whole transistor deck with the fine code held 20 codes from the preset for 15 cycles |
| `make drift CORNER=tt` | the DCO at the four temperature and supply extremes of a process corner |
| `make bias_noise CORNER=tt` | the charging current's noise at the 3.0 GHz code, by contributor, and its jitter through the loop's high-pass |
| `make worstdac CORNER=tt` | the DNL bench's 32 seeds, then the model locked across the worst fine step it found, beside an ideal step |
| `make crossings` | each block's shortest bench once at every crossing of the specification's ranges, written to doc/crossings.md (about two hours of CPU, estimated from the benches' times at the corners; BENCHES and CROSSINGS run fewer) |
| `make wireload` | every sign-off bench with corners at tt, ss and ff and the whole loop at tt with every wire load doubled, written to doc/wire_load.md beside the last sign-off run in this tree (about four hours of CPU, estimated from the benches' times in CI; BENCHES, CORNERS and LOOP=no run fewer, LOOP=only the loop alone; REPORT=no runs and logs without writing the page, so that runs can be split over processes, and RUN=no then writes it from their logs; VALUES names another values.csv, such as one that `signoff sim` left) |
| `make dco-noise CORNER=tt` | a fixed-seed noise transient of the DCO at 3.0 GHz with a seeded source at each comparator input, sized from its .noise, against the jitter budget's formula (about 45 minutes of CPU, doc/noise.md) |
| `make isf CORNER=tt` | the DCO's impulse sensitivity to charge into IOUT, from 30 kicks in one transient, against the jitter budget's di/I |
| `make phase-noise` | doc/phase_noise.png, the phase noise by source at the worst corner of the last `make model` runs |
| `make gate-stop` | the DCO stopped with the output gate open, DCO_EN falling in 1 ps steps from S rising to CK rising, at tt, ss and ff (doc/outgate.md) |
| `make stall STALL_CORNER=ss_cold` | the DCO's start and run at bands 0 to 2 with capacitance added on IOUT and over 32 mismatch seeds, counting stalls (doc/dco.md, Comparator stalls; about 40 minutes of CPU) |
| `make sweep CORNER=tt` | every fine code within 220 of the 3.0 GHz code in the running DCO (about an hour of CPU) |
| `make flow` | the control logic through the stock OpenROAD flow under FLOW_HOME, with its slack and routing violations (doc/flow.md; about 40 minutes of CPU) |
| `make flow-plot` | doc/flow_layout.png, the routed logic, from the last `make flow` |
| `make plot-tuning` | doc/tuning.png, the tuning curves of the last sign-off run's DCO benches |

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
| the OpenROAD flow (FLOW_HOME) and the klayout module of PYTHON_EXE | `make flow` and `make flow-plot` |
| tclsh with tcllib | benches, measurements and tests |
| python3 with NumPy | the jitter noise budget (model/noise_budget.py) and its tests |
| gnuplot | the lock transient, phase noise and tuning plots |

`signoff run signoff/lawtick.toml` judges every row of the specification at the tt, ss and ff corners. While rows stay in signoff/pending its last line reads SIGNOFF OPEN, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/dco.md | DCO, current DAC and bias |
| doc/tdc.md | TDC and reference buffer |
| doc/divider.md, doc/outgate.md | divider and output gate |
| doc/duty.md | duty cycle under mismatch and its bench |
| doc/datasheet.md | the datasheet: ports, registers, sequences and electrical characteristics |
| doc/logic.md, doc/logic_power.md | control logic, its registers, and its power |
| doc/flow.md | the control logic through the OpenROAD flow |
| doc/model.md | behavioural model and the model bench |
| doc/loop.md | lock at every corner: the settling run, the transistor run and the model beside it |
| doc/crossings.md | block benches at the crossings of the specification's ranges (generated) |
| doc/wire_load.md | every margin with the wire loads doubled (generated) |
| doc/noise.md | the jitter noise budget, its sources by corner and the impulse-sensitivity check |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/notes/ | design failures met on the way, with cause and fix |
