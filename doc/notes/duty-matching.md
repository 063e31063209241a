# Duty under mismatch: comparator halves, CK buffer and clock gate

## Symptom

The first full run of bench/duty_tb.tcl at tt (commit 1f00937, 32 seeds, schematic netlists) gave a CKOUT duty of 46.58 % (seed 9, 3.0 GHz) to 51.96 % (seed 4, 3.0 GHz), so seed 9 missed the specification's 47 %. The spread was 1.27 % sigma at 3.0 GHz and 1.05 % at 1.5 GHz, against a nominal duty of 50.08 %.

## Cause

The same 32 seeds were run on the cells of commit 1f00937 with mismatch kept in one group of cells at a time (`tclsh bench/duty_tb.tcl tt CELLS`) and in the ddlc's comparator halves or latch alone (scratch copies of the ddlc netlist with the other devices' draws multiplied by 0). Sigma of the CKOUT duty over the 32 seeds, in percent:

| Mismatch in | 3.0 GHz | 1.5 GHz | lowest seen |
|---|---|---|---|
| every cell | 1.27 | 1.05 | 46.58 |
| ddlc | 0.99 | 0.98 | 46.76 |
| ddlc comparator halves only | 0.91 | 0.92 | 47.13 |
| ddlc latch only | 0.28 | 0.21 | 49.56 |
| dco_core (CK buffer) | 0.41 | 0.20 | 49.18 |
| output gate (sync_flop, icg, clkbuf) | 0.46 | 0.23 | 48.99 |

The comparator halves dominate, and their term is the same at both frequencies, as an offset against VREF is a fixed share of the ramp. The CK buffer and the output gate together add about 0.6 % at 3.0 GHz, half of that at 1.5 GHz, as delay terms do. CK drove the divider and the output gate (about 90 fins of gates) from one 3-fin inverter, so its edges took 35 and 26 ps (10 to 90 %). A threshold offset in any gate that CK drives then became a skew of about a picosecond, and the 1-fin, 2-fin and 3-fin devices of the CK buffer and of the clock gate's NAND carried 14 to 18 mV of offset sigma each.

## Fix

The CK buffer was sized for matching: NO2N and NO2P went from 3 to 12 fins, so CK's edges are near 10 ps, NO1P from 2 to 8 fins, and NO1N, whose weakness matches the rising CK edge to the latch, from one fin at 40 nm to four at 60 nm (7.2 mV of sigma against 17.7). The clock gate's NAND went to 4 and 6 fins and its output inverter to 12 fins a side. The cells' comments give each size.

| Mismatch in (tt, 32 seeds) | before, 3.0 / 1.5 GHz | after, 3.0 / 1.5 GHz |
|---|---|---|
| dco_core | 0.41 / 0.20 % | 0.13 / 0.07 % |
| output gate | 0.46 / 0.23 % | 0.15 / 0.08 % |
| every cell | 1.27 / 1.05 %, 46.58 to 51.96 % | 1.01 / 0.96 %, 47.10 to 51.80 % |

The nominal duty at CKOUT moved from 50.08 to 50.37 % at 3.0 GHz, which sits the spread nearer the middle because the comparator halves pull the mean down by about 0.25 %. The ddlc was not resized, because it is being redrawn as two latching comparators with cross pull-downs.

## Limits

The rows are still not met. At ss (commit 240af9a, seeds 1 to 30) the duty reaches 46.01 % (seed 9, 1.5 GHz) with 1.24 and 1.36 % of sigma, and the comparator halves are the term that decides it, as at tt. The ddlc's redraw must bring the offset of one half against the other down by about 40 % from the present cell's at ss, so that the comparators give about 0.6 % of duty sigma. A run with a fixed offset on one comparator input, which would turn that into millivolts, was prepared and not run.
