# Loop decks: the reference stretch moved the edge before it

## Symptom

In a tworun bench at tt (by hand, after the steered fine DAC), the open transistor run found DIV 214.4 ps after CKREF on edge 19, so the closed run stretched the reference by 4180.5 ps to put DIV 33.9 ps (6 tau) late there. DIV came 368.0 ps late instead, a step of 59.6 tau, one CK period (333 ps) more than asked. The closed run's CKREF edge 18 came at 16.5604 ns against 16.5448 ns in the open run, although the reference source is the same up to edge 19.

## Cause

The reference source stretched the whole period from edge 18 to edge 19: its phase ran at 1 / (period + delay) from the crossing of edge 18 on. Its output is tanh(14 sin(2 pi phase)), so the slower phase made the second half of edge 18 about twice as slow, and the reference buffer, behind 1 kOhm, crossed 15.6 ps later. DIV_RSTB rises on edge 18, and the divider's release synchroniser then took one more CK period, so every DIV edge came 333 ps later. Edge 19, whose first half was slowed the same way, would also have moved against the open run, which has no stretch.

## Fix

model/lawtick_ref.va now holds the phase still for the stretch in the middle of the low half before the stretched edge (three quarters of the way through the cycle), where the output rests at zero, so every edge has the shape of an unstretched one. The bench takes the stretch as the DIV skew less the target, adding a period only when that is negative; before, it added a period whenever the stretch was under 0.2 ns, which made the long stretch of this run.

The phase step is now placed within the run, before edge 22, four edges after DIV_RSTB rises (notes/loop-cpu.md).
