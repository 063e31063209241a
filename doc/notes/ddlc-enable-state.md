# Comparator: state and operating point with EN low

## Symptom

The first DCO decks with the section IV comparator gave no CK edge: at the operating point the R-side latching node (RL) sat at 0.42 V instead of VDD, and it fell as soon as EN rose. Later, with 2-fin and 8-fin enable devices, four of nine DCO decks at ff stopped before the first time point with "Transient op failed, timestep too small", under every operating-point setting that the DCO decks try. The DCO bench's tail deck, with both inputs at VREF, failed the same way at ss.

## Cause

The clearing NAND is dynamic: while its precharge device is off and its stack is open, nothing sets its output, and at the operating point the solver left it low, so the pull-down on RL fought the enable device. The enable devices were also too weak to decide the latches outright, so source stepping met the regenerative loops near their balance. With both inputs at VREF, both halves sit exactly at their balance.

## Fix

A 1-fin PMOS on each NAND output (NCSE, NCRE) precharges it while EN is low. The enable devices force the state on their own: NES (8 fins) clears SL, NEG (16 fins) turns the R-side mirror off and NER (16 fins) sets RL. The DCO decks then converged at 16 codes at ff and 7 codes at ss spread over the bands, and at every code of the DCO bench at tt, ss and ff. The tail deck holds EN low (dco::tail_headroom), which sets both latches and leaves the tails as they are.
