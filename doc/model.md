# Behavioural loop model

The model runs the whole loop in ngspice with the product's logic and behavioural blocks around it. A Verilog-A oscillator (model/lawtick_osc.va) integrates the DCO phase and the divided phase from its codes, gives a clock waveform and DIV from them, and computes the TDC bits from the divided phase against the reference schedule. The logic (lawtick_ctrl through its d_cosim wrapper), the divider and the output gate run in Icarus as one d_cosim instance (model/lawtick_model_cosim.sv). Every oscillator and TDC parameter comes from short transistor runs of the blocks at the same corner, made by the same bench.

## Oscillator

The frequency follows the relaxation oscillator's relation with the codes:

f = fi / (1 + td fi) + df + 1 MHz * V(drift), with fi = fu (base + band) + dfi fine.

Only excess phases are integrated, each on an internal node scaled by 1e-9 cycles a volt. dph holds the clock phase beyond fnom t, and dpsi holds the divided phase psi beyond the reference schedule r(t) = (t - tref0) / tref, integrated from f / N. A node that carried the whole phase would reach thousands of volts, where reltol lets it slip by cycles. Because psi integrates f / N, a ratio change bends the divided phase without a jump. The phase sources are off at the operating point, so both nodes start at zero without uic.

The clock rises when its phase passes a whole number, and DIV rises when psi passes a whole number and stays high for half a divided period. Both are tanh-shaped with a 10 to 90 % edge of tedge. While DCO_EN is low, both phases stop and CK is held low, so a pulse that DCO_EN cuts short is cut at CK, as in the product. The model bounds its own time step to 1 / (steps f) while the clock runs.

The DIV lead on the reference schedule is s = tref (frac(psi - r + 1/2) - 1/2), positive when DIV is early. The TDC code is code = 8 + round((s - zero) / tau), clipped to 0 to 16, and bit k is high when the code is above k. The code therefore saturates with the right sign up to half a reference period, and bridge jitter never reaches it. The lead itself is an output, in ns a volt.

| Port | Direction | Function |
|---|---|---|
| band4 ... band0, fine9 ... fine0 | in | codes, logic levels, threshold vdd/2 |
| dco_en | in | runs the phases and the clock |
| div_n3 ... div_n0 | in | ratio; codes outside 6 to 12 map as the divider maps them |
| drift | in | adds 1 MHz a volt to f |
| ck, div | out | clock and divided clock |
| tdc15 ... tdc0 | out | thermometer code |
| lead | out | DIV lead s, 1 V a ns |

| Parameter | Unit | Meaning |
|---|---|---|
| vdd | V | logic level and threshold |
| fu, base, dfi, td | Hz, units, Hz, s | oscillator relation above |
| df | Hz | offset added to f |
| tref, tref0 | s | reference period and first rising edge |
| tau, zero | s | TDC step, and the lead that reads code 8 |
| psi0 | reference cycles | divided phase at time zero, which sets the phase step |
| tedge | s | edge time of ck and div ("edge" is a Verilog-A keyword) |
| fnom | Hz | scale of the clock phase node only (default 3 GHz) |
| steps | | time points a DCO period (default 20) |

Compile the oscillator with `openvaf model/lawtick_osc.va -o DIR/lawtick_osc.osdi` and load it with `pre_osdi` in a .control block ahead of the netlist. OSDI instances accept fewer nodes than ports and leave the rest open, so write the instance with `model::osc_instance`, which refuses a missing port, and the card with `model::osc_card`, which refuses a missing or non-numeric parameter.

## Divider and gate

model/lawtick_div_cosim.sv counts CK periods from each DIV rising edge. It takes the ratio in the terminal-count cycle, so the period that starts at the next DIV rising edge has it, and DIV is high for N/2 periods ((N - 1)/2 for an odd N). DIV_RSTB low holds the terminal-count state, and a falling CK edge releases it, so DIV rises on the second CK edge after DIV_RSTB rises while CK is low. The gate counts four CK edges after DCO_EN rises, passes GATE_EN through two flops and a latch that is transparent while CK is low, and gives CKOUT = CK AND the latched enable. With +edges=./FILE it writes every change of DIV, CKOUT, GATE_EN and DCO_EN with its time in ps.

