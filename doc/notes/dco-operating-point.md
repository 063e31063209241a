# DCO decks: operating point and stalls at the BIAS_EN node

## Symptom

About one DCO deck in 20 printed "singular matrix: check node ..." during gmin stepping (internal nodes such as n.xdco.xddlc.ni2#t, or a DAC switch gate). Source stepping then converged, but the warning alone stops `spice::run`. At ff (-40 C) some decks stopped before the first time point with "Transient op failed, timestep too small ... trouble with node bias_en". bench/vref_tb.tcl stopped with the same message near 0.1 ns at tt when BIAS_EN had only 1 fF on it.

## Cause

Newton does not converge on the full deck from its initial guess, and the gmin-stepping attempts that follow meet singular matrices before source stepping succeeds. The stalls follow a rejected time point on the lightly loaded BIAS_EN net, as in doc/notes/tdc-timestep.md.

## Fix

Every DCO deck and bench/vref_tb.tcl set `rshunt=1e10 gminsteps=0`. gminsteps=0 goes straight to source stepping, which converged on all 84 decks tried (14 bands at both fine ends, tt, ss and ff). The 10 GOhm shunts carry at most 74 pA a node, under 0.2 % of one fine LSB (about 40 nA). The DCO decks hold BIAS_EN at VDD from a source, because the bias is static in those runs. bench/vref_tb.tcl drives BIAS_EN through 1 kOhm with a 0.5 ns edge and 10 fF of route.

## Band 14, fine 0, at ff with the steered DAC

With the fine sources steered to VSS, the CI run's DCO bench at ff stopped at band 14, fine 0 with "Transient op failed, timestep too small" under both settings above. The same deck ran to its end with 1 GOhm shunts (`rshunt=1e9`, with and without gminsteps=0), as the loop decks use, so the DCO decks now try those two settings after the two above. 1 GOhm carries at most 0.74 nA a node, under 3 % of one fine LSB at ss.

A failed setting stops after its own stepping, without ngspice's transient operating point, which never converged these decks and cost up to 40 s a setting at ff (doc/notes/dco-transient-op-fallback.md).
