# Model agreement: the attempts

The row model_agreement asks that the model, started the same way as the transistor run of the tworun bench, follow the transistors' edge errors over the 12 reference cycles after the first correction within 20 % RMS of the phase step, at tt, ss and ff. Each attempt below is a run of the tworun bench at the three corners, on the schematic netlists with wire load.

## Attempt 1: CI run before the steered DAC

Figures: 353.7 / 247.1 / 297.8 % at tt / ss / ff.

Cause: the transistor deck's DCO, held at its preset, ran 99 to 106 MHz fast of the DCO bench at the same code. The logic switches the codes from their reset values to the preset when DCO_EN rises, and the fine DAC then gave a frequency glitch of the wrong sign with a tail of about 10 ns (notes/dac-switching-glitch.md). The model, started at that offset, compared a pull-in from 80 to 150 codes away, not a step near lock.

Fix: the fine sources are steered between IOUT and VSS and always conduct, and the output switches carry the same current for each fin of 20 nm (notes/dac-switch-drop.md).

## Attempt 2: runs by hand with the steered DAC

Figures: 17.66 % at ss (step 6.39 tau, held offset -0.484 MHz) and 18.82 % at ff (step 5.27 tau, held offset +0.926 MHz), both under 20 %. At tt the held offset was -0.257 MHz, but the step came out as 59.6 tau (0.31 %), so that figure does not count.

Cause at tt: the reference's stretch slowed the second half of the edge before it, which moved CKREF edge 18 by 15.6 ps and, through DIV_RSTB's synchroniser, every DIV edge by one CK period (notes/loop-reference-stretch.md).

Fix: the reference source holds its phase in the middle of the low half instead, and the bench stretches by less than a period where it can.

## Attempt 3: CI run of commit e3456a0

Figures: 19.13 / 14.68 / 18.91 % at tt / ss / ff, with steps of 6.25, 6.35 and 5.27 tau. Met at every corner. This is the best figure. Its bench took 142 min of CI's 226 min of CPU, with an open transistor run at each corner to place the step.

## Attempt 4: the step placed within the run

To bring CI under its CPU budget, the step is now placed within the run, at edge 21 or 22, and the runs start sooner (notes/loop-cpu.md). Runs by hand of the tworun bench, one folder a corner:

| Placement | tt | ss | ff |
|---|---|---|---|
| held edges 19 to 22, first 16 edges every 0.5 ns, 13 cycles after the compared edge | 12.93 % | 19.11 % | 19.91 % |
| held edges 19 to 21, first 17 edges every 0.25 ns, 12 cycles after the first update | 13.36 % | 21.91 % | 18.99 % |
| held edges 19 to 22, first 17 edges every 0.25 ns, 12 cycles after the first update (kept) | 12.24 % | 20.98 % | 18.80 % |

The kept placement misses the row at ss by 0.98 points. Across placements the figure at ss and ff moves between 18.8 and 21.9 %, so the row has no margin there.

Cause, from the runs' own figures: the transistor loop locks where the transistor TDC's uneven codes put it, not at the centre of code 8 that the model's linear TDC has. The settling runs, whose TDC, reference buffer and logic are the product's, settle 2.5 ps before CKREF at tt, 16.3 ps at ss and 9.8 ps at ff, where the TDC sweep puts code 8's centre at 3.6, 4.5 and 2.8 ps. At ss code 8 spans about 15 ps of lead and code 9 about 5 ps (notes/tdc-uneven-steps.md). Over the agreement window the transistor run heads for its own lock point and the model for its own, 12 ps apart at ss (a fifth of the 61 ps step) and 7 ps at ff. A fit of tau over the whole range of codes (12 leads 10 ps apart) moved tau at ss only from 8.33 to 8.46 ps and the code-8 point from 4.49 to 4.69 ps, so it would not close the gap, and was not kept.

Next: a model TDC with its own threshold for each code, measured finely enough to place code 8's edges, or an even TDC.

## Attempt 5: an even TDC, and CKREF loaded in the loop decks

With the even TDC (doc/notes/tdc-odd-even-codes.md), the tworun bench at ss still read 21.94 % (`signoff sim signoff/lawtick.toml tworun --corner ss` on the cells of commit e105891). The TDC sweep put code 8 at a lead of 0.70 ps, and the settling run settled at -11.8 ps, so the gap of about 12 ps was not the uneven codes.

