# Jitter: the comparator's path sweep stopped at ss

## Symptom

`tclsh bench/lawtick_tb.tcl model ss` on commit a52d46f printed no rj_ps: "the jitter estimate failed ... path.sp in noise/comparator_v1: Transient op failed, timestep too small". The log of the deck read "Timestep too small; vpath = 1.045: trouble with node xddlc.enb", so the DC sweep that takes the comparator along the cycle's path stopped at one 1 mV step, where EN had risen and V2 was moving through its own trip. The same deck had run in CI's run of commit 3cd264e. The comparator and dco_core are the same, and the bias levels that the deck takes from the DCO run at the lock code (VREF 0.2517 V, VBP 0.3006 V) had moved with the DCO stop cell in the dco level.

## Trace

The deck of that run, run alone at ss: as written it stops at the same step. With a 0.5 mV step, with 1 GOhm shunts instead of 10 GOhm, or with gmin at 1e-13, it runs to its end.

## Fix

jitter::comparator_vn sweeps again with a 0.5 mV and then a 0.25 mV step when a sweep stops, and prints the retry. The shunts and gmin of the later noise run stay as they were, and the sweep only finds the trip and the bias point below it. On the deck's own levels the retry at 0.5 mV gave Vn 0.512 mV for V1 at ss, against 0.513 mV in CI's run of commit 3cd264e.
