# Comparator after section IV of the oscillator paper

## Question

The previous ddlc was two PMOS-input preamplifiers, each with a one-fin regeneration device, setting a separate set-reset latch through NSET and NRST, with drivers onto S and R. That is the arrangement of two comparators and a latch that the double-differential latching comparator of A 1.2-um CMOS Current-Controlled Oscillator (section IV) replaces, with one more stage in Td. The cell was redrawn in that form, and both cells were compared at tt before the previous one was dropped.

## Design

Each half is the single latching comparator of the paper's figure 8 with a PMOS input pair: a pair on the capacitor and VREF, a diode on the capacitor side, a mirror device on the VREF side whose drain is the latching node (SL or RL), and the latch resistor and NMOS (RFS and NFS for the V1 half) that turn the mirror off once the node is high. The cross pull-downs are three-transistor dynamic NANDs: a precharge PMOS and a two-NMOS stack whose gates are the other latching node and this side's own output, two inverters late, so the pull-down holds until the output has fallen. An inverter between the NAND and the pull-down device gives the pull-down's gate the right sense. The first inverter on SL and RL has a static PMOS load, so each latching node carries one NMOS gate of it and one NMOS gate of the other side's NAND. The ports stay as they were (V1 V2 VREF S R EN VBP VDD VSS), with S and R buffered inside the cell, so spice/dco.sp and dco_core are unchanged. doc/dco.md describes the cell and its sizes.

Two departures from the paper's figures were needed. M5 takes its gate from the buffered output rather than from the latching node, because in this process the half latched 11 mV below VREF at tt and 23 mV below at ss (doc/notes/ddlc-early-trip.md). Each latching node has a 1-fin keeper, and each NAND output a precharge device for EN low (doc/notes/ddlc-enable-state.md).

## Comparison at tt

The previous cell is commit ed9fa24. Its DCO figures come from `signoff sim signoff/lawtick.toml dco --corner tt` on that commit. Its comparator figures come from `tclsh bench/ddlc_tb.tcl tt x1` on a copy of that commit with this branch's bench/ddlc_tb.tcl and bench/lib/ddlc.tcl added and `delvtrand={ vt_mismatch * ...}` in place of `{ 0 * ...}` on every device of its netlist (it had no VTMC), with `.param vt_mismatch=0` ahead of it. The new cell's DCO figures come from `signoff sim signoff/lawtick.toml dco --corner tt` on commit fd9e1c0 and its comparator figures from `make ddlc CORNER=tt` on commit 5ffb789, whose cell is the same. Every figure is from the schematic netlists with wire load.

| Figure | Previous cell | Section IV cell | Run |
|---|---|---|---|
| Td fitted over the 67 runs of the DCO bench | 42.3 ps | 54.4 ps | dco bench |
| Td at the code nearest 3.0 GHz | 41.8 ps (3.014 GHz) | 55.9 ps (3.015 GHz) | dco bench |
| Td at the code nearest 1.5 GHz | 20.2 ps (1.504 GHz) | 29.0 ps (1.505 GHz) | ddlc bench |
| CK duty at 3.0 GHz | 49.76 % | 50.08 % | dco bench |
| CK duty at 1.5 GHz | 49.90 % | 49.70 % | ddlc bench |
| CK duty over both fine ends of all bands | 49.53 to 49.96 % | 49.62 to 50.47 % | dco bench |
| trip of the V1 and V2 halves against VREF, 10 mV/ns | +0.47, +0.58 mV | +1.62, +1.72 mV | ddlc bench |
| half-to-half offset over seeds 1 to 12, sigma (mean) | 13.5 mV (-0.6 mV) | 6.1 mV (-0.3 mV) | ddlc bench |
| Vn, 2 mV below the trip | 1.83 mV rms (gain 5.5 to X1) | 1.88 mV rms (gain 4.0 to SL) | ddlc bench |
| comparator supply power at 3.0 GHz | 0.380 mW | 0.848 mW | ddlc bench |
| DCO and bias supply power at 3.0 GHz | 0.588 mW | 1.059 mW | dco bench |
| lowest and top frequency, least overlap | 1.000, 5.673 GHz, 87.2 % | 0.970, 5.302 GHz, 87.4 % | dco bench |
| CPU of the dco bench | 6.9 min | 7.3 min | dco bench |

Vn is the output noise on the latching node (X1 in the previous cell, SL in the new one), integrated from 1 MHz to 1 THz by .noise with the default solver, over the gain from V1 to that node at 1 MHz. V1 is 2 mV below the trip that the 10 mV/ns ramp gives and V2 is at ground. The operating point of the new cell came from gmin and source stepping, and that of the previous cell from the path sweep, because stepping left its S high (doc/notes/ddlc-noise-operating-point.md). The figure depends on how near the trip the point is taken, because the gain does, so it is a comparison of the two cells on one definition rather than the plan's figure, which came from another point.

## Result

