# DCO stalled after a preset start from off

## Symptom

A preset start from off (reset, GAIN, MANUAL with the 3.0 GHz codes, then CTRL = 0x08C5) raised BIAS_EN and DCO_EN on the same reference edge, because preset mode skipped the bias wait. The DCO started while VBP was still near VDD and the comparator's tail had almost no current. With no CK there is no DIV, so lock is never declared and the sequencer fails with cause 3 after 8191 cycles.

The preset start bench (bench/preset_start_tb.tcl) on a copy of the sources of commit ddb9296 with the sequencer of commit f044b1e, run to 350 ns with `tclsh bench/preset_start_tb.tcl CORNER 350` (schematic netlists with wire load), shows it:

| Corner | BIAS_EN, DCO_EN | CK rising edges | CK over the last 20 ns | VBP at the end, its move over the last 100 ns | CPU |
|---|---|---|---|---|---|
| ss | 5.03, 5.02 ns | one, at 89.72 ns | none, -100 % | 0.3521 V, -58.4 mV | 3122 s |
| ff | 5.02, 5.02 ns | 518, from 118.36 ns | 58, -4.39 % against 3.01334 GHz | 0.3441 V, -0.015 mV | 4129 s |

At ss CK stopped after one edge while the bias was still coming up, and at 350 ns VBP was still 51 mV above the 0.3006 V that it settles to, so the ss run ended before the bias had settled and the bench reported that. At ff the DCO started 113 ns after DCO_EN and ran 4.4 % slow of its code with the bias settled at the same VBP as a start with the bias wait. Why it ran slow there was not traced. Both fail the row preset_start_ck. tt was not run on this sequencer.

## Cause

A probe of the inner nodes in a start at ss on the schematic netlists, which this bench does not repeat, gave this sequence. With the tail current still low, SL latched weakly (about 0.41 V) and S rose, so C2 charged. When V2 reached VREF, RL began to latch and SL was cleared at once, so S fell before RL had reached the level that raises R. S and R were then both low, neither steering switch conducted, and IOUT rose to VDD. RL fell back, both capacitors drifted below VREF, and both halves of the comparator held SL and RL low. Nothing in that state moves, so the DCO rests there once the bias has settled, until DCO_EN falls. Only IOUT's jump at the flip completes a slow latch (doc/dco.md, Operation), and a weak tail makes every latch slow.

The benches had missed it because every DCO and loop deck started with the bias settled, and the logic and model benches have no bias dynamics.

## Fix

Every start from off now runs the bias wait of 250 reference cycles, preset mode too, and the hold takes MANUAL's codes as the wait ends (doc/logic.md, Manual and preset modes). A preset mode written during a bias wait keeps what is left of it. A restart, a mode change and a new ratio in calibration failure still skip the wait in preset mode, because BIAS_EN stays high in every state but off. The comparator is unchanged.

bench/preset_start_tb.tcl starts preset mode from off through the shipped logic, with its own BIAS_EN and DCO_EN driving vref_bias and the DCO on transistors, and the project's row preset_start_ck reads CK at the end of the start against the same codes on a settled bias (doc/dco.md, Start from off with the logic). With the bias wait CK runs within 0.24 % of those codes at tt, ss and ff (doc/dco.md, Start from off with the logic). The logic bench checks the wait in the preset start, and on a copy of the logic without it 6 of its checks failed.
