# Settling run: stall in the stretched period

## Symptom

With every wire load doubled (LAWTICK_WIRE_SCALE=2), the tworun bench's settling run at ss stopped with "Timestep too small". On commit 0852181 it stopped at 27.317 ns with every operating-point setting of loop::run_deck. On commit 51531f6, after the step windows and the step growth had changed (loop-settling-windows.md), it stopped at 25.344 ns with a step of 1.25e-22 s (`make wireload CORNERS=ss BENCHES=tworun LOOP=no REPORT=no`, 4,571 time points, 68 s of analysis). The normal run at ss does not stop.

## Where it stops

The same deck was rerun with every node saved, and it stopped at the same time. The run pauses at 23.5 ns and stretches reference edge 22 by 3.989 ns, from 25.0 to 28.989 ns, and the step bound's grid moves with it, so its windows lie at 24.989 and 26.989 ns. The reference has no edge at 25.0 ns, but the model's DIV does, and it reaches the TDC at 25.127 ns with CKREF low. Every sampler of the TDC is then open and loads its tap, so DIV takes 214 ps to run down the line's 18 stages (line0 at 25.141 ns, line18 at 25.341 ns). In a period where CKREF comes first and the samplers have closed, the same line takes 142 ps (21.141 to 21.283 ns).

The window after the edge at 24.989 ns ends at 25.289 ns, where the bound had grown to 5 ps. The last four stages switched after that, while the step grew to 10, 19 and 22 ps. The next step failed with line16 to line18 and the sense nodes of taps 13 and 14 moving by 0.3 to 0.44 V in it, and it never recovered. No node was stuck. Every node moved as it does in the other periods, and the stall came from the deck's window, not from the circuit. The stop at 27.317 ns on commit 0852181 is DIV's falling edge in the same stretched period.

DIV always reaches the TDC about 138 ps after the moved grid's edge in the stretched period, whatever the stretch. That is CKREF's delay through the reference buffer (84 ps at ss) plus the wanted skew on the stretched edge (53.7 ps), because the stretch is chosen so that DIV lands at that skew. With the line's 214 ps, its tail comes 352 ps after the edge at ss with doubled load, against the 300 ps window.

## Fix

The settling deck widens the window after every edge to 450 ps (loop::window_after_stretch) from the pause until half a period after the stretched edge, less the window's lead, and then sets it back to 300 ps. The bound's growth in the tail is unchanged, so it holds the step at 5.8 ps or less up to 341 ps after the edge. The transistor deck has no step bound and is not changed. The stop conditions of ngspice stay armed after they fire, so the deck deletes each one before it sets the next.

tests/loop_test.tcl runs a resistor deck with the reference source, a DIV pulse and the placed transient. It checks that the steps from 300 to 450 ps after an edge stay within the tail's growth from the pause to the restore, and that they grow past it before the pause and after the restore. Each check fails when the deck leaves out the widening or the restore.

The copy of the stalled deck with this change ran through the stretched period to the restore at 30.93 ns, where it was stopped, and the line's last stage switched at 25.340 ns and 27.343 ns, inside the wider windows. The whole tworun bench at ss with doubled wire load then ran to its end (`make wireload CORNERS=ss BENCHES=tworun LOOP=no REPORT=no`, commit d3cad2b). The settling run comes from the model with the product's TDC, reference buffer and logic, and the rest from the schematic:

| Figure | Doubled load | Limit |
|---|---|---|
| lock_drift_ps | 1.232 | at most 8 |
| lock_spread_ps | 1.714 | at most 60 |
| count_errors | 0 | at most 0 |
| sign_errors | 0 | at most 0 |
| model_error_pct | 7.27 | at most 20 |
| power_mw | 1.349 | at most 12 |

Its settling run took 28,785 time points (952 rejected) and 535 s of analysis, and the bench 1,807 s of CPU.

## Cost at normal load

The settling deck of `tclsh bench/lawtick_tb.tcl tworun ss` at normal load on commit 93c89e4 was run as written and again with the widening taken out, side by side on the shared machine. The wider windows added 69 time points to 28,720 (0.24 %) and 126 Newton iterations to 85,207. No rising edge of CKREF or DIV moved by more than 0.02 fs, so drift (0.094 ps) and spread (1.045 ps) are unchanged. The analysis times of the two runs (382 s and 468 s) differ by the machine's load, not by the deck. tests/loop_test.tcl took 0.65 s of CPU against 0.51 s before.
