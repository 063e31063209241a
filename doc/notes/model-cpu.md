# Model bench: CPU of the TDC sweeps and the noise decks

## Symptom

In CI's run of commit 87ff660 the model bench took 258 / 260 / 264 s of CPU at tt / ss / ff, and the planted fault bias_rb_halved runs it again at every corner. At tt the block runs took 130.5 s, the sequence 67.6 s, the loop runs 21.4 s and the jitter estimate 38.4 s. The block runs are the tworun bench's as well.

## Cause

- The operating point of each TDC sweep tried dynamic gmin stepping and then true gmin stepping, both of which failed at every corner, before source stepping found it. At tt that took 2,911 Newton iterations of each sweep, against 292 for source stepping alone.
- The charging current's noise at the 61 frequencies of the jitter estimate ran as 61 noise analyses of one point each in one deck. Each analysis solves its own operating point and writes its own table, so the deck took 19.6 s of CPU against 1.0 s for one decade sweep over the same points, on a loaded machine.
- The comparator's path sweep took 4,001 steps, 3,000 of them only to carry the latch's state to the ramp through VREF, whose 1,000 steps alone set the bias point.

## Fix

- The TDC sweeps skip gmin stepping (`gminsteps=0`). Every waveform of the coarse sweep at tt agreed within 21 nV with the one that gmin stepping gave, and tau and zero came out the same at the three corners. The two sweeps took 19,870 Newton iterations at tt instead of 25,108. `model::tdc_schedule` writes their sources, unchanged, and tests/model_test.tcl checks it.
- `noise::frequency_noise` runs frequencies on a logarithmic grid with a whole number of points a decade as one decade sweep (`noise::grid_sweeps`), and any other set one point a sweep as before. The jitter estimate asks for the exact grid instead of frequencies rounded to six digits. The total density at every point agreed within 2.2e-6, the rounding of the old frequencies.
- The comparator's path sweep takes 100 steps for each part before the ramp (`jitter::path_sources`), and the ramp keeps its 1,000. The input-referred noise of both comparator inputs at tt came out the same to five digits (0.44153 and 0.436198 mV).

## Tried and left

- The sweeps start 0.5 ns before their first reference edge and run at a 0.7 ns period. Started at 0.1 ns with a 0.5 ns period, they took 15,888 iterations at tt and read every code as before there, and at a 0.4 ns period every code was the same at the three corners. The leads at the TDC's pins moved all the same, and the zero with them: at ss by 0.016 ps at 0.5 ns (0.7509 against 0.7351 ps) and by 0.022 ps at 0.4 ns. With the 0.5 ns sweeps the G that the model's logic reads at ss moved by 0.34 %, peaking at N = 6 read 0.5216 against 0.508 dB and the step check 2.82 against 2.73 %, so the sweeps keep their sources. Starting at 0.1 ns with the 0.7 ns period moved the zero at ss by about 0.0005 ps, which was not taken either.
- Without the settle edge, the first edge of the coarse sweep at tt read code 5 instead of 6, and tau moved to 6.335 ps.
- The loop decks without the divider's clock spend most of their time points on the reference pulse's four corners a cycle. A digital reference (XSPICE d_source) cut a drift run at tt from 299,594 time points to 20,791, but the TDC bits were then sampled at stale time points and the codes that the logic read changed, so it was left.
- The sequence keeps 20 time points a DCO period. The CKOUT edges come from the time points at which the bridge sees CK cross, so a coarser step could move them by more than the margin between a half period and the 40 % at which a pulse counts as a runt.
