# Bias bench: trapezoidal integration settled in a false state

## Symptom

With trap integration and a 0.1 ns step, the bias at ff (-40 C) never started: after BIAS_EN rose, the ladder tap LB sat at BIAS_EN minus 50 mV, and VREF stayed at VDD. The operating point of the same circuit with BIAS_EN high was correct (VREF 283 mV, LB 12 mV).

## Cause

The first step after the BIAS_EN edge converged to a point where the 16-fin ladder switch did not conduct. The same deck with gear integration, or with trap and a 10 ps step, was correct.

## Fix

bench/vref_tb.tcl holds the largest step at 10 ps, and the DCO decks at 2 ps. Gear is not used, because it stalled at ss and -40 C on the same deck.
