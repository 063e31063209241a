# Fine DAC: switch leakage at 125 C

## Symptom

A first version of the 10-bit DAC had 5 binary bits and 31 unary cells of 32 LSB, with each cell switched by PMOS of 6 fins at the minimum length. bench/dac_dnl_tb.tcl at ss (125 C, 0.665 V) gave DNL from -1.40 to +1.25 LSB over 32 seeds, against -0.47 to +0.48 LSB at tt.

## Cause

An off cell still passes the leakage of its switch into IOUT, because the switch has its gate at VDD and its source near VDD. At ss and 125 C that was 61 nA a cell, about 2 LSB, while the five binary switches together leaked far less. At each unary carry the new cell stops leaking and the binary bits start, so the difference appears as DNL.

## Fix

The switches are at twice the minimum length or more, and their leakage is balanced at each carry. A unary cell of 64 LSB has 2 fins at 40 nm. Bit 5 has 1 fin at 40 nm, and each bit below it doubles the length, so every switch drops about the same voltage at its current and the bits below any carry leak about as much as the bit above it. bench/dac_dnl_tb.tcl ss now gives -0.61 to +0.20 LSB.
