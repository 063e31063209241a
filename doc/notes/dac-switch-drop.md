# Fine DAC: unequal switch drops gave a systematic step at every carry

## Symptom

bench/dac_dnl_tb.tcl, run by hand and through `signoff sim signoff/lawtick.toml dac_dnl --corner ss` on the sources of the CI run that had printed -0.658 LSB at ss, gave a worst step of -0.7799 LSB at ss (seed 25, code 896), beyond the fine_dac_dnl row's -0.75, with -0.5586 at tt and -0.7457 at ff. The same sources with the dump switches of the steered DAC gave the same figures. Why the CI run had printed -0.658 at ss was not found: this machine gives the same figure on every run, with an empty HOME too.

At ss the steps were lopsided: the worst step down of each seed lay between -0.27 and -0.78 LSB, always at a carry of bit 5 or of a unary cell, while the worst step up lay between +0.01 and +0.32 LSB. The same bench with vt_mismatch = 0 gave -0.218 LSB at every carry of bit 5 and -0.211 at every unary carry at ss (-0.063 at tt, -0.032 at ff).

## Cause

The output switches were sized for leakage: one fin, 40 nm for bit 5 and doubled in length for each bit below, two fins of 40 nm for a unary cell. Their drops were not equal. A DC operating point at tt, band 14, IOUT at 0.45 V, every fine bit on, put the source drains at 471.9 mV for bit 5 and for a unary cell, 468.1 mV for bit 4, 466.3 mV for bit 3 and 464.7 mV for bit 0, so bit 5 and the unary cells dropped about 7 mV more than bit 0. At ss (0.665 V, 125 C) a fine source has only about 190 mV across it and is near the edge of saturation, so those 7 mV took about 0.7 % of the current of bit 5 and of each unary cell. With the steered DAC an off output switch has its source near IOUT's level and leaks under 1 fA, so the length ladder is no longer needed against leakage.

## Fix

Every output switch now carries 8 LSB for each fin of 20 nm: bit 5 has 4 fins and bit 4 2 fins at 20 nm, bit 3 one fin at 20 nm, bits 2 to 0 one fin at 40, 80 and 160 nm, and a unary cell 8 fins at 20 nm. The dump switches keep the old sizes, because they only hold an off source near IOUT's level. With vt_mismatch = 0 the worst step is now -0.004, -0.003 and -0.003 LSB at tt, ss and ff, and over the 32 seeds bench/dac_dnl_tb.tcl gives -0.5499 / -0.3848 / -0.7209 LSB (worst step down) and +0.6094 / +0.4319 / +0.7404 LSB (worst step up) at tt / ss / ff, run by hand on the schematic netlists. The larger switches add gate charge to each code change; the code-step run of notes/dac-switching-glitch.md was made again with them.
