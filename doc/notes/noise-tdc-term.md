# Noise budget: a TDC term below zero

## Symptom

The first budget took the TDC's share as the difference between the quantised loop and the same loop with a linear TDC, both simulated with the DCO's noise from the same seed. At tt (tau 6.25 ps) the quantised loop read 11.64 ps and the linear one 11.94 ps, so the TDC's share came out as the square root of a negative number. Seeds 2 and 3 gave the same sign.

## Cause

The model bench's TDC run reads code 8 over 5 ps and code 6 over 10 ps, against a fitted tau of 6.25 ps. Around lock the quantised TDC therefore has more gain than the linear one, which widens the loop and suppresses more of the DCO's noise, which dominates. The difference of two totals mixes that change of loop gain with the TDC's own error.

## Fix

The budget now records the quantised TDC's error against a linear TDC through the centre of code 8 at every cycle, and takes its spectrum through the loop's low-pass, as an error on the DIV edge would be. The term is never negative. It reads 1.09 ps at tt (`make model CORNER=tt` at commit 3b38ce1). On the same tt input with tau doubled and the DCO's noise cut to a comparator of 0.1 mV alone, where the TDC acts as a dead zone, it reads 1.75 ps (a scratch run of the budget). The quantised loop's own total is still printed (rj_loop_sim_ps) beside the linear simulation (rj_dco_sim_ps) as a check.
