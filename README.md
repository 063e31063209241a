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

Every figure below comes from the run of `.ci/run` (`make check`) on a clean clone of commit b9db915 with an empty HOME, held to 2 cores, at tt, ss and ff, through `signoff run signoff/lawtick.toml`, and each names its bench. Nothing is extracted, because the design has no drawn layout. "Schematic" figures come from the schematic netlists with wire load, and "model" figures from the behavioural loop with block parameters that the same bench measured on those netlists at that corner.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 1.5 GHz | 0.998 GHz | 0.773 GHz | 1.317 GHz | bench/dco_tb.tcl, schematic |
| Highest frequency (range_high) | at least 3.0 GHz | 5.203 GHz | 3.941 GHz | 6.696 GHz | bench/dco_tb.tcl, schematic |
| Least band overlap (band_overlap) | at least 20 % | 87.5 % | 87.3 % | 87.6 % | bench/dco_tb.tcl, schematic |
| Lowest duty cycle (duty_low) | at least 47 % | 48.02 % | 47.68 % | 48.25 % | bench/duty_tb.tcl, schematic, 32 seeds at 3.0 and 1.5 GHz (doc/duty.md) |
| Highest duty cycle (duty_high) | at most 53 % | 51.81 % | 52.47 % | 51.47 % | bench/duty_tb.tcl, schematic, 32 seeds at 3.0 and 1.5 GHz |
| Nominal duty, lower and higher of 3.0 and 1.5 GHz (duty_nominal_low, duty_nominal_high, own rows) | 47 to 53 % | 49.93, 50.03 % | 49.99, 50.13 % | 50.01, 50.06 % | bench/duty_tb.tcl -nominal, schematic, no mismatch |
| Divider count errors (divider_count) | 0 | 0 | 0 | 0 | bench/divider_tb.tcl, schematic |
| Output runts (gate_runts) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic, with CK held high and low for 1 us |
| Output edges while disabled (gate_early_edges) | 0 | 0 | 0 | 0 | bench/gate_tb.tcl, schematic |
| Lock drift (lock_tt_drift, lock_drift) | at most 8 ps | 4.482 ps | 0.094 ps | 0.003 ps | tworun, settling run: model oscillator with the running DCO's fine weights and the model's divider, schematic TDC, reference buffer and logic |
| Lock spread (lock_tt_spread, lock_spread) | at most 60 ps | 10.535 ps | 1.045 ps | 2.340 ps | tworun, settling run |
| DIV periods without N CK periods (lock_count) | 0 | 0 | 0 | 0 | tworun, transistor run, schematic |
| Corrections of the wrong sign (lock_sign) | 0 | 0 | 0 | 0 | tworun, transistor run, schematic |
| Power at 3.0 GHz (power) | at most 12 mW | 1.579 mW | 1.340 mW (not a row) | 1.971 mW (not a row) | tworun, transistor run (schematic) plus logic from its synthesised netlist |
| Power, stretch (power_stretch) | at most 8 mW | 1.579 mW | | | the same run |
| Model against transistors (model_agreement) | at most 20 % | 8.47 % | 11.46 % | 5.75 % | tworun, model and transistor runs |
| Cold start (cold_start) | at most 20 us | 12.78 us | 14.20 us | 11.77 us | model bench, model |
| Relock after a ratio change (relock_time) | at most 20 us | 11.45 us | 12.78 us | 11.10 us | model bench, model |
| Cold starts during ratio changes (relock_cold_starts) | 0 | 0 | 0 | 0 | model bench, model |
| Output runts (model_runts) | 0 | 0 | 0 | 0 | model bench, model |
| Output edges before lock (model_early_edges) | 0 | 0 | 0 | 0 | model bench, model |
| Jitter-transfer peaking (peaking) | at most 1 dB | 0.514 dB | 0.512 dB | 0.511 dB | model bench, model |
| Random jitter (jitter) | at most 8 ps | 7.46 ps | 7.78 ps | 6.19 ps | model bench, an estimate from device noise and simulated sensitivities, counted in full: VREF's threshold noise with the charging current, and the larger of the sum and the whole quantised loop (doc/noise.md) |
| Random jitter, stretch (jitter_stretch) | at most 6 ps | 7.46 ps (missed) | 7.78 ps (missed) | 6.19 ps (missed) | the same runs, printed and not gating |
| Logic bench failures (logic_bench) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | tb/logic_bench.tcl, Icarus |
| Flow slack and routing (flow_setup, flow_hold, flow_route) | | not built | | | |
| Fine DAC, most negative step (fine_dac_dnl, own row) | at least -0.75 LSB | -0.500 | -0.356 | -0.703 | bench/dac_dnl_tb.tcl, schematic, 32 seeds |
| Running DCO, most negative step at the carry nearest 3.0 GHz (fine_carry_dnl, own row) | at least -0.75 LSB | -3.02 (missed) | -1.45 (missed) | -1.79 (missed) | bench/dco_tb.tcl, schematic, listed in signoff/pending |
| Fine code's margin to a rail under drift (fine_drift_margin, own row) | at least 32 codes | 350 | 161 | 463 | model bench, model |
| Widest and narrowest TDC code from 4 to 12, share of tau (tdc_code_width_max, tdc_code_width_min, own rows) | 70 to 130 % | 110.7, 93.1 % | 115.5, 92.4 % | 105.6, 84.0 % | bench/tdc_codes_tb.tcl, schematic, 1 ps sweep |

