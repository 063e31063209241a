# Comparator noise: the operating point took the wrong state

## Symptom

The first .noise runs of the comparator reported a low-frequency gain of 0.004 from V1 to SL. The operating point had SL and RL both at 0.40 V and S at 0.35 V, whatever V1 was. A .nodeset of SL, or of every node from a transient just before the trip, made no difference.

## Cause

The cell holds more than one state at every V1 below the trip, and the operating point converged to the balance of the keeper and first inverter, which a transient never keeps. The nodeset values from a transient were not a DC solution, because the clearing NAND's output is dynamic, so Newton left them. The previous cell had a similar problem: with EN low its 2-fin NEQ cannot clear a latch that the solver has set, so its operating point sometimes had S high.

## Fix

bench/ddlc_tb.tcl finds the point in two runs. The first is a DC sweep of one source along a path: EN rises with V2 above VREF, which sets R and clears S in both cells, then V2 falls to ground, then V1 rises to its level. A DC sweep keeps the branch it starts on. The second run sets every node to the last point of the first with .nodeset, which is an exact DC solution, takes the operating point there and runs .noise. The trip decks also start with V2 above VREF for 1.5 ns.
