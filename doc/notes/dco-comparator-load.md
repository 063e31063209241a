# DCO comparator fired early at ss and 125 C

## Symptom

With 8-fin NMOS loads in the comparators, the DCO ran faster than its ideal frequency at ss (125 C): the fitted Td was negative (-30 to -64 ps) and the timing capacitors peaked at 0.20 to 0.23 V against a VREF of 0.25 V. The same netlist was correct at tt, ff and ss at -40 C.

## Cause

At ss and 125 C the 8-fin diode (NA1) needed about 0.45 V of gate drive for 100 uA. Its drain, A1, then came up to the source of the input device NI1 (T1, about 0.5 V), which left NI1 in triode. NI1 passed less than its share of the tail, the mirror NS1 copied less, and X1 rose while V1 was still 40 mV below VREF.

## Fix

The loads are 24 fins (about 4 uA a fin at the switching point), which keeps A1 near 0.3 V at ss and 125 C. The capacitors now peak above VREF at every corner, and Td is positive everywhere (see doc/dco.md).
