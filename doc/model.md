# Behavioural loop model

The model runs the whole loop in ngspice with the product's logic and behavioural blocks around it. A Verilog-A oscillator (model/lawtick_osc.va) integrates the DCO phase and the divided phase from its codes, gives a clock waveform and DIV from them, and computes the TDC bits from the divided phase against the reference schedule. The logic (lawtick_ctrl through its d_cosim wrapper), the divider and the output gate run in Icarus as one d_cosim instance (model/lawtick_model_cosim.sv). Every oscillator and TDC parameter comes from short transistor runs of the blocks at the same corner, made by the same bench.

## Oscillator

The frequency follows the relaxation oscillator's relation with the codes:

f = fi / (1 + td fi) + df + 1 MHz * V(drift), with fi = fu (base + band) + dfi fine.

Here fine is the code in LSB, the sum of its bits' weights: weight0 to weight5 for FINE0 to FINE5 and weight_unary for each of the FINE[9:6] unary cells that are on. The weights are binary by default. The running DCO does not give binary weights, because every DAC cell that is on trades charge with the ramp through IOUT (doc/notes/dco-fine-steps-in-situ.md), so the tworun, loop and pulling runs of bench/lawtick_tb.tcl measure them at the preset. Each weight is read by toggling its bit (or adding one unary cell) in a DCO run and taking the step through the model's own curve (model::fine_weights). The model bench keeps binary weights.

Only excess phases are integrated, each on an internal node scaled by 1e-9 cycles a volt. dph holds the clock phase beyond fnom t, and dpsi holds the divided phase psi beyond the reference schedule r(t) = (t - tref0) / tref, integrated from f / N. A node that carried the whole phase would reach thousands of volts, where reltol lets it slip by cycles. Because psi integrates f / N, a ratio change bends the divided phase without a jump. The phase sources are off at the operating point, so both nodes start at zero without uic.

The clock rises when its phase passes a whole number, and DIV rises when psi passes a whole number and stays high for half a divided period. Both are tanh-shaped with a 10 to 90 % edge of tedge. The model bounds its own time step to 1 / (steps f) while the clock runs.

The oscillator stops as the DCO does (doc/notes/dco-stop-latch.md). Both phases, CK and DIV scale with RUN, which is also an output. RUN rises with DCO_EN at once, so a start is immediate and its timing is that of the earlier model. After DCO_EN falls, an internal stop flop sets in a window that opens at CK's falling edge and closes 0.2 cycles later, and once set it completes on its own. RUN falls trun (8 ps) after the falling edge, the phase parks f trun / ln 2 past it, and CK rests low after a whole high phase. A copy of DCO_EN delayed by tforce (3.4 ns) forces RUN low as well, which acts only on a clock that has no falling edge in that time. A fall of DCO_EN inside the window stops the clock in that low phase, one period earlier than the product's flop would, and in either case every CK pulse is whole. trun and tforce are the DCO's figures at tt and are not measured at each corner.

The DIV lead on the reference schedule is s = tref (frac(psi - r + 1/2) - 1/2), positive when DIV is early. The TDC code is code = 8 + round((s - zero) / tau), clipped to 0 to 16, and bit k is high when the code is above k. The code therefore saturates with the right sign up to half a reference period, and bridge jitter never reaches it. The lead itself is an output, in ns a volt.

| Port | Direction | Function |
|---|---|---|
| band4 ... band0, fine9 ... fine0 | in | codes, logic levels, threshold vdd/2 |
| dco_en | in | starts the clock at once, stops it at the next falling CK edge |
| div_n3 ... div_n0 | in | ratio; codes outside 6 to 12 map as the divider maps them |
| drift | in | adds 1 MHz a volt to f |
| ck, div | out | clock and divided clock |
| tdc15 ... tdc0 | out | thermometer code |
| lead | out | DIV lead s, 1 V a ns |
| run | out | RUN, high while the clock runs |

