# Settling run: fine-step windows wider than the blocks need

## Symptom

The settling run of the tworun bench took 37,764 time points and 100,436 Newton iterations of its transient at tt in CI's run of commit 87ff660 (388 s). Its step bound (model/lawtick_step.va) held the step at 2 ps from 100 ps before to 300 ps after every rising and falling reference edge and let it grow to 40 ps between. Of the 251 points in each half reference cycle, 200 lay in the windows and about 50 between them, so the windows set the cost.

## How long the blocks move

The settling deck of that run at ss was run again with the step held at 2 ps throughout, to 101.5 ns and the stretch (edges 17 to 40, which hold the phase step and the largest errors of the run), with every node saved. A node was counted as moving where its slope exceeded 1 % of the supply in 10 ps (0.665 mV a picosecond). The model's own nodes, the reference source and REF_IN, which follow the smooth source, were left out, and so were the devices' thermal nodes.

| Edge | First node to move | Last node at rest |
|---|---|---|
| rising | 23 ps before (reference buffer) | 250 ps after (TDC) |
| falling | 30 ps before (reference buffer) | 308 ps after (TDC sense amplifiers) |

At a tenth of that slope the reference buffer's input stage starts to follow REF_IN 100 ps before the edge and the sense amplifiers' outputs creep on to 725 ps after a falling edge. The step control follows such slow movement by itself. The window after the edge therefore stays at 300 ps, and the window before it was cut to 60 ps, twice what the reference buffer needs. At ss CKREF crosses 76 ps after the source's edge, and DIV's edges at the TDC's ports come at most 9 ps before CKREF's in these runs, so they lie well inside the window.

## Fix

loop::window_before is 60 ps and loop::coarse_step, the step between windows, is 100 ps. The bound's start stays at the first window's start, now 60 ps before the edge on which DCO_EN rises. A scratch copy of the settling deck that started the bound 100 ps before that edge, with the window at 60 ps, stopped at tt with "Timestep too small" at 4.93 ns, because the step grew 25 ps after the last fast reference edge fell. The bound must not start ahead of the first window.

The CI run's settling decks of commit 87ff660, rerun with only the step bound changed:

| Corner | time points | transient's Newton iterations | rejected points | stretch | lock drift | lock spread | largest change of an edge error |
|---|---|---|---|---|---|---|---|
| tt | 37,764 to 32,713 | 100,436 to 91,134 | 837 to 968 | 3995.1 ps | 4.482 ps | 10.535 ps | 0.1 fs |
| ss | 37,763 to 32,712 | 103,152 to 94,156 | 816 to 947 | 3984.7 ps | 0.094 ps | 1.045 ps | 0.1 fs |
| ff | 37,702 to 32,651 | 98,218 to 88,869 | 825 to 957 | 3998.1 ps | 0.003 ps | 2.340 ps | 0.7 fs |

Stretch, drift and spread are unchanged in the last digit at every corner. Run side by side at tt on the same machine, the old deck took 464 s of user CPU and the new one 429 s. Each half cycle now takes about 213 points, of which 180 are in the windows, so a wider coarse step would gain little more.

## Cycles after the compared edge

The two windows of 20 cycles at the end of the run must sit on a settled loop. At tt in CI's run the edge error wandered between 13 and 17 ps up to cycle 69 and fell to 8 ps by cycle 75, inside the first window. A shorter run would move the windows onto that wander. CI's edge errors cut 5 cycles early give a drift of 2.790 ps at tt against 4.482 ps, and cut 10 cycles early 1.217 ps at tt and 0.538 ps at ss against 0.094 ps, so the settling run keeps its 62 cycles after the compared edge.

## Step growth in the tail of a window

The nodes that are still moving 150 ps after an edge are slow tails, which the step control follows by itself. The step bound (model/lawtick_step.va) now holds 2 ps from 60 ps before an edge to 150 ps after it, and then lets the bound grow by 0.02 ps a picosecond to the window's end at 300 ps, where it reaches 5 ps. The settling decks of CI's run of commit 87ff660 with the windows above were rerun with only this change, six runs at once on an otherwise idle machine, against the same decks without it:

| Corner | time points | rejected points | user CPU | largest change of an edge error |
|---|---|---|---|---|
| tt | 32,713 to 28,728 | 968 to 973 | 416 to 363 s | 0.11 fs |
| ss | 32,712 to 28,720 | 947 to 952 | 437 to 372 s | 0.02 fs |
| ff | 32,651 to 28,660 | 957 to 953 | 405 to 368 s | 0.64 fs |

Every one of the 63 edge errors from the compared edge on moved by less than 1 fs, so drift, spread and stretch are unchanged. A faster growth, 0.1 ps a picosecond from 120 ps after the edge, stopped every corner with "Timestep too small" (at 23.2, 7.2 and 25.2 ns at tt, ss and ff), and was not kept.

In the stretched period the window after each edge is 450 ps, because DIV then runs down the TDC line with every sampler open (loop-stretch-window.md).
