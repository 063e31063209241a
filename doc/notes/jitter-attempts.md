# Jitter attempts

The jitter row reads `model.rj_ps`, against the specification's limit of 8 ps and its stretch of 6 ps. Every figure here is a model figure (an estimate from device noise and simulated sensitivities, each source measured on the schematic netlists with wire load at its corner), printed by the model bench. None comes from an extracted layout.

## Attempt 0, counted in full, before any circuit change

### What was counted

Two sources had been left out of the row. The charging current's line took dI/I alone, while VREF's own noise on the comparator's threshold appeared in no line, because the comparator runs hold VREF with an ideal source. The line now reads (1 - Td f) (dI/I - dVREF/VREF) from one .noise deck that loads VREF with the ddlc as the DCO does (doc/noise.md). The row also read the sum of independent terms, although the quantised loop's own simulation of the same sources came out higher at ss. rj_ps is now the larger of the sum and a whole-loop simulation with every source, in which the fine code is rounded as the filter rounds it and the reference, divider and gate edges act too.

The cells are those of commit 99f050e, unchanged. The bench code is that of commit e8b7eca. You can repeat the runs with the commands below, after `make netlists`. Two corners ran at once, so ss and ff were given their own output folders.

| Corner | Command |
|---|---|
| tt | `signoff sim signoff/lawtick.toml model --corner tt` |
| ss | `signoff sim signoff/lawtick.toml model --corner ss --out build/signoff/attempt0_ss` |
| ff | `signoff sim signoff/lawtick.toml model --corner ff --out build/signoff/attempt0_ff` |

### Results

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the row's figure | 7.06 ps | 8.52 ps | 6.10 ps |
| rj_sum_ps, sum of independent terms | 7.06 ps | 8.07 ps | 6.10 ps |
| rj_loop_sim_ps, whole quantised loop with every source | 6.47 ps | 8.52 ps | 6.10 ps |
| rj_loop_dco_sim_ps, quantised loop with the DCO's sources alone | 6.36 ps | 8.49 ps | 5.89 ps |
| rj_seed | 1 | 1 | 1 |
| rj_comparator_ps, comparator | 4.99 ps | 6.22 ps | 3.36 ps |
| rj_bias_ps, charging current and threshold | 4.53 ps | 4.18 ps | 4.76 ps |
| rj_reset_ps, capacitor reset | 1.68 ps | 2.08 ps | 1.43 ps |
| rj_tdc_ps, TDC | 1.06 ps | 2.09 ps | 0.45 ps |
| rj_fine_ps, fine code | 0.71 ps | 0.51 ps | 0.97 ps |
| rj_reference_ps, reference buffer | 0.063 ps | 0.073 ps | 0.056 ps |
| rj_divider_ps, divider | 0.007 ps | 0.010 ps | 0.005 ps |
| rj_gate_ps, output gate | 0.006 ps | 0.011 ps | 0.004 ps |
| rj_dco_ps, comparator, current and reset together | 6.94 ps | 7.78 ps | 6.00 ps |
| lock code of the cold start | band 11, fine 580 | band 20, fine 508 | band 6, fine 474 |
| Td fitted, and 1 - Td f at the lock code | 59.7 ps, 0.821 | 92.5 ps, 0.723 | 36.1 ps, 0.891 |
| Vn of the comparator | 0.439 mV | 0.513 mV | 0.314 mV |
| tau | 6.25 ps | 8.34 ps | 5.00 ps |
| row | met | missed | met |

The row is missed at ss by 0.52 ps, and the stretch row is missed at every corner. At ss the whole-loop simulation sets the figure, 0.45 ps above the sum. The quantised loop with the DCO's sources alone already gives 8.49 ps there, so the rounded fine code and the edges add little, and the excess over the sum comes from the TDC's codes, whose centre code is wide at ss against a tau of 8.34 ps. At tt the sum is the larger, and at ff the two agree within 0.01 ps (6.095 and 6.103 ps). The charging current's line rose from 3.82 to 4.53 ps at tt, from 3.25 to 4.18 ps at ss and from 4.21 to 4.76 ps at ff against the sign-off run of commit 3463c8a, and leads at ff, with VREF's threshold noise counted and the delay factor (1 - Td f) applied to both dI/I and dVREF/VREF. Without that factor, which the earlier budget left out, the line would be 1/0.821, 1/0.723 and 1/0.891 times higher at tt, ss and ff.