Cause: the loop decks left CKREF with nothing but its wire load, because the d_cosim logic reads it through a bridge, while the TDC benches and the model's TDC sweep load it with the logic clock's 28 fF. The same sweep deck with CKREF unloaded (a copy of that run's deck by hand, at ss) put code 8 at 6.8 ps instead of 0.7 ps, so the loop and the model worked from two different TDCs. The sweep's DIV also came from a two-fin inverter, where the loop's DIV comes from the divider's output stage. Driving the sweep through gate_inv and gate_inv_x4 moved its code-8 point by 0.4 ps at ss.

Fix: the settling and transistor decks load CKREF with the logic clock and REF_IN with its route, as the TDC benches do (loop::clock_load). With the even TDC and a sweep driven through the divider's output stage, the settling run at ss then settled at -4.5 ps, against a code-8 point of 1.1 ps. The sweep's DIV driver went back to the two-fin inverter with the earlier TDC, because the operating point of the sweep at ff converges with it.

Figures: 3.34 % at tt and 11.92 % at ss (`signoff sim signoff/lawtick.toml tworun --corner C` on the merged sources of commit 07381e0, with the comparator scaled by three, which was later taken out), and 13.73 % at tt and 16.96 % at ss in the sign-off run of commit f27cbd2 with the even TDC and the comparator as it was. The even TDC was taken out again (doc/notes/tdc-odd-even-codes.md), and CKREF stays loaded in the loop decks. The figures of the design as it stands, with the earlier TDC and CKREF loaded, are those of the CI run named in the README.

With the earlier TDC and CKREF loaded, the sign-off run of `.ci/run` on commit d865fa9 (which still held the VREF filter, since taken out) read 11.15 / 15.90 / 8.59 % at tt / ss / ff, against 15.23 / 19.77 / 4.25 % in the CI run of commit 01a17eb without the load. Its settling runs settled at 0.8, -9.1 and 0.7 ps, every lock row was met, and power read 1.561 mW at tt. The final commit was not run through CI.

## Attempt 6: the even TDC again, with the model's sweep centred on code 8

The even TDC came back in commit d85b5fa, with CKREF still loaded in the loop decks. The model's TDC sweep now finds code 8 in a coarse pass and centres its window of 5 ps steps on it, because the divider's output stage had moved the window to codes 0 to 10 at ff (doc/notes/tdc-odd-even-codes.md). The transistor deck at ff then found no operating point with the nodeset of the TDC's clocks alone ("Transient op failed, timestep too small" after gmin and source stepping, in `signoff sim signoff/lawtick.toml tworun --corner ff` on commit fe6cafc). It converged once CKREF, DIV and REF_IN were guessed low and the divider's output stage high as well (commit d2063e9). A copy of the deck with no nodeset at all also converged, to the same state.

Figures from `signoff sim signoff/lawtick.toml tworun --corner C` on commit d2063e9, one folder a corner, schematic netlists with wire load:

| Figure | tt | ss | ff |
|---|---|---|---|
| model_error_pct (model_agreement, at most 20 %) | 24.97 % (missed) | 13.70 % | 8.66 % |
| settling run settled at | 2.2 ps | -6.0 ps | 2.0 ps |
| code 8 of the model's sweep (zero_ps) | -0.01 ps | 0.74 ps | -0.96 ps |
| tau of the model's sweep | 6.13 ps | 8.60 ps | 4.84 ps |
| lock_drift, lock_spread | 0.065, 1.722 ps | 0.013, 1.237 ps | 0.066, 1.309 ps |
| lock_count, lock_sign | 0, 0 | 0, 0 | 0, 0 |
| power | 1.579 mW | 1.340 mW | 1.971 mW |
| bench CPU (bench_cpu_s) | 1780 s | 1771 s | 2096 s |

Every lock row and power row is met at the three corners. The runs at tt and ss on commit fe6cafc, whose decks converged without the added guesses, gave the same figures.

The row is missed at tt, where the design before this attempt read 24.28 %. The cause, the running DCO's fine steps, is traced in attempt 7. In the run's edge errors (transistor_errors.txt and model_errors.txt in the bench's folder) the transistor loop closes the step more slowly than the model: twelve cycles after the compared edge the transistors are still 9.8 ps from CKREF, while the model has passed its lock point and reads -2.9 ps.

## Attempt 7: the model takes the running DCO's fine weights

The CI run of commit b58a13a, with the earlier TDC, CKREF loaded and the VREF filter out, read 24.28 % at tt (the same figure by hand with `signoff sim signoff/lawtick.toml tworun --corner tt`). Both runs left the step on the same fine codes, but at fine 448 the transistors' DIV closed in by about 1.0 ps a cycle and the model's by 3.1 ps.

Cause: the running DCO does not give the fine bits binary weights. Every DAC cell that is on trades charge with the ramp through IOUT, so at tt FINE0 was worth 1.9 LSB and the carry from 447 to 448 stepped the frequency down by 2 LSB (doc/notes/dco-fine-steps-in-situ.md). The model's linear Kdco put 448 two codes above 446, where the transistors ran it 0.2 codes above.

Fix: the bench measures the weight of each fine bit and of one unary cell at the preset (seven DCO runs, each with one bit toggled) and gives them to the model's oscillator (model::fine_weights). At the presets the weights read, in LSB:

| Corner | FINE0 | FINE1 | FINE2 | FINE3 | FINE4 | FINE5 | unary cell |
|---|---|---|---|---|---|---|---|
| tt | 1.943 | 2.767 | 4.710 | 8.337 | 16.422 | 32.371 | 63.978 |
| ss | 1.333 | 2.189 | 4.139 | 7.944 | 15.581 | 31.111 | 61.654 |
| ff | 1.648 | 2.332 | 4.171 | 8.303 | 16.024 | 32.044 | 64.550 |

Figures, `signoff sim signoff/lawtick.toml tworun --corner C` on commit 00dfff7, with the earlier TDC, one worktree a corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| model against transistors | 3.73 % | 10.88 % | 2.64 % |
| settling run: lock drift, lock spread | 7.068 ps, 8.236 ps | 0.012 ps, 1.086 ps | 0.127 ps, 2.483 ps |
| bench CPU | 1781 s | 1755 s | 1857 s |

The settling run's oscillator is the model's, so it now carries the weights too. At tt it sat for about 30 cycles at fine 448 and 449 with the TDC reading 5 and 6, 12 to 15 ps from code 8, because 448 runs no faster than 446, and it had not settled by the end of the run. lock_drift reads 7.07 ps against its 8 ps there. This is the lock that the DCO's steps give, which the earlier binary model did not show.