With every wire load doubled, every sign-off bench ran at tt, ss and ff and the whole transistor loop at tt (doc/wire_load.md), on cells before the even TDC. The whole loop at tt still locked (drift 7.256 ps, spread 7.889 ps, no count or sign errors, 1.587 mW, from `make wireload` on commit 58a3fa8). At ss the tworun bench now runs to its end with doubled load (drift 1.232 ps, spread 1.714 ps, no count or sign errors, model error 7.27 %, commit d3cad2b), after its settling deck's step windows were widened in the stretched period (doc/notes/loop-stretch-window.md). The doubled divider runs are clocked at the doubled DCO's top band at their corner, where the divider counts right at ss (3.845 GHz), and a sweep at ss shows it counting right up to 6.8 GHz (doc/notes/divider-wire-load-clock.md). Rows whose runs were not redone keep the figures of earlier commits, each named in its row (`tclsh scripts/wireload_runs.tcl --run no --report yes --keep doc/wire_load.md`). The block benches at the crossings of the specification's ranges are in doc/crossings.md, from runs before the CK latch; their findings and the runs that did not finish are listed in signoff/pending.

The settling run starts from the preset code, holds it for three cycles, stretches the reference before the compared edge so that DIV is 6 tau late of the TDC's code-8 point there, and runs 62 reference cycles after it. The transistor run starts the whole transistor deck the same way from a preset within half a code of 3.0 GHz, measures its own frequency offset while the preset is held, and runs the loop for 12 cycles after the first correction (doc/loop.md). The model is started the same way, at the frequency offset that the transistor run measured while held and with the fine bits' weights that the running DCO gives at the preset, and compared with it over those 12 cycles. At ff the whole transistor deck finds its operating point with KLU once the bias's reference tap is guessed (doc/notes/loop-ff-operating-point.md).

CK comes from a set-reset latch of the comparator's outputs, so that both of its edges come through the same kind of path, and the duty rows are met at every corner over the 32 seeds (doc/duty.md, doc/notes/duty-ck-from-s.md). The project's rows duty_nominal_low and duty_nominal_high hold the duty of the nominal runs alone within the same window, in about half a minute a corner, and the output buffer's planted fault is aimed at them.

The jitter row is met at every corner once every source is counted, with 0.22 ps in hand at ss, and the 6 ps stretch row is missed at every corner. The TDC's samplers close both pass gates together, which keeps every code from 4 to 12 within 30 % of tau, and the model's TDC sweep centres its window on code 8 from a coarse pass (doc/tdc.md, doc/notes/tdc-odd-even-codes.md). The other circuit changes tried against the jitter row, a filtered copy of VREF and a scaled comparator, were taken out again (doc/notes/jitter-attempts.md). The noise transient of `make dco-noise` puts the comparator's own period jitter at 0.405 ps at tt and 0.600 ps at ss, against 0.675 and 0.856 ps from the specification's formula, which the row keeps.

The running DCO's fine steps are not binary. Every DAC cell that is on trades charge with the ramp through IOUT, so at tt FINE0 is worth 1.9 LSB and the frequency steps down by 2 LSB at the carry into 448 (doc/notes/dco-fine-steps-in-situ.md). The DAC bench, which holds IOUT at a fixed voltage, does not see it, so the DCO bench measures the carry nearest 3.0 GHz for the row fine_carry_dnl, which is missed at every corner and listed in signoff/pending. A capacitor on IOUT removed the steps but stalled the oscillator at band 0, because the comparator's clearing path relies on IOUT's jump at the flip, so it was taken out. The loop benches give the model the weights that the running DCO has at the preset, which brought the model agreement at tt from 24.28 % to 8.47 %. At tt the settling run then holds fine 448 and 449 with the TDC two to three codes from 8 for about 30 cycles, which the lock drift of 4.48 ps shows.

The CI run of commit b9db915, held to 2 cores by `taskset -c 0,1`, took 106.8 min of wall time and 197.5 min of CPU (11,674 s user and 178 s system). It landed within the 120 min that CI has on a 2-core machine, and is over the 150 min of CPU that this asks for, so the item is listed in signoff/pending after three recorded attempts (doc/notes/ci-cpu-budget.md, with every bench's CPU time in doc/loop.md). The machine ran slower than in the run of commit 87ff660 on 8 cores (215 min of CPU, 48.1 min of wall time). The run ended SIGNOFF OPEN (exit 0), with the flow rows and fine_carry_dnl open among the rows and the three faults caught. Its figures are those of the run of commit 87ff660 within their measurement error, except the TDC code widths, where a boundary near a 1 ps grid lead moved by one step after the sweep's cycles were shortened (doc/tdc.md), and the model agreement at ff, which moved with the transistor run's linear solver.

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