## Attempt 1, the VREF filter, taken out again

### Change

The comparator's reference inputs and the bias amplifier's reference input now take one RC-filtered copy of the ladder's voltage, 12.5 MOhm onto 4 pF (a pole near 3.2 kHz), with a start-up bypass from the bias timer (doc/notes/vref-filter.md). The current and the threshold then follow the same node, so the ladder's noise cancels in the frequency below the bias loop's 0.2 MHz and is filtered above it. The comparator, TDC and DAC are unchanged.

The runs are `signoff sim signoff/lawtick.toml model --corner C --out build/signoff/att1_C` on commit 020c8b5, run side by side at the three corners.

### Results

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the row's figure | 6.31 ps | 7.83 ps | 5.46 ps |
| rj_sum_ps | 6.31 ps | 7.35 ps | 5.44 ps |
| rj_loop_sim_ps | 5.76 ps | 7.83 ps | 5.46 ps |
| rj_loop_dco_sim_ps | 5.69 ps | 7.77 ps | 5.26 ps |
| rj_comparator_ps | 4.96 ps | 6.16 ps | 3.39 ps |
| rj_bias_ps, charging current and threshold | 3.30 ps | 2.61 ps | 3.86 ps |
| rj_reset_ps | 1.67 ps | 2.06 ps | 1.43 ps |
| rj_tdc_ps | 0.99 ps | 2.18 ps | 0.45 ps |
| rj_fine_ps | 0.70 ps | 0.50 ps | 0.97 ps |
| row | met | met | met |

The charging current's line fell by 1.2, 1.6 and 0.9 ps at tt, ss and ff, to below its value before the threshold was counted. The row is met at every corner, with 0.17 ps in hand at ss, where the whole quantised loop still sets the figure, 0.47 ps above the sum. The stretch row is missed at tt and ss.

The sign-off run of `.ci/run` on commit d865fa9, with the filter and the earlier TDC, gave the same jitter figures, but duty_low read 46.66 % at ss (47.68 % without the filter) and fine_dac_dnl -0.964 LSB at ff (-0.703 LSB without it). Neither was traced, and the filter was taken out again (doc/notes/vref-filter.md).

## Attempt 2, an even TDC, taken out and brought back

### Change

Each TDC sampler made its own inverted clock, so the NMOS of its pass gate closed one inverter delay after the PMOS and kept tracking falling taps longer. Odd codes came out narrow and even codes wide (doc/notes/tdc-odd-even-codes.md). Both pass gates of every sampler were made to close together on SAMPLE and SAMPLE_B from the TDC level, and a tdc_codes bench held every code from 4 to 12 within 30 % of tau on a 1 ps sweep.

The loop decks had no load on CKREF, where the TDC benches and the model's TDC sweep carry the logic clock's 28 fF. The loop therefore locked several picoseconds of lead away from the code-8 point that the model takes, and the model agreement read 21.9 % at ss with the even TDC. The loop decks now carry the same load (doc/notes/model-agreement.md). That change stays in the design.

### Results

From the sign-off run of `.ci/run` on a clean clone of commit f27cbd2 (stopped after its benches, before the faults):

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the row's figure | 6.75 ps | 7.17 ps | 5.74 ps |
| rj_sum_ps | 6.43 ps | 7.17 ps | 5.51 ps |
| rj_loop_sim_ps | 6.75 ps | 7.17 ps | 5.74 ps |
| rj_tdc_ps | 1.19 ps | 1.08 ps | 0.66 ps |
| tdc_codes widest and narrowest code, share of tau | 110.4, 94.6 % | 105.3, 93.5 % | 105.7, 83.7 % |
| model_agreement | 13.73 % | 16.96 % | not finished |
| relock_time | 11.54 us | 12.46 us | 21 us, no relock to N = 6 |

