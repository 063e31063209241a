# Fine DAC DNL bench: operating point at every code

## Symptom

A DC sweep of one code voltage, split into the ten FINE inputs by B sources, needed gmin stepping at every code, about 0.4 s a code, and with the DCO decks' `gminsteps=0` it stopped with "Transient op failed, timestep too small". Sweeping a few hundred codes over 32 seeds would have taken hours.

## Cause

Each new code flips decoder and switch-driver outputs by the full supply at once, and Newton does not converge from the previous code's solution, so every point starts the stepping over.

## Fix

bench/dac_dnl_tb.tcl holds the drain, which makes the fine cells independent of each other. It takes two operating points a seed, at codes 0 and 1023, reads every fine source's current in both, and builds the output at any code as the output at code 0 plus, for each cell that the code turns on, its current on less its leakage off. The sum of all cells must match the change of the output from code 0 to 1023 within 1 %, or the seed fails. A one-off nominal check at tt against full operating points at 60 codes (both sides of every unary carry and of every bit-5 carry) differed by a smooth bow of at most 0.61 LSB near mid-code, which is zero at both ends by construction, and by under 0.01 LSB from one code to the next. The bow comes from the cells moving VBPF slightly through gate leakage, so it shifts the INL but not the DNL. The same check confirmed that the decoder turns on the right cells at every carry.

The two operating points are now two decks a seed, each started from a nominal operating point at its code through .nodeset, because the error of a stepped operating point moved a seed's DNL by up to 0.4 LSB at ff (doc/notes/dac-dnl-crossing.md).
