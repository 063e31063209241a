# VREF filter for the comparator threshold

This filter was built and run, and then taken out of the design again. In the sign-off run of `.ci/run` on commit d865fa9 it met the jitter row at every corner (6.31 / 7.83 / 5.46 ps at tt / ss / ff), but duty_low read 46.66 % at ss against the specification's 47 % (32 seeds, 47.68 % without the filter) and fine_dac_dnl read -0.964 LSB at ff against -0.75 (-0.703 LSB without it). Neither was traced before it was taken out. The text below describes the cell as it was with the filter.

## Symptom

The ladder in vref_bias (16.4 kOhm onto 2 pF, a pole near 4.9 MHz) drove the comparator's reference inputs directly. The charging current follows VREF only below the bias loop's bandwidth of about 0.2 MHz, so from about 0.3 to 10 MHz the ladder's noise moved the threshold alone, and it did not cancel in f = I / (2 C VREF). At 1 MHz the threshold's relative noise was as large as the current's at tt (6.1e-8 against 6.2e-8 /rtHz) and 1.5 times the current's at ss, and the jitter budget's charging-current line rose from 3.8 to 5.2 ps at tt and from 3.2 to 5.2 ps at ss, which took the total over the specification's 8 ps at ss.

## Fix

The ladder now ends on an internal node, LADDER, and the port VREF is LADDER through RFREF (12.5 MOhm times res_factor) onto CREF (4 pF times cap_factor, to VSS), a pole near 3.2 kHz. The amplifier's reference input NIB and the comparator's reference inputs both take VREF, so the current and the threshold follow one node. Every deck above vref_bias gets the filtered VREF with no change to the ports. NTAIL, whose gate only sets the amplifier's tail, takes the ladder instead, which keeps its leakage off the filtered node and biases the tail as soon as the ladder is up.

A bypass across RFREF (NBYREF, 8 fins, gate at BYP, and NBYREFP, 4 fins, gate at TB) is driven by the same timer as the VBP filter's bypass. It is on while BIAS_EN is low, when NBYREFP takes VREF up to VDD with the ladder, and during start-up, when the ladder charges CREF through it. CREF was raised from 2 to 4 pF and kept small because the ladder's 16.4 kOhm must settle it within the bias wait (a time constant near 0.1 us at ss). That fixes the resistor at about 12.5 MOhm for a pole of a few kHz.

## Gate leakage

The comparator's input gates leak into VREF, and RFREF turns that current into an offset of VREF from the ladder. The DC operating point of the bench (bias settled, DCO held off) gives these figures. A negative drop means that VREF sits above LADDER.

| Corner | Comparator's gate current | Drop across RFREF | Drop with the comparator scaled by 4 |
|---|---|---|---|
| tt, 25 C | -33.5 pA | -0.43 mV | -1.69 mV |
| ss, 125 C | -83.4 pA | -1.24 mV | -4.83 mV |
| ff, -40 C | -16.8 pA | -0.16 mV | -0.70 mV |

The drop at ss is over 1 mV, and 4.8 mV (1.9 % of VREF) with the comparator scaled by four. It does no harm to the frequency because the current is VREF / Rb with VREF taken from the same filtered node as the threshold, so the offset is common to I and VREF and cancels in f = I / (2 C VREF). It also follows temperature slowly and alike in both. A resistor that held 1 mV with the scaled comparator (about 2.6 MOhm) would need about 19 pF for the same pole, and the ladder could not charge that within the bias wait. The drop builds up after the bypass opens with the filter's time constant of about 50 us, so the start-up bench does not see it.