Icarus runs once in an ngspice process, so model/lawtick_model_cosim.sv holds the logic's wrapper and the divider and gate in one d_cosim instance. The divider's DIV clocks the logic's counter inside it. The same module prints the G, kp and ki that the filter uses each time they change.

| Vector | Contents, most significant bit first |
|---|---|
| din (19) | CKREF, rst_n, CK, retimed TDC[15:0] |
| dout (25) | BIAS_EN, DCO_EN, DIV_RSTB, GATE_EN, DIV_N[3:0], BAND[4:0], FINE[9:0], DIV, CKOUT |

ngspice evaluates a sim_args string of the form "+name=value" as an expression unless the value starts with a dot, so the deck gives every file as ./NAME in the run folder.

## Model deck

`model::deck` writes the deck and `model::run` runs it in its own folder. The reference is an ideal 250 MHz pulse whose rising edges cross vdd/2 at tref0 + k tref. XSPICE flops sample the oscillator's TDC bits on the rising edge of CKREF and retime them on its falling edge, so the logic reads at edge n + 1 the code sampled at edge n, as in the product. Bridges and flops have 1 ps delays and the logic's analog controls 10 ps edges. The register writes go in ./script.txt and the logic writes ./trace.txt. A run is split into phases, each ending at a time, a time after the last phase, or when GATE_EN opens or closes. After the run, the lead is sampled at every reference edge. A run can also keep the clock from the divider and gate, which then stand still, for runs that read only the loop.

## Bench

`model::bench CORNER ?DIR? ?REPORTER?` measures the blocks, runs the cases below, prints the figures as `name = value` lines and returns them as a dict. bench/lawtick_tb.tcl calls it in its model mode (`tclsh bench/lawtick_tb.tcl model CORNER`).

The blocks are measured on transistors at the corner. The DCO runs through `dco::measure_code` at mid-code of the bands nearest 3.0 and 1.5 GHz, which give the band unit, and then at fine codes 320 and 704 of the band that puts 3.0 GHz nearest mid-code. Td comes from those two codes, every measured frequency is turned into an ideal one with it, and fu, base and dfi are fitted to the four, so the model meets the measured frequencies of the kept band. The TDC runs with the reference buffer, inputs and loads as in its testbench, for 11 cycles of 0.7 ns with the DIV edge 22.5 ps late to 22.5 ps early in 5 ps steps, and a line through the unsaturated codes gives tau and zero. The DCO also runs at the kept band's mid-code at -40 C and 0.735 V and at 125 C and 0.665 V, with the corner's process and passives, which gives the drift.

One sequence run then takes the loop through cold start at N = 12, the change to N = 6 and the change back, each written 100 reference cycles after the loop locked. Writes timed from lock come from a file that lawtick_model_cosim reads (+after_lock, lines of DELAY ADDR DATA), because the times to lock are not known ahead. It places each write on the wrapper's bus 1 ps after a rising edge of CKREF, after the wrapper's own update, and the logic takes it on the next edge. Restart and disable while locked each run from a preset lock at the cold start's band and fine code and the G that the logic measured, written 60 cycles after lock. These runs keep the clock at a twentieth of the DCO period.

The phase step and the drifts read only the loop, so they run with the divider and gate standing still and no bound on the oscillator's step, which makes them cheap. The phase step is a 1 ns pulse on the drift input that moves DIV by 6 tau. Each drift starts from a preset lock at one end of temperature and supply, with the band that puts 3.0 GHz nearest mid-code there, and ramps df to the other end slowly enough to hold the error near 2 TDC steps (60 us at most).

| Figure | Meaning |
|---|---|
| coldstart_us | reset release to the first lock |
| relock_us | slower of the two ratio changes, from the write to lock |
| relock_cold_starts | falls of DCO_EN and entries to the bias wait during the ratio changes |
| runts | CKOUT pulses, high or low, shorter than 40 % of the CK period that the codes give, over the sequence, restart and disable |
| edges_before_lock | CKOUT rising edges before the first lock, and after each change, restart and disable from 3.5 CK periods past the close of the gate until lock or the end |
| restart_gate_lead_ns, disable_gate_lead_ns | time from GATE_EN falling to DCO_EN falling (the bench stops below two reference cycles, or on a CKOUT edge after DCO_EN fell) |
| peaking_db, peaking_n6_db | jitter-transfer peaking at N = 12 and N = 6 |
| logic_g, g_error_pct | G that the logic measured, and its error against the blocks' G |
| step_error_pct, step_resolution_pct | step check below |
| step_undershoot_pct, step_undershoot_loop_pct | largest swing past the lock level after the step, model and sampled loop |
| fine_margin_codes | least distance of the fine code to its rails in either drift |
| drift_lock_losses | losses of lock during the drifts |
| cpu_s_per_us | CPU seconds a simulated microsecond of the sequence |
| cpu_s | CPU seconds of the whole bench |

