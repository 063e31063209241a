# Comparator: clearing that raced its own latch

## Symptom

With 1 pF on IOUT the DCO stopped at band 0, fine 0 at tt, with one CK edge in 7.8 ns (doc/notes/dco-fine-steps-in-situ.md). A probe of the same deck showed V1 stopped 4 mV below VREF, SL resting at 0.27 V, below the first inverter's trip of 0.35 V, and both steering switches off.

## Cause

The clearing NAND that pulls RL low took its trigger from SL itself (NCRA). Its output is dynamic and nothing holds it while R is high, so a slow ramp let it discharge while SL was still only about 0.1 to 0.3 V. A DC sweep of the NAND alone at tt, with its precharge off and 1 GOhm to VDD in its place, moved its output at SL = 0.08 V. RL was cleared and R fell before S rose. R's fall turned NST1 off and pulled V1 back below VREF through its gate, so SL settled below the trip and S never rose. Without the capacitor, IOUT's jump while both switches are open pushed V1 past VREF before NST1 was off, and that push completed every latch. The circuit had no margin of its own for this, and the margin shrank with slower ramps and with more cells on.

## Attempts

Each was run on scratch copies of the comparator's netlist with `dco::measure_code` at tt, band 0 fine 0 and band 12 fine 462, with and without 1 pF on IOUT (schematic netlists with wire load).

| Comparator | band 12, fine 462, no capacitor | band 0, fine 0, no capacitor | band 12, fine 462, 1 pF | band 0, fine 0, 1 pF |
|---|---|---|---|---|
| as drawn (NCRA from SL) | 3.0133 GHz, Td 59.1 ps | 0.9980 GHz, Td -17.4 ps | runs | stops after one edge |
| A: NCRA from S and NCSA from R | | | stops after one edge | stops after one edge |
| B: 1-fin keepers on YR and YS | 2.8821 GHz, Td 68.2 ps | 0.9673 GHz, Td 13.6 ps | 2.9063 GHz | 0.9644 GHz |
| C: NCRA from S and NCSA from R, with an order latch | 2.5327 GHz, Td 101.0 ps | 0.9116 GHz, Td 76.9 ps | 2.5872 GHz | 0.9280 GHz |
| D: NCRA from SD and NCSA from RD, with an order latch | 2.8390 GHz, Td 71.4 ps | 0.9914 GHz, Td -10.1 ps | 2.9020 GHz | 1.0335 GHz |

A fails by design. With S and R both high during the overlap, the two NANDs see the same inputs, NAND(S, R), so both fire and both halves are cleared. B runs, but a DC sweep of the NAND with its keeper puts its trip at 0.22 to 0.29 V of SL at tt, ss, ff and ff_hot, below the first inverter's trip of 0.31 to 0.37 V, so the order is left to timing. A 2-fin keeper moved the trip to 0.57 to 0.65 V, above the 0.47 V at which SL rests once latched, and at ff it never tripped within the supply.

## Fix tried

D was kept at first, and taken out later (see Taken out again). A light inverter after each first inverter gives SD and RD, a decided copy of S and R that does not wait for the 56 fins of switch gates. NCRA takes SD and NCSA takes RD, so a half is cleared only after the other half's first inverter has switched and S (or R) is on its way, and from then on NFS holds the half whatever V1 does. Taking the trigger from decided nodes alone would clear both halves during the overlap, as in A, so a set-reset latch of two NAND gates on S and R (OS and OR) records which output fell last, and each clearing stack carries a third device (NCRC from OS, NCSC from OR). OS can only fall after R has fallen, and OR only after S has fallen, so the lock never races the clearing.

The cost in Td at tt is about 12 ps a cycle at band 12, fine 462 (59.1 to 71.4 ps) and about 7 ps at band 0, fine 0, both without the capacitor on IOUT, because RL and SL are now cleared about two gate delays later. The stall bench (bench/dco_stall_tb.tcl, `make stall`) checks the start and run of bands 0 to 2 at three fine codes with up to 1 pF added on IOUT, and 32 mismatch seeds at band 0, fine 0 (doc/dco.md).

## Taken out again

D went into the product with the DCO stop flop, first with 1 pF on IOUT and then without it (doc/notes/dco-iout-capacitor-duty.md). Without the capacitor, on commit a07e869 plus the two commits that followed (schematic):

- `tclsh bench/dco_tb.tcl tt`: range 0.984 to 4.739 GHz, overlap 87.25 %, Td 69.4 ps, the 3.0 GHz code at band 14, fine 449.5, and fine_carry_dnl -3.359 LSB into 448, against -3.07 with the earlier comparator.
- `tclsh bench/lawtick_tb.tcl model ss`: the fine code's margin under drift fell to 0 codes. From a lock at ss, 125 C and 0.665 V (band 23, fine 535), the drift to -40 C and 0.735 V raised the frequency by 258.9 MHz, 518 codes, past the top of the fine range, and the loop lost lock once (drift_lock_losses 1). With the earlier comparator the same row read 161 codes at ss in CI's run of commit 3cd264e. At tt and ff the margin stayed at 317 and 410 codes, and every reset case read 0 runts.
- `make stall` ran 23 of its 27 code cases at ss_cold and 26 at ff_hot before it was stopped, with no stall; its seeds did not run.

Td at ss read 106.5 ps in the model bench, against 74.5 ps at tt and 54.5 ps at ff. The two gate delays that the decided triggers add to each decision are slowest at ss, and a gate delay moves with temperature and supply far more than a ramp does, which fits the larger drift; this was inferred from those figures and not run apart. D was taken out, so the comparator clears from SL and RL as before, finding 34 of the design review stays open, and so does the capacitor on IOUT that needs it. A later attempt would have to take Td's spread over temperature and supply into the fine range's budget, for example with faster SD and RD inverters or a wider fine range.
