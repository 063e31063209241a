# CI's CPU time over its budget

## Symptom

The sign-off run of `.ci/run` on a clean clone of commit 87ff660 (8 cores, empty HOME, no other load) took 215 min of CPU and 48.1 min of wall time, and the run of commit f0776e0, with other simulations on the machine, 253 min and 57.5 min. CI may run on 2 cores and must land there within 120 min, which asks for about 150 min of CPU. doc/loop.md gives each bench's CPU time from that run.

## Cause

In the run of commit f0776e0 the benches alone took 224 min. The tworun bench took 100 min of it, 31 to 37 min a corner, of which the whole transistor deck was 19 to 22 min (38,900 time points at a largest step of 2 ps) and the settling run 8 to 9 min. The DCO bench took 35 min, the duty bench 29 min and the TDC code bench 20 min. In the run of commit 87ff660 the benches took 190 min, the tworun bench 81 min of it.

The DCO bench at ff took 980 s against 540 to 567 s at tt and ss. Its decks try the operating-point settings of dco::run_deck in turn, and at ff 34 of its 71 decks needed a later setting: 15 ran with gmin stepping at 10 GOhm and 19 with 1 GOhm after two failed tries, while every deck at tt took the first setting.

## Not mended

Nothing was changed for this. Ways that remain open, each needing a sign-off run to confirm that no figure moves beyond its measurement error:

- an operating point for the DCO decks at ff that converges on the first setting, as the duty bench's currents decks got (notes/duty-currents-operating-point.md);
- a shorter reference period in the TDC code sweep, whose 0.6 ns holds about 100 cycles at ss;
- fewer time points in the whole transistor deck between DCO_EN rising and the first held edge.

None of these reaches 150 min on its own, because the tworun bench at three corners is 81 to 100 min. The item stands in signoff/pending as ci_cpu_budget.
