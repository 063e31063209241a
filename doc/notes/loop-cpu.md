# Loop decks: CI's CPU time over its budget

## Symptom

CI's whole run (commit e3456a0 of the steered DAC, a clean clone, 8 cores) took 226 min of CPU, over the 180 min within which a 2-core machine lands in 120 min. The tworun bench alone took 142 min of it: at each corner a settling run (39,400 time points), a short first run of the settling deck that found where the model's DIV lands (7,300 points), an open transistor run that found where DIV lands with the code held (10,800 points) and the closed transistor run (44,600 points), each at 2 ps near the FinFETs' edges.

## Cause

Two of the four runs at each corner did nothing but find where DIV lands before the phase step, and both repeated the first part of the run that followed. The loop decks' matrices, about 1,300 FinFETs with their wire loads, were solved by the default sparse solver.

## Fix

- The phase step is placed within the run (loop::placed_tran). Both runs hold the preset from the first clean DIV edge (19) to the compared edge (22). The run pauses 2.5 ns after edge 21, before the reference starts to hold its phase, reads DIV's edges near CKREF edges 20 and 21, predicts where DIV lands on edge 22 from its last period, sets the reference's stretch before edge 22 (altermod of the reference model) so that DIV lands there 6 tau late, and resumes. The settling deck's step bound moves its edge grid by the same stretch. The bench checks the printed stretch against the one that the waveforms' own edges give (within 0.1 ps) and against CKREF's stretched period (within 0.5 ps), and fails otherwise. The two placing runs are gone.
- The loop decks use KLU. On the open transistor deck at tt it ran the same 10,771 time points in 249 s against 297 s with the default solver, and every DIV and CKREF edge agreed within 0.1 fs. On the closed transistor deck at tt, run twice at once beside four other runs, KLU took 972 s and the default solver 1059 s for the same 44,640 time points. The DCO bench's decks stay on the default solver: a DCO deck (band 0, fine 512, tt) took 12.7 s with KLU against 8.7 s without.
- The first 17 reference edges come every 0.25 ns instead of the first 16 every 0.5 ns, so DCO_EN rises at 5 ns instead of 12.5 ns. Before DCO_EN rises only the reference buffer, the TDC and the logic move, and they follow 4 GHz.
- The transistor run ends 12 cycles after the first fine update, the last edge of the agreement window, instead of 13.

## Tried and left

- A hold of two cycles instead of three (edges 19 to 21), the fewest that leave two DIV edges to predict the third from, saved one more cycle but measured the offset at ss as -0.919 MHz against -0.778 MHz over three, and the model agreement at ss read 21.91 % against 20.98 %. The hold stays at three cycles.
- A largest step of 4 ps in the transistor decks (the open run took 198 s for 5,499 points against 297 s for 10,771). With the code held 20 codes off at tt (`make pulling`), DIV drifted -17.27 ps a cycle against -25.48 ps at 2 ps, and the ripple doubled to 0.654 ps: the DCO ran about 0.2 %, 6.5 codes, slow of the DCO bench at the same code. The preset, the model's oscillator and Kdco all come from DCO decks at 2 ps, so the transistor decks keep 2 ps. On edge 19 of the open run DIV lay 214.4 ps after CKREF at 2 ps, 223.2 ps at 3 ps and 228.3 ps at 4 ps, so 3 ps was not pursued either.

## Result

Runs by hand of the tworun bench on this machine, one folder a corner, three corners at once: 1314 / 1277 / 1327 s of CPU at tt / ss / ff, against 2276 s at tt for the bench before these changes (run alone beside two other benches). The settling run took 334 / 346 / 333 s and the transistor run 875 / 836 / 890 s (38,900 time points). With the code held 20 codes off at tt (`make pulling`), DIV drifted -25.429 ps a cycle against -25.516 ps that G predicts, with a ripple of 0.429 ps, so the earlier DCO start leaves no pulling.

In CI's run of commit e7688ba (a clean clone, 8 cores) the tworun bench took 1424 / 1383 / 1455 s at tt / ss / ff, 71 min in all against 142 min in the CI run of commit e3456a0, and the whole run took 140 min of CPU (8,104 s user plus 316 s sys) and 32.7 min of wall time. The run was not repeated on 2 cores.

## Second cut

CI's run of commit 87ff660 still spent 4869 s of CPU on the tworun bench over the three corners. Two cuts were kept (commit 92b0da3):

- The settling run's fine-step window starts 60 ps before each reference edge instead of 100 ps, and the step grows to 100 ps between windows instead of 40 ps. That saves 13 % of the run's time points and 9 % of its Newton iterations at every corner, with the same edge errors within 1 fs (notes/loop-settling-windows.md).
- The transistor deck guesses the bias's reference tap, so KLU finds its operating point at ff with the first setting, where it went through five failed settings to the default solver (notes/loop-ff-operating-point.md).

These were looked at and left:

- The settling run's 62 cycles after the compared edge stay, because at tt the loop still wanders by 8 ps in the first of the two windows of 20 cycles.
- The preset search and the fine weights already share their DCO runs: a fine weight's code that the search measured is not run again. No other block deck of the bench repeats one.
- The transistor run is 38,900 points at 2 ps that hold the preset's three cycles and the 12 cycles after the first correction, about 975 s a corner in CI. It is unchanged, so the bench stays well above 3600 s over the three corners.
