# Comparator tripped below VREF

## Symptom

With M5 driven from the latching node itself, as in the figure of the oscillator paper, a slow ramp (10 mV/ns) tripped the V1 half 11 mV below VREF at tt and 23 mV below at ss (125 C). In the DCO the low bands ran faster than their ideal frequency (Td of -32 ps at band 0, fine 0, tt). Making the mirror 56 fins against the diode's 48 brought the trip to -2.0 mV at tt, but it stayed at -9.8 mV at ss and -0.7 mV at ff, and it added 15 ps to Td at 3.0 GHz.

## Cause

The input pair and the mirror have an intrinsic gain of only about 5 at these lengths, so SL leaves ground well before the currents balance. M5 begins to conduct in weak inversion while SL is still near 0.2 V, and once its current through R times the gain from the mirror gate to SL exceeds one, the node latches. The trip therefore falls where SL reaches that level, below the balance point, by an amount that moves with temperature and process. A trip that moves with temperature moves the frequency with it, which the fine code must absorb after lock.

## Fix

M5's gate is driven from the buffered output (S for the V1 half, R for the V2 half), after the first inverter has switched near 0.3 V. Before that the half is a plain differential stage with a 1:1 mirror. In the draw of the time the slow-ramp trip moved to 1.4 mV above VREF at tt and 3.3 mV above at ss. The final cell trips 1.6 and 1.7 mV above VREF at tt (trip_v1_mv and trip_v2_mv of bench/ddlc_tb.tcl).
