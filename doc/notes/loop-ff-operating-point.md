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

## KLU again, with a guess of the bias

In CI's run of commit 87ff660 the transistor run at ff went through five settings before the default solver with gmin stepping found its operating point, and its transient took 1076 s against 975 s at tt with KLU. On an operating-point copy of that deck (build/signoff/lawtick/spec/tworun/ff/tworun/transistor/closed/loop.sp):

| Change | Result at ff |
|---|---|
| KLU, 1 GOhm, source stepping | fails, then grinds in the transient operating point |
| default solver, 1 GOhm, source stepping | fails the same way |
| default solver, 1 GOhm, gmin then source stepping | converges, 36 s |
| KLU, every node guessed from the operating point at tt (710 nodes) | converges at once, 12 iterations |
| KLU, the TDC's nodes alone, or the latches alone (retime flops, sense amplifiers, divider latches) | fails |
| KLU, the DCO's, the divider's or the output gate's nodes alone | fails |
| KLU, the bias's 11 nodes | converges by source stepping |
| KLU, VREF alone, or VREF and the bias amplifier's input X | converges by source stepping, 466 iterations, 3.7 s |
| KLU, X alone, or VBP and VBPI | fails |

VREF is the tap of the bias's resistor divider on its 2 pF capacitor, and the bias amplifier regulates X to it. The solver's warnings named the TDC's sense amplifiers and retime flops, which were not the nodes that decided it. With the guess the operating point is the default solver's: no node of the deck differs by more than 0.06 mV.

The whole transistor deck now guesses VREF and X at the divider's share of the supply (26.25k of 70k, loop::bias_nodeset), and KLU with 1 GOhm, the first setting of loop::run_deck, finds the operating point at ff as at tt and ss. The default solver stays in the list of settings for a deck that KLU still misses.

`signoff sim signoff/lawtick.toml tworun --corner ff` on commit 92b0da3 took the operating point with the first setting and ran the transistor deck on KLU in 133,627 transient iterations against 133,620 on the default solver in CI's run of commit 87ff660. DIV's edges moved by 0.06 to 0.22 ps from the first clean edge on. The same deck with the guess on the default solver, run to 35.5 ns, put every DIV edge within 0.023 ps of CI's and set the same stretch (195.997 ps, against 196.017 ps on KLU), so the linear solver of the transient, not the operating point, moves the edges by that much. The offset while held moved from 0.848 to 0.866 MHz, and with it the model agreement from 6.26 to 5.75 %. Count and sign errors, power, drift and spread did not change (doc/loop.md, cost of the tworun bench).

## With the DCO's stop flop

With the stop cell (dco_stop and its sync_flop, doc/outgate.md, Stopping) and the comparator that cleared from SL and RL, the whole transistor deck at ff found no operating point with any of its six settings (`tclsh bench/lawtick_tb.tcl tworun ff` on commit 42fd973: "Transient op failed, timestep too small" each time), where the deck without the stop cell had converged by source stepping. On operating-point copies of that deck, in a scratch folder that was not kept:

| Change | Result at ff |
|---|---|
| as written, each of the six settings | fails |
| .nodeset of STOPQ and RUN low, and of RUN and the flop's output high | fails |
| STOPQ held at 0 V | fails |
| plain op, gmin then source stepping, 100 MOhm shunts | fails |
| plain op, gmin then source stepping, 10 MOhm or 1 MOhm shunts | dynamic and true gmin stepping fail, source stepping completes |

So the flop in the stop path is what source stepping met, and a shunt of 10 MOhm or less carried it through. loop::run_deck therefore falls back, after its six settings fail, to op::rough_nodeset with stepping "all" (a plain op with gmin then source stepping) at 100 MOhm and then 10 MOhm, and retries its first two settings with that solution as a nodeset. The bench counts such a start as rough in its fallback line.

With the decided clearing in the comparator (doc/notes/ddlc-decided-clearing.md), the same deck at ff found its operating point with the first setting, KLU and 1 GOhm, in CI's run of commit f6a0946. That comparator was taken out again, and `tclsh bench/lawtick_tb.tcl tworun ff` on commit a52d46f went through the fallback: the rough solution converged at 10 MOhm by source stepping, but both retries with it as a nodeset failed as before, because ngspice drops a nodeset after its first iterations and source stepping then meets the flop again. On a copy of that deck run for 1 ns (schematic):

| Start | Result at ff |
|---|---|
| every node of the rough solution held by .ic while the operating point is found | converges at once, 14 s for 1 ns |
| RUN, the divider's run node and the 19 nodes of dco_stop and its flop held by .ic, the rest free, default solver | source stepping completes, 30 s for 1 ns |
| the same without the divider's run node, KLU and then the default solver (`tclsh bench/lawtick_tb.tcl tworun ff` on commit 197a99c) | both fail |

Holding the whole rough solution would start the transient with the shunts' error in every node, the bias's filtered nodes included, so the fallback holds only the nodes of the flops whose state is free with DCO_EN low, the DCO's stop flop and the divider's run flop (loop::held_lines), and lets the rest of the deck find its own operating point, with the default solver first. The .ic values are released when the transient starts.
