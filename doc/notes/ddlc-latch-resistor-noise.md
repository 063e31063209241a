# Comparator: the latch resistor's noise led the jitter at ss

## Symptom

The model bench's jitter estimate at ss (`tclsh bench/lawtick_tb.tcl model ss`, commit ad5328b) gave 9.75 ps, of which the comparator gave 8.80 ps from a Vn of 0.727 mV at SB. A contributor summary of the same .noise deck put 100 of the 181 mV² of output noise on the latch resistor RFS, more than the input pair, the diode and the mirror together.

## Cause

RFS (1.5 kOhm times res_factor) joins the diode NA1 to the gate of the mirror NMS, and no current flows in it while S is low. Its thermal noise is then a voltage in series with the mirror's gate, which NMS turns into a current on SL with its full gm. In power, the resistor's share against the mirror's own channel noise is about gm R over gamma, which at 1.5 kOhm is well above 1 (100 against 22 mV² in the summary).

## Fix

RFS and RFR are 0.25 kOhm times res_factor, and NFS and NFR have 48 fins instead of 16 so that they still hold the mirror's gate low against the smaller resistor. The smaller RC also shortened Td at the code nearest 3.0 GHz from 55.9 to 49.2 ps at tt, and this was spent on 2 fF at SB and RB, which band-limit the first inverter's output. Vn at ss fell to 0.513 mV and the estimate to 7.65 ps on commit 9edead3 (doc/notes/ddlc-section-iv.md). Below 0.25 kOhm the trip moved by 5 mV and the gain at SB fell, so Vn rose again.