The section IV cell meets the DCO bench's rows at tt, ss and ff (range_low, range_high, band_overlap), and its Td meets the plan's 60 ps at tt (54.4 ps fitted, 55.9 ps at 3.0 GHz) and 100 ps at ss (73.2 and 83.7 ps). Its Td is 12 ps longer than the previous cell's at tt. The latching node carries the 128-fin drain of the VREF-side input device, and the pull-down of the opposite node takes the NAND, its inverter and the pull-down in turn, where the previous cell's latch flipped in one stage from X near 0.4 V.

The half-to-half offset is less than half of the previous cell's, which had single-fin and 2-fin devices in its decision path, but it is still above the plan's 5 mV. By the rule that the duty error is the offset difference over twice VREF, 6.1 mV sigma is about 1.2 % of duty a sigma, against 2.6 % for the previous cell. With mismatch on the input pair alone the spread was 5.7 mV sigma over seeds 1 to 8, and with mismatch on the diodes and mirrors alone 6.4 mV, so both share it. A larger input pair did not lower it beyond what 12 seeds resolve, and larger or longer diodes and mirrors lengthen Td or move the trip (see below). Neither cell meets the plan's 0.3 mV for Vn on this definition.

## Tried and not kept

Each line changed one thing in the sizes of the time and was run at the code nearest 3.0 GHz at tt (band 11, fine 493, or band 12, fine 475 for the last sizes) by `dco::measure_code` on scratch netlists of this branch. Td is given before and after the change.

| Change | Td at 3.0 GHz, before and after | Other effect |
|---|---|---|
| tail 600 uA, diodes and mirrors 72 fins | 58.0, 65.4 ps | |
| tail 800 uA, diodes and mirrors 96 fins | 58.0, 74.4 ps | |
| input devices at 40 nm | 54.7, 64.1 ps | twice the area for matching |
| input devices at 60 nm | 54.7, 70.3 ps | three times the area |
| diodes and mirrors at 40 nm | 55.2, 55.1 ps | offset 7.2 mV sigma over seeds 1 to 8, no better; with 256-fin inputs the slow-ramp trip moved to -8.9 mV at ss |
| keeper on each NAND output | 51.7, 61.6 ps | |
| second inverters with a 4-fin PMOS | 51.6, 62.2 ps | duty 48.5 % |
| pull-down as a two-NMOS stack on the latching node, no NAND | 56.8, 58.0 ps | with 4-fin stack devices the DCO did not start |
| input devices of 256 fins | 55.2, 54.1 ps | offset 5.9 mV sigma over seeds 1 to 12, Vn 1.58 mV, timing capacitance 5 fF higher; not kept because the offset did not move beyond the spread of 12 seeds |
| diodes and mirrors of 64 fins, inputs of 256 | 54.1, 63.2 ps | |
| M5 from the buffered output instead of the latching node | 54.5, 58.0 ps | trip from -2.0 to +1.4 mV at tt and from -9.8 to +3.3 mV at ss, with a 1:1 mirror instead of 56 against 48 fins |

## Noise at ss

The model bench's jitter estimate gave 9.75 ps at ss on commit ad5328b (`tclsh bench/lawtick_tb.tcl model ss`), of which the comparator gave 8.80 ps from a Vn of 0.727 mV, taken 5 mV below the trip at SB with a gain of 18.5. The same deck with a contributor summary (`noise ... 1`, then `print all` in the noise2 plot) split the 181 mV² of output noise at SB as follows: the latch resistor RFS 100, the mirror NMS 22, the input pair NI1 and NR1 16.5 and 15.9, the diode NA1 13.5, the first inverter 9.2 and the tail 1.4. RFS lies in series with the gate of NMS, so its thermal noise reaches SL with the mirror's gain, and at 1.5 kOhm times res_factor it outweighed every device of the cell (doc/notes/ddlc-latch-resistor-noise.md).

### Screening

Each variant below was screened on scratch netlists of commit ad5328b with the bench's own procedures: `jitter::comparator_vn` for the V1 half at the ss bias of that run (VREF 251.7 mV, VBP 300.6 mV), and `dco::measure_code` at the code nearest 3.0 GHz (band 12, fine 475 at tt and band 20, fine 488 at ss). Td is per cycle. These are single decks, not model bench runs.

