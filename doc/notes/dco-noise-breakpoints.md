# DCO noise transient: breakpoints of the noise sources

## Symptom

A short run of the DCO noise transient at tt (62 periods, 27.8 ns, maximum step 1.666 ps) wrote 26664 time points where 200 steps a cycle give about 16700, and took 198 s of CPU with the noise and 158 s with the sources at zero. The runs of 1000 periods then took 2142 s of CPU at tt and 1835 s at ss.

## Cause

Every point of a PWL source is a breakpoint. After each breakpoint ngspice cuts the integration order to one and the step to a tenth of the last one, and the step then doubles back up to its limit. With a sample every 8.33 ps (five steps) each sample interval held eight time points instead of five.

## Fix

The sample interval is a whole number of maximum steps, and the source is made flat only to four times the comparator's noise band (8.33 ps at tt, 15.0 ps at ss) rather than sampled at every step. The noiseless repeat keeps the same sources at zero, so that its time points fall exactly where the noisy run's do (both short runs wrote 26664 points), and its floor is measured on the same grid. The floor is a small term taken off in power, so it runs for 300 periods against the noisy run's 1005.
