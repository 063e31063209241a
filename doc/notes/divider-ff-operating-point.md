# Divider and gate benches: no operating point at ff

## Symptom

At ff (0.735 V, -40 C) both bench/divider_tb.tcl and bench/gate_tb.tcl stopped before the transient with "Transient op failed, timestep too small". Gmin stepping and source stepping failed first, and the last node voltages were NaN. The same decks found their operating point at -30 C and above.

## Cause

At -40 C the leakage currents that set the stacked internal nodes of the flops and complex gates are a few fA, and Newton does not meet the default relative tolerance on them. A .nodeset taken from a converged solution, more iterations (itl1), more gmin or source steps, gmin itself and abstol did not help. A relative tolerance of 1e-2 converged.

## Fix

Each bench first runs a short deck that finds the stopped state (CK low, reset asserted) with reltol = 0.01 and writes its node voltages with wrnodev. The transient deck includes them as .ic and starts with uic at the default tolerances. This is done at every corner. The divider's two runs hold the same sources at time 0, so they share one such deck.

The nodes jump at the first time point after uic (CK read 0.48 V instead of 0, and GATE_EN 0.11 V instead of 0.70 V), because the FinFET charges are not started from the .ic voltages. Every node is driven while the reset is asserted, so the circuit settles within about 20 ps, and both benches ignore the first 0.5 ns, well before DCO_EN or DIV_RSTB rises. This start no longer shows the effect of leakage over a long stop on an undriven node. That check now rests on the operating point at reltol = 0.01.