| Parameter | Unit | Meaning |
|---|---|---|
| vdd | V | logic level and threshold |
| fu, base, dfi, td | Hz, units, Hz, s | oscillator relation above |
| df | Hz | offset added to f |
| tref, tref0 | s | reference period and first rising edge |
| tau, zero | s | TDC step, and the lead that reads code 8 |
| psi0 | reference cycles | divided phase at time zero, which sets the phase step |
| dnl_code, dnl_lsb | code, LSB | one fine step off by dnl_lsb, the step into dnl_code (none by default), for the worst DAC of the mismatch run |
| weight0 ... weight5, weight_unary | LSB | weight of each binary fine bit and of each unary cell (1 to 32 and 64 by default) |
| tedge | s | edge time of ck and div ("edge" is a Verilog-A keyword) |
| fnom | Hz | scale of the clock phase node only (default 3 GHz) |
| steps | | time points a DCO period (default 20) |
| trun | s | RUN's fall after the falling CK edge that stops the clock (default 8 ps) |
| tforce | s | delay of the forced stop after DCO_EN falls (default 3.4 ns) |

Compile the oscillator with `openvaf model/lawtick_osc.va -o DIR/lawtick_osc.osdi` and load it with `pre_osdi` in a .control block ahead of the netlist. OSDI instances accept fewer nodes than ports and leave the rest open, so write the instance with `model::osc_instance`, which refuses a missing port, and the card with `model::osc_card`, which refuses a missing or non-numeric parameter.

## Divider and gate

model/lawtick_div_cosim.sv counts CK periods from each DIV rising edge. It takes the ratio in the terminal-count cycle, so the period that starts at the next DIV rising edge has it, and DIV is high for N/2 periods ((N - 1)/2 for an odd N). DIV_RSTB low holds the terminal-count state, and a falling CK edge releases it, so DIV rises on the second CK edge after DIV_RSTB rises while CK is low. The gate counts four CK edges after RUN rises, passes GATE_EN through two flops and a latch that is transparent while CK is low, and gives CKOUT = CK AND the latched enable. Its hold chain clears while RUN is low, so the enable clears only after CK has parked low, as in spice/outgate.sp. With +edges=./FILE it writes every change of DIV, CKOUT, GATE_EN, DCO_EN and RUN with its time in ps. DCO_EN reaches it for that record only.

Icarus runs once in an ngspice process, so model/lawtick_model_cosim.sv holds the logic's wrapper and the divider and gate in one d_cosim instance. The divider's DIV clocks the logic's counter inside it. The same module prints the G, kp and ki that the filter uses each time they change.

| Vector | Contents, most significant bit first |
|---|---|
| din (20) | CKREF, rst_n, CK, RUN, retimed TDC[15:0] |
| dout (25) | BIAS_EN, DCO_EN, DIV_RSTB, GATE_EN, DIV_N[3:0], BAND[4:0], FINE[9:0], DIV, CKOUT |

ngspice evaluates a sim_args string of the form "+name=value" as an expression unless the value starts with a dot, so the deck gives every file as ./NAME in the run folder.

## Model deck

`model::deck` writes the deck and `model::run` runs it in its own folder. The reference is an ideal 250 MHz pulse whose rising edges cross vdd/2 at tref0 + k tref. XSPICE flops sample the oscillator's TDC bits on the rising edge of CKREF and retime them on its falling edge, so the logic reads at edge n + 1 the code sampled at edge n, as in the product. Bridges and flops have 1 ps delays and the logic's analog controls 10 ps edges. The register writes go in ./script.txt and the logic writes ./trace.txt, one row a reference cycle and one more, numbered 0, when RST_N falls, with the codes that the reset puts out. A deck may drop RST_N at a given time (reset_at) after its release. A run is split into phases, each ending at a time, a time after the last phase, or when GATE_EN opens or closes. A wait for GATE_EN to open may carry a cap: if the gate is still closed that long after the wait began, the run ends there and the later phases are not run. The cold start and the two ratio changes of the model bench each wait at most 21 us, beyond the 20 us of the cold-start and relock rows, so a start or change that never locks ends the run and its figure, the time from the start or the write to the end of the run, fails its row. After the run, the lead is sampled at every reference edge. A run can also keep the clock from the divider and gate, which then stand still, for runs that read only the loop.

