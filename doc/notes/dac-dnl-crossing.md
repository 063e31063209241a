# Fine DAC DNL at the fast, cold crossing with high R and C

## Symptom

`make crossings BENCHES=dac_dnl` gave dac_dnl.dnl_min_lsb = -0.7922 LSB at ff_rc_high (seed 31, code 896), beyond the -0.75 LSB of fine_dac_dnl, on commit 2515196 and again on commit 51531f6. The bench took 80 s of CPU at ss_cold and 63 s at ff_rc_high on 51531f6, against about 18 s at the other two crossings (410 s and 268 s on 2515196).

## Cause

The bench, not the cell. Every seed deck found its operating point at codes 0 and 1023 through source stepping, and in the cold runs 5 to 12 of the 32 seeds failed source stepping and fell back to gmin stepping. A stepped operating point stops once Newton's updates fall within reltol (1e-3), and here that left single cell currents off by a few tenths of an LSB, unevenly from cell to cell. At seed 31 on ff_rc_high the stepped point read the six binary cells together at 63.345 LSB and unary cell 14 at 63.553 LSB, so the step into 896 was 0.208 LSB (DNL -0.792). Newton started from the nominal operating point reads 63.006 and 63.595 LSB, a step of 0.589 LSB (DNL -0.411). That solution moves by at most 41 pA a cell (0.001 LSB) when reltol is tightened to 1e-4, while the stepped deck finds no operating point at all at 1e-4. At seed 31 on tt the stepped point put every unary cell 0.10 to 0.18 LSB below the started one.

The real spread is still widest at ff_rc_high. The high resistors lower VREF/Rb, so the fine LSB is smallest there among the fast runs (24.5 nA least, against 34.8 nA at ff), and at -40 C the fine fins are nearest weak inversion, where a given threshold shift moves the current most. The worst true step is -0.7315 LSB at seed 20, code 832, where unary cell 13 reads 63.399 LSB against 63.131 LSB for the binary cells. The same seed and code give the worst step at every corner and crossing.

## Fix

bench/dac_dnl_tb.tcl first takes a nominal operating point (no mismatch) at code 0 and at the top code, with the usual settings of dco::run_deck, and prints every node. Each seed then runs two decks, one a code, each with a .nodeset of every node of the nominal point at that code except the nodes that sources drive. Newton converges from there at once, at every corner and crossing. The bench prints how many operating points needed stepping, which is 2 of 66 (the two nominal ones) everywhere.

## Attempts

Figures are dac_dnl.dnl_min_lsb over 32 seeds from the schematic netlists with wire load, with the bench's own cpu_s. Attempt 1 and the before figures come from `signoff sim signoff/lawtick.toml dac_dnl --corner C` at tt, ss and ff and from `make crossings BENCHES=dac_dnl` at the crossings, before on commit 51531f6 and attempt 1 on commit 264ef0c. Attempt 2 comes from `tclsh bench/dac_dnl_tb.tcl C` on commit 264ef0c with the change in the working tree.

| Run | Before | Attempt 1, nodesets | Attempt 2, fine L of 10.24 um as well |
|---|---|---|---|
| tt | -0.4997 LSB, 21 s | -0.4997 LSB, 3 s | -0.2483 LSB |
| ss | -0.3560 LSB, 20 s | -0.3562 LSB, 3 s | -0.1705 LSB |
| ff | -0.7026 LSB, 46 s | -0.6565 LSB, 7 s | -0.3414 LSB |
| ss_cold | -0.5837 LSB, 80 s | -0.5837 LSB, 4 s | -0.2832 LSB |
| ff_hot | -0.4202 LSB, 19 s | -0.4204 LSB, 3 s | -0.2164 LSB |
| ss_rc_low | -0.3198 LSB, 18 s | -0.3200 LSB, 3 s | -0.1581 LSB |
| ff_rc_high | -0.7922 LSB, 62 s | -0.7315 LSB, 5 s | -0.3853 LSB |

With attempt 1 the row is met at every corner and crossing, with 0.019 LSB in hand at ff_rc_high. The seeds' own lines moved by up to 0.045 LSB at tt, 0.014 LSB at ss and 0.41 LSB at ff (seed 32 at ff went from -0.703 to -0.311 LSB at code 576). Those moves are the error of the stepped points, so the old figures cannot be matched more closely by a change of how the points converge. The earlier trial of nodesets on the bias nodes alone (doc/notes/dco-transient-op-fallback.md) gave dnl_max_lsb = 0.716 LSB at ff, the figure that attempt 1 gives, so it had found the same solution.

Attempt 2 doubles the length of every fine source and of the fine diode NFB4 (FINE_LENGTH in scripts/idac_sch.py). It halves the DNL everywhere, because the threshold sigma falls by the square root of two and the fins run further into inversion. It also lowers the fine LSB by about 12 % (21.6 nA least at ss, against 24.6 nA), which shortens the fine reach. It was run in the DNL bench at every corner and crossing, in the DCO bench at tt, ss and ff, and in the nominal duty runs at tt, each with `tclsh bench/BENCH_tb.tcl` with the change in the working tree, on commits 264ef0c to 98a9ab0, which differ only in the DNL bench and documents. The before figures are the CI run of commit b9db915, whose cells are the same.

| Figure | tt before | tt attempt 2 | ss before | ss attempt 2 | ff before | ff attempt 2 |
|---|---|---|---|---|---|---|
| lowest band, fine 0 | 0.998 GHz | 0.998 GHz | 0.773 GHz | 0.773 GHz | 1.317 GHz | 1.317 GHz |
| top band, fine 1023 | 5.203 GHz | 5.256 GHz | 3.941 GHz | 3.967 GHz | 6.696 GHz | 6.832 GHz |
| least band overlap | 87.5 % | 86.9 % | 87.3 % | 86.6 % | 87.6 % | 87.3 % |
| Kdco near 3.0 GHz | 0.858 MHz | 0.869 MHz | 0.620 MHz | 0.504 MHz | 1.197 MHz | 1.218 MHz |
| DCO and bias power at 3.0 GHz | 1.089 mW | 1.084 mW | 0.859 mW | 0.857 mW | 1.429 mW | 1.428 mW |
| nominal duty at 3.0 and 1.5 GHz | 49.93, 50.03 % | 50.09, 50.13 % | | | | |

The range, the overlap and the power hold. Kdco falls by 19 % at ss, so the fine reach that must cover the drift after lock shrinks by as much. That points to the longer sources running short of headroom at 0.665 V, but their VSD was not measured. The model's fine_drift_margin, the duty under mismatch and the bias settling with twice the gate load on VBPF were not run with it. The cell therefore keeps 5.12 um, and attempt 2 stands as the first lever if the DNL margin must grow.
