# Operating points at ss and -40 C

## Symptom

At the ss_cold crossing (ss models, 0.665 V, -40 C) the duty bench's nominal currents deck found no operating point with any of its four settings, and each failed setting went on into ngspice's transient operating point, which ground for minutes and then stopped with "Transient op failed, timestep too small". The DCO bench had stopped the same way at band 14, fine 0 (make crossings, commit 2515196). On commit 51531f6 the DCO deck at band 14, fine 0 converges with its third setting, and the one at band 0, fine 0 only with its fourth.

## Cause

Source stepping stalls near 12 % of the supply. The last iterations of a failed run at band 0, fine 0 hold VDD at 81 mV, where every device at -40 C is deep in weak inversion and the largest changes between iterations (about 20 uV) sit on the stacked inner nodes of the CK latch (QP), the comparator's clearing NAND (ZS) and the DAC's unit cells. With the bias replaced by ideal sources the DCO alone fails the same way, and vref_bias alone converges at once, so the bias is not the cause. A nodeset of the latches' known states with DCO_EN low, with or without the bias's own solution, did not help.

## Fix

With 100 MOhm shunts on every node (`rshunt=1e8 gminsteps=0`) the same circuit converges in about 1.4 s. That solution moves VBP by 0.18 % (263.95 against 264.42 mV), so it serves only as a start. Given as .nodeset lines, it lets the deck's own setting (10 GOhm shunts) converge at once, with no stepping, to VREF and VBP within 1 uV of the bias alone.

At tt, -40 C and 0.665 V the base code of the duty bench (every DAC source off) found no operating point even with 100 MOhm shunts. 10 MOhm converged it in 1.3 s, and its solution as a nodeset let the 1 GOhm setting converge in 0.06 s, so the rough step tries 100 MOhm and then 10 MOhm.

bench/lib/op.tcl holds the step (op::rough_nodeset). The DCO and start-up benches take it when every setting fails (op::rough_fallback). The duty bench's decks without a nodeset take it after their first setting, because each further failed setting cost about 11 s of CPU there, and keep the other settings for a deck whose rough solution fails. Where the duty bench's nominal currents deck still fails after the rough start at the base code, because each altered operating point starts again without a guess, every code is solved on its own with low shunts and then run as one deck a code from that solution, as the seeds are. The duty decks also turn ngspice's transient operating point off (`optran` with a step of 0), as the DCO decks do (doc/notes/dco-transient-op-fallback.md), so a failed setting gives up after its own stepping.

## Result

`tclsh bench/duty_tb.tcl -nominal ss_cold` on commit 2e45b07 ran to its end in 135 s of CPU, with the currents deck taking the rough start. The start-up bench at ss_cold, forced onto the rough start by allowing only the first setting, gave 0.7955 GHz at band 0, fine 0, against 0.7954 GHz from the fourth setting.
