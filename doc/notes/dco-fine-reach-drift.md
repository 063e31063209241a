# DCO: fine range used up by temperature and supply drift

## Symptom

A loop locked at one temperature and supply keeps its band when they move. The 8-bit cut of bench/dco_drift_tb.tcl held band 14 and fine code 106, where the DCO gives 3.0 GHz at 25 C and 0.70 V on the typical process, and moves only temperature and supply (schematic netlists, typical passives).

| Condition | Frequency | Fine codes to return to 3.0 GHz |
|---|---|---|
| 25 C, 0.70 V | 2.9999 GHz | 0 |
| -40 C, 0.70 V | 3.0405 GHz | -48 |
| 125 C, 0.70 V | 2.9915 GHz | +10 |
| -40 C, 0.735 V | 3.0991 GHz | -118 |
| 125 C, 0.665 V | 2.9194 GHz | +96 |

The fine gain there is 0.84 MHz a code. From code 106 the loop can reach 106 codes down and 149 up, so a lock at 25 C and 0.70 V followed by a move to -40 C and 0.735 V drives the fine code into its lower rail, and lock is lost in normal operation.

## Cause

The fine DAC spans one band (about 0.29 GHz ideal). The frequency moves by about 3 % over temperature and supply, mostly with VDD through Td and the output resistance of the DAC mirrors, which is more than the fine reach left after the band choice.

## Fix

The fine DAC now has ten bits at the same LSB, 1023 codes over about 7.2 units, and band search keeps the band that puts the target nearest mid-code 512 (doc/dco.md, Drift after lock). bench/dco_drift_tb.tcl now takes a process corner, chooses the band there at 25 C and 0.70 V, and finds the code each extreme of temperature and supply needs. The largest swing from one extreme to the other is 351 codes at ss (170 at tt, 119 at ff), against at least 475 codes of reach on each side of the lock code, so the fine code no longer rails. The case stays on the pending list until the model shows a lock that holds from one extreme to the other.
