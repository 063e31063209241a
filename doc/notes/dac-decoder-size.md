# Fine DAC: decoder size and DCO bench time

## Symptom

With 31 unary cells, each with its own static decode gate, the idac held 312 transistors, and one DCO transient at band 0 took 51 s of CPU (4618 time points at the 2 ps step), against a few seconds for the 8-bit cut. The DCO bench of 67 runs would have taken about 40 minutes a corner, well over its sign-off allowance.

A second version drove PMOS switch networks in the cells' current paths straight from the row and column signals (194 transistors). The cells then passed their current through one, two in parallel or two in series switches depending on the code, and the source currents moved by up to 0.55 % of a cell (0.17 LSB) with the path.

## Cause

Every transistor of the decoder is evaluated at every time point of every DCO run, although it is static there. The BSIM-CMG model costs about the same for a logic device as for a source. The switch networks changed the drop in series with each source, and the 5.12 um fine devices have a finite output resistance (gds/Id near 0.4 /V at tt).

## Fix

The upper four bits are unary (15 cells of 64 LSB) with one gate a cell and a single switch, and the lower six bits are binary, which brings the idac to 172 transistors and a band-0 run to about 17 s. The price is matching: the DNL at a unary carry involves 127 fins instead of 63, so the worst DNL over 32 seeds is about 1.4 times that of the 5-bit version (bench/dac_dnl_tb.tcl tt gave -0.39 LSB with 31 cells and -0.56 LSB with 15).
