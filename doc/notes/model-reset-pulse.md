# A whole pulse at the reset's codes read as a runt

The model's reset while locked of the stop-latch attempt (doc/notes/dco-stop-latch.md, attempt 1) read one CKOUT high pulse of 133.0 ps at ff against 40 % of the 333.3 ps period, with DCO_EN falling 45 ps after the pulse's rise. The oscillator's stop window and the gate's closing did not shorten it.

## Cause

The logic's asynchronous reset puts out band 16, fine 512 at the instant it drops DCO_EN and GATE_EN. The DCO keeps running until it stops, so the rest of the pulse in flight runs at the reset's codes, and so does the one more whole pulse that a fall of DCO_EN in a low phase lets through. At tt and ff those codes run faster than lock.

| Corner | lock, 40 % of its period | band 16, fine 512, half period |
|---|---|---|
| tt | 2.999 GHz, 133.4 ps | 3.490 GHz, 143.3 ps |
| ff | 3.000 GHz, 133.3 ps | 4.537 GHz, 110.2 ps |

The runt count judged every pulse against the period of the codes in the logic's trace. The trace held one row a reference cycle and none after the reset, so every pulse near the reset was judged against the lock codes. At ff, 45 ps at 3.0 GHz and the remaining 0.365 cycles at the reset's codes make about 125 ps on today's blocks, which agrees with the 133.0 ps within the model's time points (about 11 ps at ff).

The same count on the new stop (`tclsh bench/lawtick_tb.tcl model C` on commit 35cd1dc, model) showed it plainly. At tt, resets in a low phase let one more whole pulse through at the reset's codes, read as 133.0 and 142.0 ps, and two of them counted as runts. At ff the same pulses read 100 to 109 ps, and resets 0.06 and 0.16 periods into a high phase gave 117 and 128 ps, five runts in all. In every case the gate passed a whole half cycle of the clock.

## Fix

The wrapper of the logic now writes a trace row, numbered 0, when RST_N falls, with the codes that the reset puts out. A pulse is counted as a runt when the CK phase that the codes in force give over it is less than 0.4 cycles. With the codes held still this is the former rule, and a pulse that a stop cuts short still counts. With it, every reset case reads 0 runts at tt, ss and ff (doc/model.md).

The model cannot cut a pulse. Its stop flop sets only in a window after CK's falling edge, and the bench stops if RUN does not fall, if CKOUT falls after RUN or if CKOUT rises after RUN falls.

The product did the same as the model: after a reset while locked, CKOUT could carry up to one pulse at the reset's codes, 100 to 120 ps long at ff, under 40 % of the 3.0 GHz period. The phase rule alone would pass it, so the logic's BAND and FINE now reset to the slowest codes, band 0 and fine 0 (doc/logic.md, Reset), and each reset run of the model bench also counts a pulse near the reset shorter than 40 % of the lock period as a runt.
