# Jitter noise budget

The random jitter of the locked loop at 3.0 GHz is an estimate from device noise and simulated sensitivities. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure of the budget is the jitter of a simulated waveform. The model bench measures each noise source on the schematic netlists at its corner, in the same run as the loop model, and model/noise_budget.py takes every source through the loop with the gains that calibration chose there and integrates the phase noise from 10 kHz to 125 MHz. The bench prints `rj_ps`, which the specification's jitter row reads, as the larger of the sum of independent terms (`rj_sum_ps`) and a cycle-by-cycle simulation of the quantised loop with every source (`rj_loop_sim_ps`), with one line a source and the simulation's seed (`rj_seed`).

## Loop

The loop is the sampled PI loop of the model bench (doc/model.md), at the reference rate with one cycle from TDC sample to fine-code update:

L(z) = G (Kp + Ki / (1 - z^-1)) z^-2 / (1 - z^-1), with z = exp(j 2 pi f / fref).

G is the blocks' G at the code where the cold start locked, and Kp and Ki are the gains that the logic reported there. The DCO's own noise reaches CK through the high-pass |1 / (1 + L)|^2, and noise on the reference or DIV edges through the low-pass |L / (1 + L)|^2. These are evaluated at the frequency itself, which leaves out the DCO noise above fref / 2 that sampling folds into the band. The band ends at fref / 2 (125 MHz).

## Sources

Each source is a one-sided spectrum S_x(f) of time error at CK in s^2/Hz, and the phase noise is L(f) = (2 pi f0)^2 S_x(f) / 2. The jitter of a source is the square root of the integral of S_x from 10 kHz to 125 MHz, and the total adds the sources' variances.

| Source | Figure | Taken from | Spectrum before the loop |
|---|---|---|---|
| comparator | rj_comparator_ps | .noise of the ddlc at the levels of the DCO's own transient when each input reaches VREF, and the ramp slope S there | white period jitter sigma = alpha sqrt(6) Vn / S, alpha = 1 |
| charging current and threshold | rj_bias_ps | `noise::frequency_noise` (bench/lib/noise.tcl), one .noise deck of vref_bias, the idac at the lock code and the ddlc on VREF | S_x = n(f)^2 / (2 pi f)^2, n = (1 - Td f) (dI/I - dVREF/VREF) |
| capacitor reset | rj_reset_ps | C (current over the mean ramp slope, parasitics included) and S from the DCO transient | white period jitter sigma = sqrt(2 kT / C) / S |
| TDC | rj_tdc_ps | fixed-seed simulation of the quantised loop with the TDC run's code boundaries | the TDC's error against a linear TDC, through the low-pass |
| fine code | rj_fine_ps | fine LSB (Hz) at the lock code, from the model's oscillator | rounding of LSB^2 / 12 a reference cycle, accumulated |
| reference buffer | rj_reference_ps | edge rates of REF_IN and CKREF in the TDC run | white on the reference edges, through the low-pass |
| divider | rj_divider_ps | edge rate of DIV in the TDC run | white on the DIV edges, through the low-pass |
| output gate | rj_gate_ps | edge rate of CK in the DCO transient, and the output gate's 20 ps edge into 50 fF | white on every CK edge, not filtered |

A white period jitter sigma a period grows as a random walk of sigma^2 f0 t, so S_x(f) = sigma^2 f0 / (2 pi^2 f^2), and L(f) = f0^3 sigma^2 / f^2 before the loop.

