# Bias noise in the charging current

## Symptom

The charging current carried the bias network's noise. With vref_bias feeding the idac at the code nearest 3.0 GHz at tt (band 11, fine 493, 111.3 uA into IOUT held at 0.45 V), the output noise current was 10.4 pA/rtHz at 10 MHz, against 3.8 pA/rtHz from the DAC's own devices. Through the loop's high-pass (Kp G = 0.14, Ki G = 1.5e-3, one reference cycle of delay, 250 MHz), the charging current alone gave 9.3 ps rms from 10 kHz to 125 MHz, against the specification's jitter limit of 8 ps for the whole PLL.

## Cause

The error amplifier, Rb and the reference PMOS (NMB1) drove VBP directly, with only the 1 pF compensation capacitor on it. The bias loop's bandwidth was some tens of MHz, so their noise moved VBP at every frequency that the PLL passes, and every band source and the fine bias mirror copied it, with a gain of about 4.3 from the reference current to the charging current at this code. The noise of VBP moves I alone, so nothing cancels it in f = I / (2 C VREF). At 10 MHz the amplifier gave 7.2 pA/rtHz, NMB1 4.9 and Rb 3.8. Below 1 MHz the flicker noise of NMB1 (4 fins at 20 nm) led.

## Fix

The amplifier now drives an internal node VBPI, and VBP follows it through RF (5 MOhm times res_factor) onto CF (10 pF times cap_factor, to VDD). NMB1 takes its gate from VBP, behind the filter, so the RC is the bias loop's dominant pole and CC is gone. The loop's bandwidth falls to about 0.2 MHz, and its noise rolls off above it at 20 to 25 dB a decade, far below the PLL's bandwidth of about 6 MHz. Because NMB1 sits behind RF, the loop also corrects any DC current into VBP: leakage, and the simulator's own shunts (see bias-filter-leakage.md).

A bypass (NBYP, 8 fins, and NBYPP, 4 fins) shorts RF at start-up. A timer inside vref_bias times it: NTR clears CT while BIAS_EN is low, and once the bias is on a 640 nm PMOS at VBPI charges CT (0.4 pF) with about 0.3 uA. The bypass opens 0.67 us after BIAS_EN at tt (0.88 us at ss, where the bias settles to 0.1 % by 0.80 us), after VBP has settled (0.35 us to 1 %, 0.42 us to 0.1 %), within the sequencer's bias wait of 250 reference cycles (1 us), and the unit current does not move when it opens. The amplifier's tail has 4 fins (about 20 uA) so that it slews CF through the bypass in about 0.25 us. NOFF, which pulls the bias off, acts on VBPI.

The amplifier, Rb and NMB1 were left at their sizes: behind the filter they give 0.64, 0.54 and 1.07 ps through the loop, under the DAC's own 3.19 ps.

## Results

From `make bias_noise CORNER=tt` (bench/bias_noise_tb.tcl, schematic netlists, tt). The code is band 11, fine 493, IOUT is held at 0.45 V, and each density is in pA/rtHz. "Before" is the cells of commit 68681fa, "after" those of commit fbab8d9, both at the same code. On the filtered cells the DCO bench puts 3.0 GHz at fine 502 at tt, where the same bench gives 3.81 ps, and at band 19, fine 505 at ss and band 5, fine 569 at ff it gives 3.46 and 4.42 ps (the fine bias mirror 1.09 and 2.18 ps).

| Frequency | Before: total | OTA | Rb | NMB1 | ladder | fine bias | DAC | After: total | RF and bypass | OTA | Rb | NMB1 | fine bias | DAC |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 kHz | 92.1 | 25.2 | 7.0 | 80.6 | 4.2 | 9.0 | 34.5 | 93.5 | 4.4 | 31.8 | 7.1 | 79.9 | 9.0 | 34.3 |
| 100 kHz | 32.4 | 12.1 | 7.0 | 26.1 | 4.2 | 5.0 | 11.4 | 29.6 | 3.9 | 10.6 | 6.3 | 23.2 | 4.9 | 11.4 |
| 1 MHz | 16.7 | 9.4 | 6.6 | 9.6 | 3.9 | 3.8 | 5.0 | 6.9 | 0.8 | 1.4 | 1.3 | 1.9 | 3.7 | 5.0 |
| 10 MHz | 10.4 | 7.2 | 3.8 | 4.9 | 1.3 | 0.75 | 3.8 | 3.8 | 0.07 | 0.11 | 0.08 | 0.11 | 0.75 | 3.7 |
| 100 MHz | 4.3 | 1.8 | 0.9 | 1.1 | 0.04 | 0.25 | 3.6 | 3.6 | 0.007 | 0.010 | 0.007 | 0.010 | 0.25 | 3.6 |

| Figure | Before | After |
|---|---|---|
| charging current | 111.3 uA | 110.5 uA |
| flicker corner of the whole output | 362 kHz | 419 kHz |
| jitter through the loop, 10 kHz to 125 MHz | 9.29 ps | 3.80 ps |
| of which the amplifier | 5.84 ps | 0.64 ps |
| of which NMB1 | 4.84 ps | 1.07 ps |
| of which Rb | 3.62 ps | 0.54 ps |
| of which the ladder | 1.84 ps | 0.32 ps |
| of which RF and the bypass | | 0.34 ps |
| of which the fine bias mirror (NFB1 to NFB4) | 1.48 ps | 1.48 ps |
| of which the DAC's sources and switches | 3.18 ps | 3.19 ps |

