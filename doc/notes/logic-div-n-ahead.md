# DIV_N ahead of the codes

A preset ratio change from N = 6 to 12 switched the band and fine codes to 3.0 GHz on the rising edge that leaves the stop state, while DIV_N followed on the falling edge 2 ns later. The divider then counted the new frequency with the old ratio, and its next DIV rising edge came about 2 ns after the codes, just where DIV_N changed two bits and the ratio latches closed. A cold start at N = 6 had the same order on the way from band search to acquisition, where the codes took the preload and DIV_N went from 12 to 6 half a cycle later at an arbitrary phase of DIV.

Two fixes were weighed. Moving DIV_N into the last stop cycle, ahead of the codes, is enough in lock, where DIV's rising edge sits on CKREF's and the falling edge is 2 ns from the latches. Out of lock DIV's phase is arbitrary, so a reordered DIV_N can still land on the latches closing. The logic now does both in one rule. Whenever DIV_N changes while the divider runs, DIV_RSTB is low for one reference cycle from the falling edge on which DIV_N moves, and a change out of the stop state moves DIV_N in its last cycle, so the codes move on the rising edge inside the reset. Band search to acquisition at a ratio other than 12 passes one stop cycle to get the same order. DIV_RSTB is the AND of the old rising-edge flop and a falling-edge flop, so a cold start and a preset start release the divider exactly as before.

The logic bench's plant used to restart DIV N DCO cycles after a release read on a rising edge, which put DIV back on CKREF's edge. It now reads DIV_RSTB after both edges of CKREF and raises DIV one DCO cycle after a release, as the divider does within 0.5 to 1.5 CK periods. With the release on CKREF's falling edge the loop relocks from DIV 1.3 to 1.7 ns early, so a preset ratio change from 12 to 6 locks 336 cycles after the gate closes instead of 98, and from 6 to 12 in 370 instead of 381. A preset start locks on cycle 171 instead of 93. Every cold start of the bench still locks, in 11.4 to 14.8 us.

The bench's check follows every DIV_N change on a running divider. On a copy of the logic with DIV_N moved back to the edge that changes the codes, 28 of 29 changes came after the codes and 3 checks failed. On a copy without the reset pulse, all 29 changes met a running divider and 3 checks failed.

The divider bench's stepped run adds 415 to 446 s of CPU a corner (commit 12a844e), about 22 minutes over the three corners of CI, which is already over its CPU budget (signoff/pending, ci_cpu_budget). The model bench at tt on commit b9659b1 (`tclsh bench/lawtick_tb.tcl model tt`) relocked in 10.37 us to N = 6 and 11.85 us back to N = 12, with 0 runts and 0 edges before lock. It was not run at ss or ff.
