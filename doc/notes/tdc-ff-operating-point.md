# TDC: no operating point at ff with SAMPLE_B

## Symptom

With SAMPLE_B driving the samplers (commit e105891), the calibration deck of bench/tdc_codes_tb.tcl at ff found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped with "Transient op failed, timestep too small" (`signoff sim signoff/lawtick.toml tdc_codes --corner ff`). The same deck with the cells of commit 99f050e converged at once, and the decks at tt and ss converged with the new cells.

## Cause

The cause is not fully traced. A scratch copy of the deck with the always-on pass gate of SAMPLE_B replaced by a 1 kOhm resistor failed in the same way, so that pass gate is not the cause. A scratch copy with 100 MOhm shunts in place of 1 GOhm also failed, as did one that gave a nodeset to the floating rails of every sampler's latch. A nodeset of the sampling clocks in their state with CKREF low (DELAY8, SAMPLE and SAMPLE_MATCH low, SAMPLE_N and SAMPLE_B high) converged through source stepping.

## Fix

Every deck that holds the TDC gives that nodeset, from spice::tdc_nodeset: bench/tdc_codes_tb.tcl, bench/tdc_tb.tcl, the model's TDC sweep and the settling and transistor decks of the loop. The sweep also guesses CKREF and DIV low and the node between the two stages of the divider's output stage high, because its operating point at ff failed through that stage without them. With these guesses the sweep converges at tt, ss and ff (`signoff sim signoff/lawtick.toml model --corner C`, commit fe6cafc). The transistor deck of the loop at ff failed in the same way with the clocks alone (`signoff sim signoff/lawtick.toml tworun --corner ff`, commit fe6cafc), and converges since commit d2063e9, which guesses CKREF, DIV and REF_IN low and the divider's output stage high beside them.