Below about 0.2 MHz the densities hardly change, and the loop's high-pass removes that part. The ladder's share in this table is of the current alone. It does not cancel in the frequency above the bias loop's bandwidth, because VREF's own noise reaches the comparator's threshold there while the filtered current no longer follows it (see Threshold noise). What remains is the DAC's own: the band sources at 20 nm (NCS3, NBASE, NCS1, NCS0 lead at 1 MHz) and the fine bias mirror (NFB3 and NFB4).

## Threshold noise

### Symptom

The jitter budget took the charging current's dI/I alone, and its comparator runs held VREF with an ideal source, so VREF's own noise on the comparator's threshold was counted nowhere.

### Cause

With VBP filtered, the current follows VREF only below the bias loop's bandwidth of about 0.2 MHz, where the ladder's noise cancels in f_ideal = I / (2 C VREF). Above it, VREF goes from the ladder straight to the comparator's reference inputs and moves the frequency by itself, df/f = -(1 - Td f) dVREF/VREF. The same deck shows that Rb's noise also reaches the frequency above the bias loop's bandwidth, where the current alone carries almost none of it (0.08 pA/rtHz at 10 MHz in the table above), so it arrives through VREF. The likely path is the amplifier, whose input NIB and tail NTAIL both take their gates from VREF, into the ladder's source impedance. That path was not traced further.

### Fix

The budget now reads (1 - Td f) (dI/I - dVREF/VREF) from one .noise deck in which the ddlc loads VREF as in the DCO (doc/noise.md). No circuit was changed for this. The figures below are from `make bias_noise CORNER=C` at tt, ss and ff (bench/bias_noise_tb.tcl, schematic netlists with wire load, commit 291aa07) at the DCO bench's codes of 3.0 GHz with the CK latch. The relative densities include the delay factor, and the jitter is taken through the bench's own loop (Kp G = 0.14, Ki G = 1.5e-3).

| Figure | tt | ss | ff |
|---|---|---|---|
| code, charging current, VREF | band 12, fine 462, 114.6 uA, 264.5 mV | band 21, fine 479, 119.7 uA, 251.7 mV | band 6, fine 478, 107.1 uA, 277.5 mV |
| 1 - Td f | 0.822 | 0.719 | 0.892 |
| current alone at 10 MHz | 3.89 pA/rtHz (3.39e-8 /rtHz relative) | 4.11 pA/rtHz (3.43e-8 /rtHz relative) | 3.78 pA/rtHz (3.53e-8 /rtHz relative) |
| df/f at 1 MHz, with the threshold | 6.96e-8 /rtHz | 6.67e-8 /rtHz | 7.69e-8 /rtHz |
| df/f at 10 MHz, with the threshold | 3.56e-8 /rtHz | 3.22e-8 /rtHz | 3.90e-8 /rtHz |
| of which Rb, the ladder and the DAC at 10 MHz | 1.74, 1.38, 2.74e-8 /rtHz | 1.62, 1.29, 2.45e-8 /rtHz | 1.81, 1.43, 3.04e-8 /rtHz |
| jitter through the loop | 4.19 ps | 3.90 ps | 4.55 ps |
| of which Rb | 2.30 ps | 2.41 ps | 2.12 ps |
| of which the ladder | 1.81 ps | 1.92 ps | 1.63 ps |
| of which the DAC's sources and switches | 2.58 ps | 2.25 ps | 2.86 ps |
| of which the fine bias mirror | 1.10 ps | 0.70 ps | 1.60 ps |
| of which the comparator's load on VREF | 0.012 ps | 0.017 ps | 0.008 ps |

Against the current alone, Rb and the ladder now lead after the DAC, because both reach the threshold. A filter between the ladder and the comparator's reference inputs, with its pole far below the loop's bandwidth, would take both off the threshold. That was not run here. The deck uses the cell's VREF port, so it measures such a filter unchanged.

## What did not work

The first filter left NMB1 on VBPI, outside the filter (commit 1315955). Its noise was lower, 3.54 ps through the loop, with the amplifier, Rb and NMB1 at 0.015, 0.011 and 0.031 ps, because the pole sat at 3.2 kHz. But VBP then had no DC path except RF, and every DC current into it set its voltage. The DCO bench at ff (`signoff sim signoff/lawtick.toml dco --corner ff`) gave a least band overlap of 70.6 %, against 87.3 % before: bands 29 and 30 came out in the wrong order, because the decks that fell back to 1 GOhm shunts (rshunt=1e9, 10 of 67) had VBP up to 4 mV low.

VBPF was given the same kind of filter: a 5 MOhm resistor from the fine bias diode to the fine gates, whose own capacitance (about 11 pF) gave a pole near 3 kHz, with a bypass timed from VBP inside the idac. It took the fine bias's share from 1.48 to 0.013 ps, but the gate leakage of the 1164 fine fins at 5.12 um (about 22 nA at tt) put VBPF 108 mV above the diode and the charging current fell from 110.5 to 93.6 uA (a DC operating point at tt, band 11, fine 493). A resistor small enough to hold that offset near 1 mV (about 45 kOhm) makes more thermal noise below its pole than the fine bias does, and a loop around it would need an amplifier inside the idac, so VBPF keeps only its 0.2 pF and the idac is unchanged.

The first netlist of the filter wrote RF as 5M, which SPICE reads as 5 milliohm, so CF sat on VBPI and only narrowed the bias loop. That run gave 7.06 ps through the loop (the amplifier 3.20 ps, RF nothing), and the filter's resistor is now written as 5meg.