## Bench

`model::bench CORNER ?DIR? ?REPORTER?` measures the blocks, runs the cases below, prints the figures as `name = value` lines and returns them as a dict. bench/lawtick_tb.tcl calls it in its model mode (`tclsh bench/lawtick_tb.tcl model CORNER`).

The blocks are measured on transistors at the corner. The DCO runs through `dco::measure_code` at mid-code of the bands nearest 3.0 and 1.5 GHz, which give the band unit, and then at fine codes 320 and 704 of the band that puts 3.0 GHz nearest mid-code. Td comes from those two codes, every measured frequency is turned into an ideal one with it, and fu, base and dfi are fitted to the four, so the model meets the measured frequencies of the kept band. The TDC runs with the reference buffer, the divider's output stage, inputs and loads as in its testbench, in two transients with a reference period of 0.7 ns, each with one edge at zero lead first to settle the line. A coarse pass of four DIV edges finds the lead that reads code 8 at the TDC's pins, and a second pass of ten edges in 5 ps steps is centred there, because the divider's output stage and the reference buffer move the lead at the pins by up to 20 ps from the sources (doc/notes/tdc-odd-even-codes.md). A line through the unsaturated codes of both passes that fall inside the window gives tau and zero, and the bench fails if code 8 lies more than one step from the window's middle. The DCO also runs at the kept band's mid-code at -40 C and 0.735 V and at 125 C and 0.665 V, with the corner's process and passives, which gives the drift.

One sequence run then takes the loop through cold start at N = 12, the change to N = 6 and the change back, each written 100 reference cycles after the loop locked. Writes timed from lock come from a file that lawtick_model_cosim reads (+after_lock, lines of DELAY ADDR DATA), because the times to lock are not known ahead. It places each write on the wrapper's bus 1 ps after a rising edge of CKREF, after the wrapper's own update, and the logic takes it on the next edge. Restart and disable while locked each run from a preset lock at the cold start's band and fine code and the G that the logic measured, written 60 cycles after lock. These runs keep the clock at a twentieth of the DCO period.

A reset while locked runs eight times from the same preset, with the gate open. The logic's asynchronous reset drops DCO_EN and GATE_EN together, as RST_N does in the product, and puts out its reset codes, band 0 and fine 0, the slowest, at once. Each run matches the restart run up to that run's write, so RST_N is placed from the restart run's CKOUT rises. DCO_EN then falls at 0.05, 0.15, 0.3, 0.45, 0.6, 0.8, 0.9 and 0.97 of a CK period after the first CKOUT rise within ten reference cycles of the write, which covers early and late in a high phase, the model's stop window and the part of the low phase just before CK rises. The phase reached is read back from the run, because the delay from RST_N to DCO_EN is taken from the first run and every CKOUT edge falls on a time point. The bench stops if RUN does not fall, if CKOUT falls after RUN or rises after it, and the runts of every run count in runts and in reset_runts. A reset run also counts as a runt each CKOUT high pulse from a period before DCO_EN fell that is shorter than 40 % of the lock period, whatever the codes gave over it, because a whole pulse at faster codes is still too short for the logic that CKOUT clocks (doc/notes/model-reset-pulse.md).

The phase step and the drifts read only the loop, so they run with the divider and gate standing still and no bound on the oscillator's step, which makes them cheap. The phase step is a 1 ns pulse on the drift input that moves DIV by 6 tau. Each drift starts from a preset lock at one end of temperature and supply, with the band that puts 3.0 GHz nearest mid-code there, and ramps df to the other end slowly enough to hold the error near 2 TDC steps (60 us at most).