The ff figures are extrapolated, because that operating point converges only with 10 GOhm shunts. Each shunt on a node at VREF (VREF, the comparator's side of the sense source, and one internal node of each bypass device) draws about 28 pA, and at 10 GOhm the shunts alone put 1.16 mV across RFREF. The bench takes the point at 10 and 5 GOhm and extrapolates to no shunt, which is linear in their conductance. The DCO, duty and loop decks find their operating points with 10 GOhm shunts too, so their VREF sits about 1 mV below the ladder. That offset is again common to the current and the threshold.

## Results

Noise from `tclsh bench/vref_tb.tcl CORNER` (schematic netlists with wire load) with the idac at band 11, fine 493 at tt, band 18, fine 508 at ss and band 5, fine 569 at ff, IOUT held at 0.45 V. "Before" is the noise decks alone (`tclsh bench/vref_tb.tcl -noise CORNER`, the bench of commit fa37e44) on the cells of commit 99f050e. "After" is the cells of commit fa37e44. Each figure is a relative density in 1/rtHz.

| Corner, frequency | dI/I before | dVREF/VREF before | dI/I - dVREF/VREF before | dI/I after | dVREF/VREF after | dI/I - dVREF/VREF after |
|---|---|---|---|---|---|---|
| tt, 100 kHz | 2.68e-7 | 6.24e-8 | 2.63e-7 | 2.66e-7 | 5.45e-8 | 2.63e-7 |
| tt, 1 MHz | 6.21e-8 | 6.11e-8 | 8.63e-8 | 6.11e-8 | 5.45e-9 | 6.13e-8 |
| tt, 10 MHz | 3.46e-8 | 2.70e-8 | 4.39e-8 | 3.46e-8 | 5.49e-10 | 3.46e-8 |
| ss, 100 kHz | 1.71e-7 | 8.13e-8 | 1.82e-7 | 1.69e-7 | 5.63e-8 | 1.74e-7 |
| ss, 1 MHz | 5.27e-8 | 7.86e-8 | 9.47e-8 | 5.26e-8 | 5.63e-9 | 5.29e-8 |
| ss, 10 MHz | 3.61e-8 | 2.89e-8 | 4.62e-8 | 3.61e-8 | 5.64e-10 | 3.61e-8 |
| ff, 100 kHz | 2.69e-7 | 4.85e-8 | 2.64e-7 | 2.70e-7 | 5.54e-8 | 2.64e-7 |
| ff, 1 MHz | 8.01e-8 | 4.79e-8 | 9.04e-8 | 7.76e-8 | 5.54e-9 | 7.78e-8 |
| ff, 10 MHz | 3.62e-8 | 2.58e-8 | 4.44e-8 | 3.62e-8 | 5.59e-10 | 3.62e-8 |

Above the bias loop's bandwidth the threshold now lies 9 to 14 times below the current at 1 MHz and about 60 times below it at 10 MHz, so the correlated term the jitter budget reads is the current's own. The 100 kHz figure of VREF after the filter is RFREF's thermal noise, which lies below the bias loop's bandwidth and is common to both.

Start-up from the same bench, on commit 252dd05 for ff and fa37e44 for tt and ss (the cells are the same):

| Figure | tt | ss | ff |
|---|---|---|---|
| VREF, LADDER | 264.53, 264.54 mV | 251.74, 251.74 mV | 277.51, 277.54 mV |
| unit current, drain at 0.45 V | 5.722 uA | 4.470 uA | 7.183 uA |
| VREF to 1 %, to 0.1 % | 0.366, 0.532 us | 0.471, 0.682 us | 0.276, 0.403 us |
| unit current to 1 %, to 0.1 % | 0.401, 0.563 us | 0.690, 0.843 us | 0.291, 0.420 us |
| bypass opens | 0.739 us | 0.948 us | 0.539 us |
| VREF's error when the bypass opens | 0.005 % | 0.002 % | 0.008 % |
| bias supply power | 35.2 uW | 27.5 uW | 48.1 uW |

`signoff sim signoff/lawtick.toml dco --corner ss` on commit fa37e44 gives range_high 3.939 GHz and a least band overlap of 87.3 %, against 3.941 GHz and 87.3 % on commit 8aac8ec, with 3.0 GHz at band 21, fine 479.9. At tt the same bench on commit 252dd05 gives 5.202 GHz and 87.5 % (5.203 GHz and 87.5 % before), with 3.0 GHz at band 12, fine 461.8. At ff on commit 252dd05 it gives 6.695 GHz and 87.6 % (6.696 GHz and 87.6 % before), with 3.0 GHz at band 6, fine 477.9. `signoff sim signoff/lawtick.toml duty_nominal --corner C` gives 49.93 to 50.05 % at tt (commit 252dd05), 49.98 to 50.16 % at ss (commit a1ebc0b) and 50.01 to 50.06 % at ff (commit 1bdabd6). Commits after fa37e44 change only the bench and the documents.

## What went wrong on the way

The bypass opens later than before the filter at ss (0.948 us against 0.88 us), because the timer's current follows VBPI, which now settles behind the slower VREF. That leaves 0.05 us inside the bias wait of 1 us. The timer was not changed.

The first operating point for the drop used gmin=1e-15 and then 1 TOhm shunts, and at ff and -40 C both failed with "Transient op failed, timestep too small". vref_bias alone converges there, and the comparator alone with EN low does not. Shunts of 100 GOhm and 1 TOhm with gminsteps=0 also failed, which led to the extrapolation above.