The comparator's noise follows section V of A 1.2-um CMOS Current-Controlled Oscillator, which takes Abidi and Meyer's relation with the circuit's noise referred to one source Vn in series with the capacitor voltage. alpha lies between 0.5 and 1 there, and 1 is taken. The ddlc is held at the DCO run's VREF and VBP, dco_core loads S and R, and the other input sits at its level when the input under test crosses VREF. The cell holds two states below its trip, so a DC sweep first takes it along the cycle's own path: EN rises with both inputs low, the other input rises through its own trip and falls back, and the input under test ramps through VREF. The trip is the first step at which S, R or a node of the cell jumps, and the noise is taken 5 mV below it with every node set to the sweep's values (doc/notes/noise-comparator-branch.md). An AC run there finds the node of most gain from the input (X1 and X2 in the cell measured here), so the method does not depend on the cell's node names. Vn is the output noise at that node, integrated from 10 kHz to 1 THz, over the gain at 10 kHz. The bench fails if the ramp never trips the cell, if S or R leaves the sweep's branch, if no node gains more than 2, or if the output noise has not fallen by 20 dB at 1 THz. The two halves are averaged in power. VREF is held by an ideal source in these runs, and its own noise on the threshold is counted in the charging current's line instead. The .noise runs use the default solver, because KLU breaks .noise.

## Charging current and threshold

Each half period is a ramp of C VREF / I followed by a switching delay, so 1/f = 2 C VREF / I + Td, with Td the two delays of a period together, which is f = f_ideal / (1 + Td f_ideal) with f_ideal = I / (2 C VREF). For a change of I or VREF slow against a period, with Td fixed,

df/f = (1 - Td f) (dI/I - dVREF/VREF),

where f is the actual frequency. The current and the threshold carry the same factor, because both enter only through f_ideal. Noise that moves I and VREF by the same fraction cancels. The ladder's noise does so only below the bias loop's bandwidth of about 0.2 MHz, because VBP is filtered and the current no longer follows VREF above it. VREF itself goes from the ladder (about 16.4 kOhm onto 2 pF at tt) straight to the comparator's reference inputs, so between about 0.3 MHz and the ladder's pole the threshold noise stands alone.

`noise::frequency_noise` reads both from one .noise deck, so that their correlation is kept. The deck holds vref_bias, the idac at the lock code with IOUT held at 0.45 V, and the ddlc with dco_core on S and R, so that VREF carries the comparator's input gates as in the DCO. EN is high and both capacitor inputs are held at ground, where the operating point converges without a nodeset. The latch's state there was not checked. An operating point first gives I0 and VREF0, and a noiseless B source then forms (1 - Td f) (i(Vout) / I0 - V(VREF) / VREF0) as the deck's only output. Td is the model's fitted Td and f the DCO transient's frequency at the lock code. The comparator's own devices appear here only through their coupling into VREF (the load group), because their noise at the threshold is the comparator's line. The deck uses the cell's VREF port, so it holds whether or not the cell filters VREF inside.

Td is taken as fixed. A delay that changes with the ramp slope or with VREF would change both factors. The impulse-sensitivity run below checks the current's side.

Each capacitor is released from its reset switch once a period with kT/C of noise, which moves its crossing of VREF by that voltage over S. The two capacitors give two independent resets a period.

## TDC term and the whole loop

The TDC acts as a dead zone where its step is large against the DCO's jitter a reference cycle, so its error is neither white nor independent of the DCO. The budget therefore runs the loop cycle by cycle in Python for 131072 reference cycles (seed 1). The DCO's time steps a cycle are shaped from the sum of the comparator, charging current and reset spectra. The TDC reads the lead against 16 code boundaries taken from the model bench's TDC run: each boundary is placed midway between the two leads that straddle it, and codes beyond the run are spaced by tau. The run steps the lead by 5 ps, so a single code width is known only to about one step (doc/tdc.md). The TDC's error against a linear TDC through the centre of code 8 is taken through the low-pass, like an error on the DIV edge, and gives rj_tdc_ps in the sum. The same simulation with a linear TDC must meet the DCO spectra through the high-pass (rj_dco_sim_ps against rj_dco_ps).

Because the dead zone is correlated with the DCO's drift, the sum can understate the loop. A second run of the same loop carries every source at once and gives rj_loop_sim_ps:

| Source | In the whole-loop run |
|---|---|
| comparator, charging current and threshold, reset | the same shaped DCO steps as above |
| TDC | the 16 code boundaries |
| fine code | rounded to whole codes as the filter rounds them (floor of the sum plus one half), about the fractional code of 3.0 GHz from the model's oscillator, with the integrator starting there |
| reference and divider | one white sample a reference edge, added to the lead that the TDC reads |
| output gate | white on CK, drawn once a reference cycle with sigma sqrt(fref / f0), which is its share below fref / 2 |

The edges use their own random stream of the same seed. rj_ps is the larger of rj_sum_ps and rj_loop_sim_ps, and rj_loop_dco_sim_ps keeps the quantised run with the DCO's sources alone for comparison with earlier runs.

## Edges

The reference buffer, divider and output gate are short estimates from their edge rates, not from .noise. A node of capacitance C crossing its threshold at slope S jitters by sqrt(kT/C) / S. The reference buffer takes REF_IN (2 fF of route, the 100 ps edge of the pad receiver's source) and CKREF (28 fF, its measured 10 to 90 % rise). The divider takes DIV at its measured rise with 1 fF, the load of one TDC bit, which overstates the noise of the larger DIV net. The gate takes CK (3 fF, its measured rise) and CKOUT at the output gate's 20 ps edge into 50 fF. After the loop each of them gives less than 0.1 ps.

## Results

These are model figures (an estimate from device noise and simulated sensitivities), with every source measured on the schematic netlists with wire load at the corner, from the sign-off run of `.ci/run` on a clean clone of commit f0776e0 (model bench). The comparator is the section IV cell with 0.25 kOhm latch resistors and 2 fF on SB and RB, CK comes from the set-reset latch, VBP is filtered and VREF is not, and the TDC's samplers close both pass gates together (doc/dco.md, doc/tdc.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the larger of the two below | 7.46 ps | 7.78 ps | 6.19 ps |
| rj_sum_ps, sum of independent terms | 7.03 ps | 7.78 ps | 6.09 ps |
| rj_loop_sim_ps, whole quantised loop (seed 1) | 7.46 ps | 7.64 ps | 6.19 ps |
| rj_comparator_ps, comparator | 4.95 ps | 6.16 ps | 3.35 ps |
| rj_bias_ps, charging current and threshold | 4.47 ps | 4.12 ps | 4.74 ps |
| rj_reset_ps, capacitor reset | 1.67 ps | 2.06 ps | 1.43 ps |
| rj_tdc_ps, TDC | 1.31 ps | 1.06 ps | 0.58 ps |
| rj_fine_ps, fine code | 0.70 ps | 0.50 ps | 0.97 ps |
| 1 - Td f at the lock code | 0.821 | 0.723 | 0.891 |
| Vn of the comparator | 0.439 mV | 0.513 mV | 0.314 mV |

The row is met at every corner, with 0.22 ps in hand at ss, where the sum of independent terms sets the figure. The stretch row (6 ps) is missed at every corner. The comparator leads at tt and ss, and the charging current and threshold at ff. The model bench's oscillator has binary fine weights, so the whole-loop run does not carry the running DCO's fine steps (doc/notes/dco-fine-steps-in-situ.md).

Attempt 0 of doc/notes/jitter-attempts.md, the same count on the earlier TDC (cells of commit 99f050e), read 7.06 / 8.52 / 6.10 ps at tt / ss / ff, where at ss the whole-loop run set the figure through the TDC's wide centre code.

Before the threshold and the whole loop were counted, the sign-off run of `.ci/run` on commit 3463c8a gave 6.62 / 7.64 / 5.68 ps at tt / ss / ff, with the charging current alone at 3.82 / 3.25 / 4.21 ps and no delay factor. Before the CK latch, the CI run of commit dbe2175 gave 6.43 / 7.61 / 5.61 ps.

Earlier attempts, by hand with `make model`: with the previous comparator and the unfiltered bias (commit 3b38ce1), 10.66 / 12.02 / 9.20 ps at tt / ss / ff; with the section IV comparator at 1.5 kOhm and the filtered bias (commit ad5328b), 6.91 ps at tt and 9.75 ps at ss, where the comparator gave 8.80 ps, and the estimate failed at ff because the comparator's path sweep found no operating point.

doc/phase_noise.png shows the phase noise by source and in total at ss, the corner with the most jitter, drawn by scripts/plot_phase_noise.sh (as `make phase-noise` does) from the model bench's noise folder of the sign-off run above at ss (7.78 ps, an estimate from device noise and simulated sensitivities). Its bias line holds the charging current and the threshold together, and the total on its title is rj_ps, while the curves add up to the sum of independent terms.

The comparator's line comes from the specification's formula once a period. The noise transient below gives the comparator's own period jitter as 0.405 ps at tt and 0.600 ps at ss, against 0.675 and 0.856 ps from the formula, so this line is high by a factor of 1.4 to 1.7. The model bench does not run the transient, which takes about 45 minutes of CPU a corner, and the row keeps the formula. The circuit changes tried against the miss at ss, and why each was taken out again, are in doc/notes/jitter-attempts.md.

## Impulse sensitivity

`make isf CORNER=tt` (bench/isf_tb.tcl) cross-checks the charging current's path. It finds the code of 3.0 GHz as the model bench does, then runs one DCO transient with 30 kicks of 0.2 fC into IOUT, each 2 ps long, in every third cycle at phases spread across the cycle. Each kick's advance of the CK edges against the clean periods either side, times the charging current, gives the impulse sensitivity by phase in build/work/isf/CORNER/isf.txt. It is 1 where the charge goes straight onto the ramping capacitor, and the budget's df/f = di/I assumes 1 at every phase. The mean square over the cycle scales the charging current's phase noise.

| Figure | tt | ss |
|---|---|---|
| code, charging current | band 12, fine 449, 122.4 uA | band 20, fine 508, 131.0 uA |
| impulse sensitivity times I, lowest and highest | 0.31, 1.01 | 0.48, 0.85 |
| mean square over the cycle (isf_ratio) | 0.670 (-1.74 dB) | 0.496 (-3.05 dB) |
| (1 - Td f)^2 with the model bench's Td at the lock code | 0.674 | 0.523 |
| charging current noise at 1 MHz | 6.81 pA/rtHz | 5.90 pA/rtHz |
| L(1 MHz) before the loop from the charging current, di/I and impulse sensitivity | -78.57, -80.30 dBc/Hz | -80.40, -83.45 dBc/Hz |
| CPU | 119 s | 115 s |
| run | `tclsh bench/isf_tb.tcl tt` (as `make isf`) on the DCO cells of commit b58a13a, schematic netlists with wire load | the same at ss |

The sensitivity is near 1 through most of each ramp and falls to 0.3 to 0.5 in the part of the cycle where the comparator switches. Charge that arrives during the comparator's delay Td is shared with the capacitor that is about to be reset, so it moves the edge less. The relation f_actual = f_ideal / (1 + Td f_ideal) gives the same drop for a slow change of I, (1 - Td f_actual)^2. At ss the sensitivity never reaches 1 (0.85 at most), and df/f = di/I alone would overstate the charging current's phase noise by 3.0 dB. The budget now applies (1 - Td f) with the Td of its own run. On the present cells the mean square over the cycle lies within 6 % of (1 - Td f)^2 at tt and ss (1 and 5 % below it), with Td from attempt 0 of the model bench (doc/notes/jitter-attempts.md), so the factor that the budget applies is the one that this run measures. The comparator, reset and edge terms are not cross-checked by this run, because it kicks IOUT only.

## Noise transient of the DCO

`make dco-noise CORNER=tt` (bench/dco_noise_tb.tcl) measures the period jitter that the comparator's noise gives in the oscillator itself, so that you can see how the comparator's formula applies. The bench finds the code of 3.0 GHz as the model bench does, and takes the ramp slope S at VREF and each input's Vn exactly as the budget does. It then runs the DCO deck of the oscillator bench with its own dco level (dco_noise), which is the built dco level with its wire load and a voltage source between each timing capacitor node (V1, V2) and the matching ddlc input. The two sources are the only noise in the run, because ngspice's devices are silent in transient. They belong to the bench and never to the design.

Each source is a PWL of Gaussian samples joined linearly, drawn by Tcl's generator from its own seed (1 for V1, 2 for V2). The comparator's noise band B is the integral of |H(f) / H(10 kHz)|^2 over the .noise sweep, where H is the output density over the input-referred density, so Vn^2 / B is the white density that gives Vn. Samples of rms sigma every dt have a one-sided density of 2 sigma^2 dt below 1 / (2 dt), and sigma = Vn / sqrt(2 B dt) makes the source a band-limited white source of rms Vn over B. The interval dt is the largest whole number of time steps not above 1 / (8 B), which keeps the source within 0.5 dB of flat across B. Its sinc^4 roll-off still cuts the tail of the comparator's response above 4 B, so the source gives a little less than Vn at the comparator's output. The bench prints that share from the same .noise runs, and the table gives the measured jitter divided by it as well.

The transient uses trap integration with the maximum step fixed at a 200th of the measured period. CK's rising edges are taken at VDD / 2 after 20 periods to settle, and the period jitter is the rms of at least 1000 periods. The same deck with the sources at zero gives the simulator's floor, which is not random jitter and is taken off in power. That run has 300 periods, because the floor is a small term, and it keeps the sources' breakpoints, so its time points fall where the noisy run's do (doc/notes/dco-noise-breakpoints.md). The bench prints the comparator's period jitter beside three readings of the formula and names the nearest on a log scale.

| Reading | Period jitter |
|---|---|
| once a period (the budget) | sqrt(6) Vn / S |
| once a crossing | sqrt(2) sqrt(6) Vn / S |
| once a crossing, without the carry-over | sqrt(2) Vn / S |

### Results

These figures come from the schematic netlists with wire load, on the cells of commit 99f050e. Each corner was run as `make dco-noise CORNER=tt` (and `CORNER=ss`), that is `tclsh bench/dco_noise_tb.tcl tt`, with the bench of commit cf77900. The later commits of the bench write the CK edges to a file and print the source's share. Their measurement, rerun on the two runs' own CK waveforms, gives the same periods and rms to the last digit printed, and the shares were computed by the same code from the runs' .noise output.

| Figure | tt | ss |
|---|---|---|
| code, frequency | band 12, fine 449, 3.0012 GHz | band 20, fine 508, 2.9998 GHz |
| ramp slope S at VREF | 1.5936 V/ns | 1.4665 V/ns |
| Vn (V1, V2), power mean | 0.4415, 0.4362, 0.4389 mV | 0.5133, 0.5118, 0.5125 mV |
| noise band B (V1, V2) | 13.74, 13.41 GHz | 8.06, 7.99 GHz |
| white density Vn / sqrt(B) | 3.77 nV/rtHz | 5.72 nV/rtHz |
| sample interval dt, sample rms (V1) | 8.330 ps, 0.923 mV | 15.001 ps, 1.044 mV |
| share of Vn at the comparator's output | 0.922 | 0.945 |
| period jitter with the sources, periods | 0.3753 ps, 1008 | 0.5681 ps, 1007 |
| floor with the sources at zero, periods | 0.0415 ps, 302 | 0.0364 ps, 302 |
| comparator period jitter (floor taken off) | 0.373 ps | 0.567 ps |
| the same over the share (whole Vn) | 0.405 ps | 0.600 ps |
| sqrt(6) Vn / S, the budget | 0.675 ps | 0.856 ps |
| sqrt(2) sqrt(6) Vn / S | 0.954 ps | 1.211 ps |
| sqrt(2) Vn / S | 0.390 ps | 0.494 ps |
| measured over the budget's figure (raw, whole Vn) | 0.553, 0.600 | 0.662, 0.701 |
| measured over sqrt(2) Vn / S (raw, whole Vn) | 0.958, 1.039 | 1.147, 1.214 |
| CPU of the bench (noisy run, floor run) | 2909 s (2142 s, 700 s) | 2435 s (1835 s, 534 s) |

The circuit does not follow the budget's reading. Its comparator period jitter is 0.55 to 0.70 of sqrt(6) Vn / S applied once a period, and 0.39 to 0.50 of the per-crossing reading with the sqrt(6), which is ruled out. The nearest reading at both corners is two independent crossings a period without the carry-over, sqrt(2) Vn / S, which the tt run meets within 4 % and the ss run exceeds by 15 to 21 %. This fits a grounded-capacitor oscillator whose capacitors are reset every half cycle, so that no crossing's error is carried into the next one. The budget's comparator line (rj_comparator_ps) is therefore high by a factor of about 1.4 to 1.8. The budget and the specification's row still use sqrt(6) Vn / S once a period, and the run does not change them.

The rms of 1000 periods is known to about 2.2 % (1 / sqrt(2N)), and the floor takes less than 1 % off. Note that one seed pair was run at each corner, so the spread between seeds was not measured. VREF comes from vref_bias in this run and carries no noise, as in the budget. The source is white, so the flicker part of Vn, a negligible share of the integral up to 1 THz, is spread across the band. The ff corner was not run.

The tests in tests/dco_noise_test.tcl check the period jitter on made-up edges with periods of 333.5 and 332.5 ps in turn (0.5 ps rms) and on edges with twice the deviation, and check that a swapped edge, a garbled edge, a missing edge file, a repeated edge and too few periods fail (tests/cases/dco_noise_edges*.txt). They also check the floor taken off in power, the nearest reading in both orders, the rms, mean and seed repeatability of the Gaussian samples, the source's density against Vn^2 / B, the PWL's points, the noise band and the share on a single pole, and the dco_noise subcircuit made from a small netlist (tests/cases/dco_noise_level*.sp). They run in `make test-unit`.

## Tests

tests/noise_budget_test.py checks white period jitter without a loop against its closed form, the phase noise of 1 ps a period at 3 GHz, the relative frequency noise against the equivalent period jitter, kT/C, the places of the high-pass and low-pass, the linear loop with Ki = 0 and G Kp = 0.5 against the variance of its AR(2) recursion (2.4 times the step variance), the simulated loop against the spectra, the TDC term's growth with tau, the fixed seed, and the choice of the worst corner in both orders. For the whole-loop run it checks the reference, divider and gate edges alone against their terms in the sum (within 5 %, with the TDC's codes a hundred times finer), a loop that dithers between two codes when its target lies between them and rests on one otherwise, a dead zone that lifts rj_loop_sim_ps above rj_sum_ps, and rj_ps as the larger of the two in both orders. Missing, garbled and short inputs fail, and so does an input that still gives the current in A/rtHz (tests/cases/noise_budget_*.txt).

tests/noise_test.tcl checks the threshold deck's combination on resistors with a known answer: VREF alone gives sqrt(4kT 5 kOhm) / VREF0, a current that follows VREF in proportion cancels to under 1 %, a current that falls as VREF rises gives exactly twice the lone figure, so a swapped sign is caught, and the delay factor scales the output. A factor outside (0, 1], a deck without VREF and a code out of range fail. tests/jitter_test.tcl checks the TDC boundaries, the comparator's trip and bias point on a made-up path, the choice of its node of most gain in both orders, its input-referred noise on a single pole, the edge estimate, the interpolation of densities, the reading of tables and the budget's command. All three run in `make test-unit`.