Last, the bench estimates the random jitter at the band and fine code where the cold start locked, with the blocks' G there and the Kp and Ki that the logic reported (`jitter::estimate` in bench/lib/jitter.tcl, and model/noise_budget.py). It runs the DCO at that code, .noise of the comparator at the levels of that run and .noise of the charging current, and takes the TDC's code boundaries from the TDC run above. doc/noise.md describes the budget. The charging current's noise at its 61 frequencies (10 a decade from 1 kHz to 1 GHz) comes from one decade sweep. The estimate runs in its own folder (noise/) and adds 17 to 24 s of CPU on a loaded machine. If it fails, the bench says so in a progress line and prints no rj_ps, which fails the jitter row, while the other figures stand.

| Figure | Meaning |
|---|---|
| coldstart_us | reset release to the first lock |
| relock_us | slower of the two ratio changes, from the write to lock |
| relock_cold_starts | falls of DCO_EN and entries to the bias wait during the ratio changes |
| runts | CKOUT pulses, high or low, over which the CK phase that the codes in force give is less than 0.4 cycles (shorter than 40 % of the period when the codes hold still), over the sequence, restart, disable and the resets |
| reset_runts | the same over the eight resets alone |
| reset_cases | resets run |
| reset_pulse_min_pct | shortest CKOUT high pulse from a period before DCO_EN fell, in percent of the lock period |
| reset_run_after_fall_max_ps | latest fall of RUN after CKOUT's last fall over the resets |
| edges_before_lock | CKOUT rising edges before the first lock, and after each change, restart and disable from 3.5 CK periods past the close of the gate until lock or the end |
| restart_gate_lead_ns, disable_gate_lead_ns | time from GATE_EN falling to DCO_EN falling (the bench stops below two reference cycles, or on a CKOUT edge after DCO_EN fell) |
| peaking_db, peaking_n6_db | jitter-transfer peaking at N = 12 and N = 6 |
| logic_g, g_error_pct | G that the logic measured, and its error against the blocks' G |
| step_error_pct, step_resolution_pct | step check below |
| step_undershoot_pct, step_undershoot_loop_pct | largest swing past the lock level after the step, model and sampled loop |
| fine_margin_codes | least distance of the fine code to its rails in either drift |
| drift_lock_losses | losses of lock during the drifts |
| rj_ps | random jitter at 3.0 GHz from 10 kHz to 125 MHz, an estimate from device noise and simulated sensitivities (doc/noise.md) |
| rj_comparator_ps, rj_bias_ps, rj_reset_ps, rj_tdc_ps, rj_fine_ps, rj_reference_ps, rj_divider_ps, rj_gate_ps | the same by source, and rj_dco_ps for the first three together |
| noise_cpu_s | CPU seconds of the jitter estimate |
| cpu_s_per_us | CPU seconds a simulated microsecond of the sequence |
| cpu_s | CPU seconds of the whole bench |

Peaking comes from the sampled loop. With x the lead in TDC steps, the filter reads at edge n the error sampled at edge n - 1 and registers only its output, so

L(z) = G (Kp + Ki / (1 - z^-1)) z^-2 / (1 - z^-1),

and peaking is the largest |L / (1 + L)| over frequency. Kp and Ki are the filter's gains that the logic reports, and G = Kdco / (f0 fref tau) comes from the blocks at the lock code. For Ki = 0 the denominator of 1 + L is z^2 - z + K with K = G Kp, and |H|^2 peaks at K^2 / (2 - 2K + K^2 - (1 + K)^2 / 4K) for K above 1/3, which the tests use (3.01 dB at K = 0.5). The plan's gains give 0.52 dB.

The step check compares the model's own lead after the phase step with the same sampled loop, by the RMS difference over the 12 reference cycles after the first correction as a share of the step. The model's TDC and fine code are quantised, which a linear loop leaves out, so a few percent are expected from the half step of TDC rounding alone. The bench also prints the least share by which the loop with G halved or doubled departs from the nominal one, and the model passes the check when its own departure is under half of that.

## Results

