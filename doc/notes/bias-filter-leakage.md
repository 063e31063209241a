# Bias filter: DC currents into VBP through 5 MOhm

## Symptom

The first VBP filter (commit 1315955) had NMB1 on VBPI, ahead of RF, so VBP's only DC path was RF. Two runs went wrong.

With NOFF, the PMOS that pulls VBP to VDD while BIAS_EN is low, still on VBP, a DC operating point of vref_bias with the idac at band 11, fine 493 (IOUT held at 0.45 V) and a ddlc on VBP gave VBP 0.8 mV above VBPI at tt but 52.7 mV at ss (125 C, 0.665 V), and the charging current fell from 82.6 uA (the cells without the filter) to 55.4 uA there.

With NOFF moved to VBPI, the DCO bench at ff (`signoff sim signoff/lawtick.toml dco --corner ff`) gave a least band overlap of 70.6 %, against 87.3 % before. Band 29 ran faster than band 30 at both fine ends (6.161 against 6.068 GHz at fine 0, 7.399 against 7.256 GHz at fine 1023).

## Cause

Any DC current into VBP sets its voltage through 5 MOhm. NOFF is off with its gate at VDD, but it has VDD - VBP (about 0.36 V) across it, and at 125 C its subthreshold current is some nanoamperes. In the DCO bench, 10 of the 67 decks at ff fell back to 1 GOhm shunts on every node (rshunt=1e9, doc/notes/dco-operating-point.md), among them band 29. Such a shunt draws about 0.34 nA from VBP, and an operating point at ff, band 31, with that setting put VBP 4.3 mV below VBPI, several percent of current. The amplifier's low output impedance had absorbed both before.

## Fix

NMB1 now takes its gate from VBP, behind RF, so the RC is the bias loop's dominant pole and the loop sets VBP itself: a DC current into VBP only moves VBPI. At ff, band 29, fine 1023 (DC operating points of the DCO deck), VBP is 344.09 mV with 10 GOhm shunts and 344.05 mV with 1 GOhm, while VBPI moves from 344.50 to 348.41 mV. NOFF stays on VBPI, and the PMOS half of the bypass (NBYPP, gate on the timer node) takes VBP up to VDD with it while BIAS_EN is low. These operating points were run by hand on the netlists of each commit and not kept as a bench.
