# Noise budget: the comparator's bias point

## Symptom

The first comparator .noise held V1 at VREF and let the operating point find the rest. On the cell of this branch it found X1 with a gain of 24 and Vn of 0.381 mV at tt. On the redrawn comparator of two latching halves (run in a scratch copy with the cells of the comparator and bias work), the same deck found no node of the cell that gained more than 0.78 from V1, and the estimate stopped.

## Cause

Both cells hold two states at any input below the trip, and a DC sweep of V1 alone at tt showed the trip 0.5 mV below VREF on this branch's cell and 0.2 mV above it on the redrawn one. At VREF the first cell was already past its trip, so the operating point that the solver found was a matter of chance. The redrawn cell, started from its own operating point, sat on the branch where its latching node is held and gains less than 1.

## Fix

A DC sweep now takes the cell along the cycle's own path: EN rises with both inputs low, the other input rises through its own trip and falls back to its level at the crossing, and the input under test ramps through VREF in 0.17 mV steps. The trip is the first step at which S, R or a node of the cell moves by more than a quarter of the supply. The noise is taken 5 mV below it, with every node set to the sweep's values there, and the run fails if S or R then leaves the sweep's branch. At 2 mV below the trip the first cell's operating point jumped to the other branch despite the node settings, which it no longer does at 5 mV. At tt this gives 0.457 mV (X1, gain 18.8) on this branch's cell and 0.501 mV (SB, gain 17.2) on the redrawn one, both from the same bench code.
