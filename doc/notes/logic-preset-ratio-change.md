# False lock at twice the frequency after a preset ratio change

In a run of the plant at tt, preset at N = 12 (band 11, fine 579, G 0.186, hold 8) and locked at 3.0 GHz, a write of N = 6 in preset mode went through stop, hold and locking, and lock was declared with the gate open while the DCO still ran at 3.0006 GHz and DIV at 500 MHz. The stop state went on to the hold with the band and fine code it had frozen, because MANUAL was read only when the logic left the off state. Every other DIV edge then fell at the TDC's centre, and the lock detector judged lock from the codes and the fine code's rails alone. From N = 6 at 1.5 GHz, a write of N = 12 left the logic in locking with the gate closed and no failure flag, because locking had no time-out in preset mode.

The stop state now loads MANUAL's band and fine code whenever it goes on to the hold, so a preset ratio change takes the codes written before it. The lock detector also counts DIV edges over each 64-cycle window with the band search's Gray counter, and needs 63 to 65 of them. Locking has the time-out of 8191 cycles in preset mode too, and ends in calibration failure with cause 3.

The logic bench covers both ratio changes with MANUAL written first, and three cases with MANUAL left at the old codes, in which DIV runs at 500 MHz with every code in 6 to 10, or at 125 MHz. On a copy of the logic from before the change, the bench locked at 3.00001 GHz for a 1.5 GHz target, stayed in locking at 1.49975 GHz for a 3.0 GHz target, and read the 500 MHz DIV as lock (22 failed checks). On copies with only the DIV count, only the MANUAL load or only the preset time-out taken out, 4, 4 and 3 checks failed.
