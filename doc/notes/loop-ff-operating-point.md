# Whole transistor deck: no operating point at ff with the section IV comparator

## Symptom

In the CI run of commit dbe2175 the tworun bench stopped at ff when its transistor run began: "Transient op failed, timestep too small" with both operating-point settings that loop::run_deck tried (1 GOhm from every node to ground, by source stepping and then by gmin stepping). lock_drift, lock_spread, lock_count, lock_sign and model_agreement had no figure at ff. At tt and ss the same deck converged, and decks built with the previous comparator converged at ff.

## What was tried

On the deck of that run (build/work/tworun/ff/transistor/closed/loop.sp, commit 9e2892b), with the transient replaced by an operating point:

| Change | Result at ff |
|---|---|
| as written, 1 GOhm, gmin then source stepping | gmin and source stepping fail, then the transient operating point; 234 s of CPU |
| .nodeset of the comparator's nodes in their state with EN low (SL, SB, S low; RL, R high; GR, PS, PR low; YS, YR, ENB high) | fails the same way |
| the same, and DCO_EN at 0 | fails the same way |
| 10 MOhm | fails the same way |
| 100 MOhm | source stepping completes |
| the same deck at tt with 1 GOhm | source stepping completes in 20 s |

At the operating point the logic is in reset, so DCO_EN and every code input are low and the comparator sits in its state with EN low. The solver's warnings name nodes all over the deck (the TDC's sense amplifiers, the output gate's and divider's flops, the DAC and the comparator's mirror), so the comparator is not the only node that source stepping meets near a balance; it is the one whose change tipped the deck at ff. The earlier record that a 10 MOhm shunt helped came from a different test deck and did not hold here.

## Fix

loop::run_deck tries 100 MOhm by source stepping after 1 GOhm by source stepping fails. The bench prints the setting that each run's operating point took. On commit 6395141 the whole transistor deck at ff converged that way and ran to the end (`tclsh bench/lawtick_tb.tcl tworun ff`: drift 0.021 ps, spread 3.089 ps, 0 count and 0 sign errors, model against transistors 4.10 %, 1630 s of CPU). 100 MOhm to ground draws 7 nA from a node at 0.735 V. The smallest dynamic nodes of the deck hold about 1 fF and are refreshed every CK period (333 ps), where 7 nA moves them by about 2 mV, and the timing capacitors charge with about 100 uA, so the shunt is expected to move the measured edges by far less than a TDC step; that was estimated, not checked by a run at tt with 100 MOhm.

## Again with the CK latch

With the set-reset latch that CK now comes from (commit 8aac8ec, doc/notes/duty-ck-from-s.md), the deck at ff failed with every setting again, 1 GOhm and 100 MOhm, source and gmin stepping, all with KLU. On that deck's operating point alone:

| Change | Result at ff |
|---|---|
| KLU, 10 MOhm | fails |
| KLU, 100 MOhm, .nodeset of the latch (Q low, QB high) and CK | fails |
| KLU, 100 MOhm, gear | fails |
| KLU, 1 GOhm, Q held at 0 V by an initial condition | converges |
| KLU, 100 MOhm, Q held at 0 V by an initial condition | fails |
| default solver (Sparse 1.3), 1 GOhm | converges |
| default solver, 100 MOhm | converges, and the transient starts |
| KLU, 1 GOhm, the same deck at tt and at ss | converges |

The linear solver, not the shunt, decides it here. The two solvers choose and reuse their pivots differently; why KLU's Newton steps fail on this deck was not found. Each setting of loop::run_deck now names the solver: KLU with 1 GOhm first, then the default solver with 1 GOhm, then both with 100 MOhm, then gmin stepping. tt and ss keep KLU with 1 GOhm, as before. A run on the default solver takes about a fifth longer (notes/loop-cpu.md).
