# Fine DAC: a code step gave a frequency glitch of the wrong sign

## Symptom

In the tworun bench's transistor deck, the DCO held at its preset ran 99 to 106 MHz fast of the DCO bench at the same code, at all three corners (CI run of the two-run bench before this fix). The model, started at that offset, then compared a far-from-lock pull-in with the transistors, and the agreement was 248 to 354 % of the step.

The DCO bench and a top-level deck with the codes held from the operating point agreed: 3.0008 to 3.0024 GHz at band 11, fine 484 at tt over 30 ns. In the loop deck the codes change when DCO_EN rises: the logic's outputs go from their reset values (band 16, fine 512) to the preset (band 11, fine 483). A top-level deck with ideal controls that stepped the fine code from 512 to 483 at 10 ns, with the DCO running, showed the cause:

| window after the step | old DAC | steered DAC |
|---|---|---|
| before the step | 3.0271 to 3.0284 GHz | 3.0276 to 3.0299 GHz |
| 0 to 2 ns | 3.1153 GHz | 2.9992 GHz |
| 2 to 4 ns | 3.0220 GHz | 3.0034 GHz |
| 4 to 6 ns | 3.0107 GHz | 3.0025 GHz |
| 8 to 10 ns | 2.9991 GHz | 3.0026 GHz |
| 14 to 20 ns | 2.9934 to 2.9950 GHz | 3.0026 to 3.0037 GHz |

A step down of 29 codes (36 MHz) first raised the frequency by 88 MHz, and the frequency then settled over about 10 ns to a value still 7 MHz under that of a deck held at the same code from its operating point.

## Cause

An off fine source had its drain pulled up to VDD by its own current, so the 5.12 um source sat in deep triode with its whole channel at VDD. When a cell switched on, the drain fell to IOUT's level and the channel charge (about half of the gate capacitance of up to 64 fins of 5.12 um, times some 0.35 V, several tens of fC) went into IOUT, which charges timing capacitors of about 65 fF to 0.26 V each half cycle. The same swing coupled into VBPF, the gate line of all 1164 fine fins, which its diode restores only slowly. A code change therefore moved the phase the wrong way within the cycle and left a tail of several nanoseconds: a loop delay and a gain that the plan does not have.

## Fix

Each fine source now always conducts: a pair of switches steers it to IOUT or to VSS (NFW and NFD for the binary bits, NUW and NUD for the unary cells, each pair of equal size, the dump switch's gate driven by the complement of the main one). In the dump state the PMOS switch with its gate at VSS holds the source's drain about a threshold above ground, near IOUT's own level, so the source stays saturated in both states and a code change moves little charge. The fine current now flows all the time: a DC operating point of the idac with vref_bias at tt, band 11, IOUT held at 0.35 V, gave 98.7 uA into IOUT at fine 0 and 141.5 uA at fine 1023, with the same supply current (287 uA) at both, so the full fine range of 43 uA costs 30 uW whatever the code. The same deck then stepped from 3.028 to 3.003 GHz with an undershoot of 4 MHz for under 2 ns. The runs were made by hand with ideal sources on the band and fine inputs of the top level (lawtick), at tt, with the largest step at 2 ps.
