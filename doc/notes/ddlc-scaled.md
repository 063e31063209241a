# Comparator scaled by three for its noise

## Design

The comparator's input-referred noise (Vn) sets the largest term of the jitter budget, sigma_T = alpha sqrt(6) Vn / S once a period. Every device of the ddlc except the static enable inputs NEN and NEP now has 3 fingers where it had 1, at the same fin count and length, so each half's tail carries 1.2 mA instead of 400 uA. The latch resistors RFS and RFR fall to a third (83.3 Ohm times res_factor), and CSB, CRB and CBT grow three times (6, 6 and 60 fF times cap_factor). Each internal node then sees a third of the impedance and three times the capacitance, so its time constant holds, while the noise currents grow by the square root of 3 and the transconductances by 3. Vn falls by the square root of 3 and Td does not grow. Td in fact falls, because the wire load and the next stage in dco_core are not scaled.

The input pair's gates load V1 and V2 three times as much. C1 and C2 in dco_core are 56.5 fF instead of 60 fF times cap_factor, which keeps the DCO bench's timing capacitance (charging current over the mean slope from 0.2 to 0.8 VREF) within 0.4 fF of the cell before at tt. Near VREF the pair is balanced and its source no longer follows the gate, so the gate capacitance there is larger than its mean over the ramp, and the slope at VREF (0.9 VREF to VREF), which the budget's formula reads, falls by several percent while the frequency range holds. Keeping the slope at VREF instead would raise every frequency, which would bring the lowest frequency at ff (1.30 GHz) nearer the specification's 1.5 GHz. That was not tried.

A scale of 4 was tried first (attempt 3 below). It met every row that was run except fine_drift_margin at ss, because its frequency at a fixed code moved about 100 MHz more over temperature and supply. A scale of 3 keeps that row.

## Results

Every figure is from the schematic netlists with wire load. "Before" is the cell of commit 99f050e and "after" the three-finger cell of commit e490b36.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Vn, both halves (mV rms) | 0.439 | 0.257 | 0.513 | 0.300 | 0.314 | not run |
| rj_comparator_ps | 4.99 | 3.11, scaled | 6.22 | 3.93 | 3.36 | not run |
| rj_ps | 6.62 | not run | 7.64 | 6.15 | 5.68 | not run |
| fine_drift_margin (codes) | 350 | not run | 161 | 97 | 463 | not run |
| Td at the code nearest 3.0 GHz (ps) | 59.2 | 52.4 at 3.107 GHz, scratch | 93.7 | 79.3 | 36.0 | 29.8 |
| range_low, range_high (GHz) | 0.998, 5.203 | not run | 0.773, 3.941 | 0.781, 4.085 | 1.317, 6.696 | 1.315, 6.931 |
| band_overlap (%) | 87.5 | not run | 87.3 | 87.2 | 87.6 | 87.4 |
| duty_nominal, lower and higher (%) | 49.93, 50.03 | 49.84, 50.01 | 49.98, 50.13 | 49.89, 50.05 | 50.01, 50.06 | not run |
| comparator power at 3.0 GHz (mW) | 0.865 | 2.578 | 0.663 | not run | 1.167 | not run |

At ss the Vn, jitter and drift figures after come from `signoff sim signoff/lawtick.toml model --corner ss` on scratch netlists that differ from those of e490b36 only in RFS and RFR written as 83.3333 Ohm, where the commit has 83.33. The jitter row is met at ss (6.15 against 8 ps) and the stretch row of 6 ps is missed by 0.15 ps. Its lines are comparator 3.93, charging current 3.25, reset 2.22, TDC 2.56 and fine code 0.53 ps, the slope at VREF is 1.343 V/ns at band 19, fine 506, and the model's Td is 77.5 ps. The DCO figures come from `signoff sim signoff/lawtick.toml dco --corner X` and the duty figures from `signoff sim signoff/lawtick.toml duty_nominal --corner X` on e490b36. At tt, Vn and the comparator's power come from the scratch driver described under attempt 3, and rj_comparator_ps there is the figure before times the ratio of sqrt(6) Vn / S. The figures before are those of the table of attempt 3, and rj_ps and fine_drift_margin before are the README's figures of the CI run. Td at tt after is from `dco::measure_code` at band 12, fine 475, because the DCO bench was not run at tt on e490b36. The comparator's power grows by 1.7 mW at tt, which puts the whole loop near 3.3 mW against the specification's 8 mW stretch row. That sum adds the growth to the CI run's 1.575 mW and is not a run of the power bench.