Peaking comes from the sampled loop. With x the lead in TDC steps, the filter reads at edge n the error sampled at edge n - 1 and registers only its output, so

L(z) = G (Kp + Ki / (1 - z^-1)) z^-2 / (1 - z^-1),

and peaking is the largest |L / (1 + L)| over frequency. Kp and Ki are the filter's gains that the logic reports, and G = Kdco / (f0 fref tau) comes from the blocks at the lock code. For Ki = 0 the denominator of 1 + L is z^2 - z + K with K = G Kp, and |H|^2 peaks at K^2 / (2 - 2K + K^2 - (1 + K)^2 / 4K) for K above 1/3, which the tests use (3.01 dB at K = 0.5). The plan's gains give 0.52 dB.

The step check compares the model's own lead after the phase step with the same sampled loop, by the RMS difference over the 12 reference cycles after the first correction as a share of the step. The model's TDC and fine code are quantised, which a linear loop leaves out, so a few percent are expected from the half step of TDC rounding alone. The bench also prints the least share by which the loop with G halved or doubled departs from the nominal one, and the model passes the check when its own departure is under half of that.

## Results

Every figure below comes from the model with block parameters measured on the schematic netlists (with wire load) at the same corner, from `tclsh bench/lawtick_tb.tcl model CORNER`, which runs `model::bench`. The logic is lawtick_ctrl as it stood for these runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| cold start, reset to lock (coldstart_us) | 13.78 us | 12.93 us | 12.56 us |
| slower ratio change, write to lock (relock_us) | 12.55 us | 14.02 us | 13.72 us |
| bias waits or DCO resets in the ratio changes | 0 | 0 | 0 |
| runts at CKOUT | 0 | 0 | 0 |
| CKOUT edges before lock | 0 | 0 | 0 |
| GATE_EN ahead of DCO_EN on restart and disable | 12 ns | 12 ns | 12 ns |
| peaking at N = 12 and N = 6 | 0.51 and 0.52 dB | 0.51 and 0.51 dB | 0.50 and 0.52 dB |
| G read by the logic, and of the blocks | 0.2081, 0.2111 | 0.1089, 0.1100 | 0.3333, 0.3430 |
| step check, model against sampled loop (resolution) | 2.5 % (26.4 %) | 3.8 % (26.4 %) | 3.7 % (26.5 %) |
| drift of the DCO from 125 C and 0.665 V to -40 C and 0.735 V | 117.1 MHz | 206.5 MHz | 114.6 MHz |
| least fine margin in the drifts | 378 codes | 162 codes | 381 codes |
| fu, dfi, Td | 168.3 MHz, 1.320 MHz, 44.7 ps | 137.6 MHz, 1.110 MHz, 71.0 ps | 206.1 MHz, 1.524 MHz, 27.2 ps |
| tau, zero | 6.25 ps, 3.59 ps | 8.33 ps, 4.49 ps | 5.00 ps, 2.75 ps |
| CPU a simulated us of the sequence | 4.4 s | 4.4 s | 4.2 s |
| CPU of the bench (blocks) | 394 s (172 s) | 412 s (165 s) | 413 s (181 s) |

The cold start and the relocks spend most of their time in the gain measurement (5.6 us of the 13.8 us cold start at tt, 4.5 us of 12.9 us at ss), against about 1 us in the plan. At ff the change to N = 6 locked at band 0, fine 119, so 1.5 GHz lies near the bottom of the range there.

## Tests

tests/model_test.tcl checks the oscillator's frequency within 1e-4 over 100 ns at a 2 ps step and at its own step, DIV edges at N = 12 and 6, a ratio change and a stop of DCO_EN, the TDC code at known leads and with a frequency offset, the divider and gate on the model's clock, the peaking and step responses against closed forms, the block fits and the event figures on made-up data, and garbled inputs. It takes about 20 s.