| Variant | Vn at ss | Trip at ss | Td at tt | Td at ss | Note |
|---|---|---|---|---|---|
| ad5328b as drawn | 0.729 mV | -2.46 mV | 55.9 ps | 83.7 ps | |
| RFS 0.5k, NFS 48 fins | 0.645 mV | -2.62 mV | 52.7 ps | 80.5 ps | |
| RFS 0.25k, NFS 96 fins | 0.613 mV | -2.62 mV | 58.9 ps | 87.4 ps | CK duty 46.7 % at ss |
| RFS 0.25k, NFS 48 fins | 0.605 mV | -2.46 mV | 49.2 ps | 76.3 ps | CK duty 48.0 % at ss |
| RFS 0.15k, NFS 48 fins, 2 fF on SB | 0.535 mV | -5.11 mV | 57.4 ps | 90.8 ps | netlists of 9edead3; gain at SB fell to 11.2 |
| RFS 0.5k, NFS 48, diodes and mirrors at 40 nm | 0.663 mV | -8.59 mV | | | |
| RFS 0.25k, NFS 96, diodes and mirrors of 32 fins | 0.672 mV | -8.59 mV | | | |
| RFS 0.5k, NFS 48, tail 600 uA (NB1 of 3 fins) | 0.691 mV | -6.11 mV | | | |
| RFS 0.5k, NFS 48, tail of 500 or 600 fins | | | | | path sweep stopped, "Transient op failed" |
| RFS 0.25k, NFS 96, inputs of 256 fins | | | | | path sweep stopped, "Transient op failed" |
| RFS 0.5k, NFS 48, 3 fF on SL and RL | 0.522 mV | -2.62 mV | 65.6 ps | 97.9 ps | |
| RFS 0.25k, NFS 48, 2 fF on SB and RB | 0.513 mV | -2.46 mV | 58.5 ps | 92.3 ps | kept |
| RFS 0.25k, NFS 48, 4 fF on SB and RB | 0.457 mV | -2.46 mV | 67.1 ps | | |

More tail current and a smaller or longer mirror did not help: each raised the mirror's share or moved the trip by 4 to 6 mV, and a larger tail or input pair left the jitter bench's path sweep without an operating point at its first step. Once RFS no longer dominates, the remaining noise is shared about equally by the mirror pair and the input pair, and Vn then falls only with the bandwidth at SB, which costs about 4.5 ps of Td at tt for each fF.

### Attempt 1

RFS and RFR are 0.25 kOhm times res_factor, NFS and NFR have 48 fins so that they still hold the mirror's gate low against the smaller resistor, and CSB and CRB (2 fF times cap_factor) band-limit SB and RB. The figures are from the model bench on commit 9edead3 (`tclsh bench/lawtick_tb.tcl model ss` and `model tt`) and the DCO bench on the same commit (`signoff sim signoff/lawtick.toml dco --corner ss`), all from schematic netlists with wire load.

| Figure | ss, before (ad5328b) | ss, attempt 1 | tt, attempt 1 | Run |
|---|---|---|---|---|
| Vn (vn_mv), node and gain | 0.727 mV, SB, 18.5 | 0.513 mV, SB, 18.5 | 0.439 mV, SL, 14.8 | model bench |
| comparator term (rj_comparator_ps) | 8.80 ps | 6.23 ps | 4.99 ps | model bench |
| charging current, reset, TDC | 3.17, 2.03, 1.75 ps | 3.24, 2.08, 2.12 ps | 3.79, 1.68, 1.02 ps | model bench |
| random jitter (rj_ps) | 9.75 ps | 7.65 ps | 6.61 ps | model bench |
| Td of the model's oscillator | 82.9 ps | 91.3 ps | 57.2 ps | model bench |
| Td fitted over the DCO bench's runs | 73.2 ps | 76.9 ps | | dco bench |
| Td at the code nearest 3.0 GHz | 83.7 ps | 92.3 ps | | dco bench |
| range_low, range_high, band_overlap | 0.762, 4.061 GHz, 87.1 % | 0.773, 3.955 GHz, 87.3 % | | dco bench |
| CK duty at 3.0 GHz | 49.22 % | 49.35 % | | dco bench |

The DCO figures before the change are from `signoff sim signoff/lawtick.toml dco --corner ss` on commit 7eb58e2 (doc/dco.md), whose comparator has the devices of ad5328b but whose vref_bias is the one before the filter. At ff, `tclsh bench/lawtick_tb.tcl model ff` on the same commit gives 5.62 ps, with the comparator at 3.34 ps from 0.314 mV. The comparator's path sweep, which stopped at ff with "Transient op failed" on ad5328b, reaches its trip on this cell. `signoff sim signoff/lawtick.toml model --corner ss` on the same commit reads the jitter row as met at 7.647 ps, and the stretch row of 6 ps as missed. The estimate therefore meets the jitter row at tt, ss and ff, with 0.35 ps in hand at ss, which is less margin than the 5 ps comparator term that was aimed at.

At tt, `signoff sim signoff/lawtick.toml dco --corner tt` on 9edead3 gives 1.000 and 5.216 GHz, 87.5 % overlap, Td 54.4 ps fitted and 57.9 ps at 3.0 GHz (54.4 and 55.9 ps on commit fd9e1c0), and 50.68 % CK duty at 3.0 GHz. The half-to-half offset over seeds 1 to 12 at tt, from the trip decks of bench/lib/ddlc.tcl run by a script outside the bench, is 5.22 mV sigma (mean +2.00 mV) on 9edead3 and 5.22 mV sigma (mean +2.03 mV) on the netlists of ad5328b, so the change leaves it where it was. The 6.1 mV of the comparison above is from commit 5ffb789. On 9edead3, bench/ddlc_tb.tcl stops at its own noise step, where neither the stepped nor the path operating point leaves S low, so it gave no Vn, power or Td figures for this cell.
