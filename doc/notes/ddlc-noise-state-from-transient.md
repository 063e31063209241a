# Comparator noise step: no operating point with S low

## Symptom

With 0.25 kOhm latch resistors, `make ddlc` stopped at its noise step at tt. Gmin and source stepping found an operating point with S at 0.70 V. The DC sweep along the cycle's path (EN rising with V2 above VREF, then V2 to ground, then V1 up to 2 mV below the trip) failed at EN = 0.97 VDD with "Transient op failed, timestep too small", after every gmin and source stepping fallback. At ff (-40 C) a DC sweep that held EN high from the start found no first point at all, and neither did an operating point with V1 and V2 at their levels.

## Cause

The cell holds both S states at a V1 just below the trip, and stepping picks the wrong one. A DC sweep can follow a branch only while the branch exists, and the state that the old path assumed (R set, S clear) ends below the trip. A short transient along the same path shows why: R falls at 3.98 ns at tt, while V1 is still below the trip, because the R half's clearing NAND has SL on one gate, and once SL nears its trip level the NAND's output, which nothing holds while R is high, discharges and clears RL. Just below the trip the cell therefore sits with S and R both low. In a DC sweep the same change is a jump of the solution, which Newton cannot follow.

## Fix

The noise step now finds the state by transient, with no change to the cell. The transient starts from the operating point with EN low, which converges at every corner because every latch node is forced then, and takes the path above in 4 ns. It holds V1 at its level until 20 ns. Every node at the last point goes into a .nodeset for the operating point of the .noise run, which then converges to the DC solution next to it. The bench fails if S is above 10 % of VDD there, and it prints R's level with the noise. The stepping and DC sweep ways were taken out.