At ss the whole quantised loop came down to the sum (7.17 ps), so the dead zone's excess was gone. At ff the model's TDC sweep read tau 4.24 ps, against 5.00 ps with the earlier TDC, over a window of codes 0 to 10, and the model found no lock after the change to N = 6 by the end of its run. The even TDC was therefore taken out.

### Brought back

The failure at ff was the sweep's, not the TDC's. Its DIV edges were placed from 22.5 ps late to 22.5 ps early at the sources, and the divider's output stage with the faster reference buffer at ff moved the leads at the TDC's pins by 19.5 ps, so the window held codes 0 to 9 and the fit read tau 14 % low. The sweep now finds code 8 in a coarse pass and centres its window there (doc/model.md). With the even TDC back and the VREF filter still out, the model bench read (`signoff sim signoff/lawtick.toml model --corner C` on commit fe6cafc):

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the row's figure | 7.46 ps | 7.78 ps | 6.19 ps |
| rj_sum_ps | 7.03 ps | 7.78 ps | 6.08 ps |
| rj_loop_sim_ps | 7.46 ps | 7.64 ps | 6.19 ps |
| relock_time | 11.45 us | 12.78 us | 11.10 us |

Every row of the model bench was met at the three corners.

## Attempt 3, the comparator scaled

### Change

Every device of the ddlc but its static enable inputs was given three (and, first, four) fingers, with the latch resistors a third and its internal capacitors three times, so that Vn falls by about the square root of the scale at the same Td. C1 and C2 lost the input pair's added gate capacitance. This was built and run on a branch of its own from commit 99f050e, and then together with attempts 1 and 2. It is not in the design.

| Figure | tt | ss | ff |
|---|---|---|---|
| Vn, before, three fingers, four fingers | 0.439, 0.257, 0.223 mV | 0.513, 0.300, 0.261 mV | 0.314, not run, 0.159 mV |
| rj_comparator_ps, before, three fingers | 4.99, 3.17 ps | 6.22, 3.93 ps | 3.36 ps, not run |
| fine_drift_margin, before, three fingers, four fingers | 350, not run, not run | 161, 97, 19 codes | 463, not run, not run |
| comparator power at 3.0 GHz, before, three fingers | 0.865, 2.578 mW | 0.663 mW, not run | 1.167 mW, not run |

With four fingers the DCO moved about 100 MHz more over temperature and supply at ss, and fine_drift_margin read 19 codes against its 32, so three fingers were kept on that branch. Run with the VREF filter, the even TDC and CKREF loaded (`signoff sim signoff/lawtick.toml model --corner C` on the merged sources of commit 07381e0), the three-finger cell gave rj_ps 5.82 ps at tt (sum 5.25, whole loop 5.82, comparator 3.17 ps) and a model agreement of 3.34 % at tt and 11.92 % at ss, with 3.24 mW of power at tt. At ss the model bench's comparator path sweep for V2 found no operating point, so no jitter figure came out there, and at ff the duty bench's nominal currents deck failed three of its solver settings and had not finished the fourth when the bench's 10 minutes ran out. A deck by hand with KLU at 10 GOhm shunts converged there through source stepping, at a base current 3 % from that of 1 GOhm shunts. The comparator scaled by three was therefore taken out again, and the operating points of the larger cell are left to mend before it can land. 

## The design as it stands

The even TDC of attempt 2 is in the design, and the VREF filter and the scaled comparator are not. The jitter row is met at every corner, with 0.22 ps in hand at ss in the runs above. The stretch row of 6 ps is missed at every corner. The loop decks keep CKREF loaded as the TDC benches load it, which does not touch the model bench.