## Attempt 3: four fingers, commit 9f51055

Every figure is from the schematic netlists with wire load. "Before" is the cell of commit 99f050e and "after" the four-finger cell of commit 9f51055, with C1 and C2 at 55 fF.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Vn, both halves (mV rms) | 0.439 | 0.223 | 0.513 | 0.261 | 0.314 | 0.159 |
| ramp slope at VREF (V/ns) | 1.600 | 1.450 | 1.462 | 1.347 | 1.657 | 1.424 |
| sqrt(6) Vn / S (ps) | 0.672 | 0.376 | 0.859 | 0.474 | 0.465 | 0.274 |
| rj_comparator_ps | 4.99 | 2.79, scaled | 6.22 | 3.54 | 3.36 | 1.98, scaled |
| Td at the code nearest 3.0 GHz (ps) | 59.2 | 52.7 | 93.7 | 78.4 | 36.0 | 33.0 |
| Td fitted over the DCO bench (ps) | 55.5 | 44.7 | 78.3 | 49.7 | 41.3 | 36.7 |
| range_low (GHz) | 0.998 | 0.991 | 0.773 | 0.779 | 1.317 | 1.304 |
| range_high (GHz) | 5.203 | 5.404 | 3.941 | 4.088 | 6.696 | 6.942 |
| band_overlap (%) | 87.5 | 87.4 | 87.3 | 87.2 | 87.6 | 87.1 |
| duty_nominal, lower and higher (%) | 49.93, 50.03 | 49.85, 49.99 | 49.98, 50.13 | 49.80, 50.03 | 50.01, 50.06 | no operating point |
| comparator power at 3.0 GHz (mW) | 0.865 | 3.432 | 0.663 | 2.631 | 1.167 | 4.619 |
| DCO and bias power at 3.0 GHz (mW) | 1.089 | 3.649 | 0.859 | 2.824 | 1.429 | 4.877 |

The figures come from these runs:

| Rows | Before | After |
|---|---|---|
| Vn, slope, sqrt(6) Vn / S, comparator power | scratch driver on the netlists of 99f050e | the same driver on netlists identical to those of 9f51055 |
| rj_comparator_ps | model bench in the CI run of 99f050e | `signoff sim signoff/lawtick.toml model --corner ss` on 9f51055 at ss, and at tt and ff the figure before times the ratio of sqrt(6) Vn / S |
| Td, range, overlap, DCO power | `tclsh bench/dco_tb.tcl X` on commit 8aac8ec, whose comparator and dco_core are those of 99f050e | `signoff sim signoff/lawtick.toml dco --corner X` on 9f51055 |
| duty_nominal | the bench in the run of commit 0852181 of the wire-load report, same cells as 99f050e | `signoff sim signoff/lawtick.toml duty_nominal --corner tt,ss,ff -j 1` on 9f51055 |

The scratch driver calls `dco::measure_code`, `jitter::dco_run`, `jitter::comparator_vn` for V1 and V2, and `ddlc::power` at one code: band 12, fine 475 at tt, band 20, fine 488 at ss, and at ff band 6, fine 478 before and band 5, fine 572 after. Its Vn before matches the model bench's 0.439, 0.513 and 0.314 mV. Vn is the root mean square of the two halves, which agree within 1.5 %.

The model bench at ss on 9f51055 reads the jitter row as met at 5.981 ps and the stretch row of 6 ps as met too. Its lines are comparator 3.54, charging current 3.29, reset 2.29, TDC 2.63 and fine code 0.53 ps, with Vn 0.2605 mV and the slope at VREF 1.308 V/ns at band 19, fine 513. The model's Td at ss is 76.3 ps. The same run misses fine_drift_margin at ss, with 19 codes against at least 32 (161 in the CI run of 99f050e). That miss is described below.

The comparator's power grows by 2.6 mW at tt, which puts the whole loop near 4.2 mW against the specification's 8 mW stretch row. That sum adds the comparator's growth to the CI run's 1.575 mW and is not a run of the power bench.

## Drift over temperature and supply

The model's drift runs hold a lock while the DCO moves from one end of temperature and supply to the other. At ss, band 19, fine 512, `dco::measure_code` at 125 C and 0.665 V and at -40 C and 0.735 V (the ss process and passives, scratch deck) gives:

| Cell | 125 C, 0.665 V | -40 C, 0.735 V | drift |
|---|---|---|---|
| 99f050e | 2.9298 GHz, Td 93.5 ps, C 62.6 fF | 3.1465 GHz, Td 61.0 ps, C 69.8 fF | 216.7 MHz |
| 9f51055 | 2.9976 GHz, Td 78.5 ps, C 64.5 fF | 3.3122 GHz, Td 56.1 ps, C 66.9 fF | 314.6 MHz |
| three fingers (scratch netlists of e490b36) | 3.0021 GHz, Td 79.6 ps, C 64.1 fF | 3.2856 GHz, Td 54.6 ps, C 67.9 fF | 283.5 MHz |

The four-finger cell drifts about 98 MHz more, which at 0.65 MHz a code is the 142 codes of margin that fine_drift_margin lost. The timing capacitance of the older cell rises by 7.3 fF towards cold and high supply and partly offsets its falling Td, while that of the four-finger cell rises by 2.4 fF. The input pair's share of C is larger now and changes with the tail's operating point over temperature and supply. The cause was not traced further. The three-finger cell drifts 67 MHz more than the cell before, and the model bench at ss puts its margin at 97 codes, partly because its drift from cold and high supply starts from band 16 rather than 15.

## Reference input leakage

With four fingers VREF carried 1,024 fins of input gate (NR1 and NR2, 512 each) against 256 before, and the model's gate tunnelling (igcmod = 1) makes a DC current flow into it. A DC operating point of the ddlc alone (EN low, VBP at 0.31 V, VREF from a source) gives:

| Corner | 99f050e, inputs at ground, at VREF, V1 5 mV below | three fingers, same points | 9f51055, same points |
|---|---|---|---|
| tt | 31, 81, 45 pA | 95, 243, 136 pA | 126, 324, 182 pA |
| ss | 73, 151, 95 pA | 220, 453, 285 pA | 294, 603, 380 pA |
| ff | 18, 49, 27 pA | 56, 146, 81 pA | 75, 195, 108 pA |

On a resistor of a few megohms in series with VREF this current moves the threshold by its product with the resistance, 0.45 mV a megohm at the worst point at ss for the three-finger cell. The current changes with the comparator's state during each period, and its mean moves VREF by a fixed amount that the loop absorbs, while its change over temperature and corner adds to the drift. VBP carries under 6 pA of the tail bias gate at every corner. The three-finger cell has 768 fins on VREF, and its points were run on scratch netlists of e490b36.

## Nominal duty at ff

duty_nominal at ff stops at the bench's currents deck, whose operating point at one of the band codes fails with "Transient op failed, timestep too small" under every setting. The same deck with the last of the bench's settings (rshunt=1e10), run with ngspice on the comparator and dco_core of 99f050e, failed at 3 of its 7 operating points, and on those of 9f51055 at 1, so the failure does not come from the scaling. It is the operating-point problem at ff of finding 28 of the Lawtick design review, where a latch holds either state during source stepping. No duty figure at ff is available for either scaled cell, and duty_nominal was not run at ff on e490b36.

## Attempts

| Attempt | Cell | Run | Result at tt |
|---|---|---|---|
| 1 | 2 fingers throughout, C1 and C2 at 60 fF | `dco::measure_code` at band 12, fine 475 | Td 51.5 ps against 59.5, timing capacitance 65.3 fF against 63.2. Not taken further, because 4 fingers fit the power. |
| 2 | 4 fingers throughout, C1 and C2 at 60 fF | as attempt 1 | Td 49.8 ps, timing capacitance 68.3 fF, 2.917 GHz against 3.025 GHz |
| 3 | 4 fingers throughout, C1 and C2 at 55 fF, commit 9f51055 | the runs of attempt 3 above | 3.109 GHz, Td 53.9 ps, timing capacitance 62.4 fF; fine_drift_margin missed at ss |
| 4, kept | 3 fingers throughout, C1 and C2 at 56.5 fF, commit e490b36 | the runs of the results above | 3.107 GHz, Td 52.4 ps, timing capacitance 62.8 fF |

## Not run

The model bench was not run at tt or ff on either scaled cell. The DCO bench at tt and the scratch driver at ss and ff were not run on the three-finger cell. The duty bench with its 32 seeds, the loop, tworun and power benches, and the vref bench with the larger gate load on VREF were not run. `make ddlc` was not run, and its noise step is known to find no operating point with S low on the cell of 9edead3 (doc/notes/ddlc-section-iv.md).