Every figure below comes from the model with block parameters measured on the schematic netlists (with wire load) at the same corner, from `make model CORNER=...` (`tclsh bench/lawtick_tb.tcl model CORNER`, which runs `model::bench`), run by hand with the steered fine DAC, with eight runs sharing the machine's eight cores. The CI run's own figures of the rows are in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| cold start, reset to lock (coldstart_us) | 13.23 us | 13.37 us | 12.60 us |
| slower ratio change, write to lock (relock_us) | 14.12 us | 11.96 us | 11.91 us |
| bias waits or DCO resets in the ratio changes | 0 | 0 | 0 |
| runts at CKOUT | 0 | 0 | 0 |
| CKOUT edges before lock | 0 | 0 | 0 |
| GATE_EN ahead of DCO_EN on restart and disable | 12 ns | 12 ns | 12 ns |
| peaking at N = 12 and N = 6 | 0.51 and 0.51 dB | 0.51 and 0.53 dB | 0.50 and 0.50 dB |
| G read by the logic, and of the blocks | 0.1999, 0.2049 | 0.1098, 0.1120 | 0.3380, 0.3534 |
| step check, model against sampled loop (resolution) | 3.9 % (26.5 %) | 4.7 % (26.5 %) | 5.0 % (26.6 %) |
| DCO at fine 512 of the kept band: -40 C and 0.735 V, 125 C and 0.665 V, against the corner | +82.9, -43.8 MHz | +211.2, +1.3 MHz | +7.8, -77.5 MHz |
| least fine margin in the drifts | 377 codes | 210 codes | 412 codes |
| fu, dfi, Td | 164.9 MHz, 1.257 MHz, 41.9 ps | 136.3 MHz, 1.120 MHz, 69.8 ps | 204.7 MHz, 1.558 MHz, 25.9 ps |
| tau, zero | 6.25 ps, 3.59 ps | 8.34 ps, 4.49 ps | 5.00 ps, 2.75 ps |
| CPU a simulated us of the sequence | 2.0 s | 1.9 s | 2.0 s |
| CPU of the bench (blocks) | 202 s (95 s) | 198 s (92 s) | 194 s (94 s) |

The table predates the section IV comparator (doc/notes/ddlc-section-iv.md). With it, `signoff sim signoff/lawtick.toml model --corner tt` on commit 5ffb789 gave these figures at tt. The bench was not run again at ss and ff.

| Figure | tt, section IV comparator |
|---|---|
| cold start, reset to lock (coldstart_us) | 13.09 us |
| slower ratio change, write to lock (relock_us) | 11.21 us |
| bias waits or DCO resets in the ratio changes, runts, CKOUT edges before lock | 0, 0, 0 |
| peaking at N = 12 and N = 6 | 0.50 and 0.52 dB |
| G read by the logic, and of the blocks | 0.1826, 0.19 |
| step check, model against sampled loop (resolution) | 3.6 % (26.6 %) |
| DCO at fine 512 of the kept band: -40 C and 0.735 V, 125 C and 0.665 V, against the corner | +79.0, -27.4 MHz |
| least fine margin in the drifts | 371 codes |
| fu, dfi, Td | 167.1 MHz, 1.287 MHz, 56.1 ps |
| CPU of the bench (blocks) | 213 s (88 s) |

The cold start and the relocks spend most of their time in the gain measurement, against about 1 us in the plan. At ff the change to N = 6 locked at band 0, fine 123, so 1.5 GHz lies near the bottom of the range there.

### CPU

The TDC sweeps skip gmin stepping, which failed at every corner before source stepping found their operating point, and the jitter estimate runs its 61 frequencies of the charging current's noise as one decade sweep and its comparator path sweeps with 1,301 steps instead of 4,001 (doc/notes/model-cpu.md). The table sets CI's run of commit 87ff660 against `signoff sim signoff/lawtick.toml model --corner C` on commit cd962b3, run on this machine one corner after another beside five other jobs (load average about 8 on 8 cores). The sequence and the loop runs did not change, so their CPU shows the load: it read 1.26, 1.36 and 1.31 times CI's at tt, ss and ff.

| | tt | ss | ff |
|---|---|---|---|
| CPU of the bench, CI on 87ff660 | 258.4 s | 260.5 s | 263.6 s |
| CPU of the bench, cd962b3 under load | 269.2 s | 297.6 s | 293.9 s |
| the same divided by the sequence's load factor | 213 s | 219 s | 224 s |
| CPU of the blocks, CI / cd962b3 under load | 130.5 / 137.1 s | 125.1 / 142.3 s | 134.1 / 159.5 s |
| CPU of the jitter estimate, CI / cd962b3 under load | 38.4 / 18.0 s | 35.1 / 17.2 s | 46.4 / 24.0 s |
| Newton iterations of the two TDC sweeps, before / after | 25,108 / 19,870 | 25,436 / 20,648 | 25,511 / 20,337 |
| time points of the two TDC sweeps | 6,727 | 6,734 | 6,690 |
| noise analyses of the jitter estimate, before / after | 63 / 3 | 63 / 3 | 63 / 3 |

Every figure that the bench prints came out the same as in CI's run at the three corners, except the rj_* figures, which moved by 0.3 % at most (rj_ps 7.464, 7.781 and 6.187 ps against 7.463, 7.782 and 6.186 ps), because the noise is now taken at the exact frequencies of the grid rather than at frequencies rounded to six digits. The iterations before the cut at ss and ff add to the sweeps' own count the operating point's iterations with gmin stepping, from the coarse deck alone (2,691 and 3,370 against 297 and 783).

## Worst fine DAC

`make worstdac CORNER=...` runs the DNL bench's 32 seeds at that corner, takes the most negative step it finds, and moves the model's oscillator (dnl_code, dnl_lsb, and df so that 3.0 GHz lies midway across that step) into the band that the model picks for 3.0 GHz. The loop then starts from a preset two codes below the step, with G from the blocks, and runs 250 reference cycles; the same run with an ideal step stands beside it. The figures are the lock time after the preset start, losses of lock after lock, the drift and spread of the DIV lead over the last two windows of 20 cycles (as the lock rows measure them) and the fine codes of the last 40 cycles. Runs by hand of the final DAC, model with blocks measured on the schematic netlists:

| Corner | worst step (seed, code) | DAC | lock after start | losses | drift | spread | fine codes | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | -0.550 LSB (17, 960) | worst | 0.376 us | 0 | 4.356 ps | 4.411 ps | 959 to 960 | 128 s |
| tt | | ideal | 0.360 us | 0 | 0.121 ps | 1.926 ps | 959 to 960 | |
| ss | -0.385 LSB (17, 960) | worst | 0.344 us | 0 | 4.744 ps | 5.165 ps | 959 to 961 | 117 s |
| ss | | ideal | 0.340 us | 0 | 0.043 ps | 2.987 ps | 959 to 961 | |
| ff | -0.721 LSB (17, 960) | worst | 0.516 us | 0 | 0.193 ps | 1.675 ps | 959 to 960 | 278 s |
| ff | | ideal | 0.488 us | 0 | 0.618 ps | 2.947 ps | 959 to 960 | |

The loop holds lock across the worst step at every corner. The short step makes the loop's dither between the two codes around it slower and less regular, which shows as a drift of up to 4.7 ps between the last two windows, against 8 ps allowed for lock drift. The bench is a make target and not a row, because its figure is a case of the DNL bench's worst seed, whose own row is fine_dac_dnl.

## Tests

tests/model_test.tcl checks the oscillator's frequency within 1e-4 over 100 ns at a 2 ps step and at its own step, DIV edges at N = 12 and 6, a ratio change and a stop of DCO_EN with its restart, stops of DCO_EN inside a high phase, just before CK rises and just after it falls, RUN's fall trun after the falling edge, the forced stop of a clock with no edges, the runts and the reset's edges on made-up data (a known answer, RUN falling ahead of CKOUT, a CKOUT rise after RUN and a word among the edges), the TDC code at known leads and with a frequency offset, the divider and gate on the model's clock, the peaking and step responses against closed forms, the block fits and the event figures on made-up data, the sources of the TDC sweeps, and garbled inputs. It takes about 10 s.
