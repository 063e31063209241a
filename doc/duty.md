# Duty cycle under mismatch

CKOUT is high while CK is high. CK comes from a set-reset latch of the comparator's outputs S and R in dco_core: it rises when R is cleared after V1 reaches the first comparator's threshold, and falls when S is cleared after V2 reaches the second's. One charging current serves both timing capacitors, so the DAC's own mismatch moves the frequency and not the duty. What moves the duty is the difference between the two halves of the oscillator cycle: the two comparators' offsets against VREF (a share of the ramp) and their delays, the latch's set and reset edges, the CK buffer in dco_core, and the clock gate and output buffer. The specification's rows duty_low and duty_high hold the duty at CKOUT between 47 and 53 % with no trim, over a fixed-seed mismatch run at tt, ss and ff.

## Mismatch

Every transistor of vref_bias, idac, dco_core, ddlc, sync_flop, icg, clkbuf, gate_inv and gate_inv_x4 draws a threshold offset (DELVTRAND) with sigma = vt_sigma_mv / sqrt(fins x fingers x L / 20 nm), where vt_sigma_mv is 25 mV at every corner. A one-fin device at 20 nm therefore has 25 mV of sigma, and a 96-fin comparator input 2.6 mV. Each of these cells sets VTMC=vt_mismatch on its devices and defines `.param vt_mismatch=0` ahead of its subcircuit, so every other bench stays nominal. The duty bench puts `.option seed=K` ahead of the header, because the first seed wins, and `.param vt_mismatch=1` after the netlists, because the last .param wins. The seeds are 1 to 32.

## Testbench

bench/duty_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER. Each deck holds vref_bias, the dco (idac, dco_core, ddlc), the divider at N = 12, which is CK's other load, and the output gate (spice/outgate.sp) into the specified 50 fF. Every code input and enable comes from a small inverter. DCO_EN rises at 4 ps from an operating point with DCO_EN low and the bias settled. The output gate's flops start set through initial conditions on their master and output nodes, with the gate's own DCO_EN input held high, so CKOUT follows CK from the first pulse. The opening sequence itself, which would take seven CK periods here, is covered by the gate bench.

Each seed runs at 3.0 and 1.5 GHz. Mismatch moves the frequency of one code by tens of percent, so the bench sets the code of every seed from its own charging current:

1. A nominal run (vt_mismatch = 0) takes DC operating points with DCO_EN low, where the DAC's whole current flows through the cascode into C1's reset switch: at the base code, with each band bit alone, and with the whole fine range. It picks a code for each target, runs a transient there, and fits 1/f = a / I + b to the two frequencies and currents. It also keeps, for each target, the ratio of the code's current to the sum of its bits' currents, because the band units lose a little current as the cascode's source rises with the total.
2. For each seed, the same operating points give that seed's bit currents. They come from decks of the bias and the DCO alone, which draw the same offsets because those instances come first in the netlist. Each code has its own deck, which takes the nominal run's solution at that code as .nodeset lines, so Newton's method starts beside the seed's solution and needs no source stepping (doc/notes/duty-currents-operating-point.md). The band nearest mid-code (512) and the fine code for the target current follow, as band search would choose them. Where a seed's currents decks still find no operating point, the bench takes a trial run at the nominal code for each target and scales the nominal currents by what it drew, and it prints how many seeds did so.
3. The transient stops 50 ps and 1.66 periods at 97 % of the target frequency after DCO_EN, just past the last edge that the measurement needs (CKOUT's second rising edge comes at most 47 ps and 1.66 target periods after DCO_EN over the 32 seeds at tt, ss and ff). A run that ends short is made again, a period longer. The duty of CK and CKOUT is taken over one whole period from the first edge after start, rising or falling, because a seed whose latch starts set gives a falling edge first. The bench fails when the charging current at the transient's operating point is more than 3 % from the one predicted for the code, which shows a deck whose offsets differ from those of its operating points.

The duty measurement is duty::measure in bench/lib/duty.tcl, and duty::extremes picks the lowest and highest duty over the runs. tests/duty_test.tcl (in `make test-unit`) checks them on clocks of known duty and frequency, on a clock that starts high, on unequal duties in both orders, and on empty, garbled, short and glitched input, each of which must fail.

Run it at one corner with `signoff sim signoff/lawtick.toml duty --corner tt`, or with `tclsh bench/duty_tb.tcl tt` outside sign-off. To find which block moves the duty, list the cells that keep their mismatch after the corner (for example `tclsh bench/duty_tb.tcl tt ddlc`). The bench then copies the other cells' netlists into its run folder with their draws multiplied by 0, so every seed keeps the same offsets in the listed cells. This works outside sign-off only.

`tclsh bench/duty_tb.tcl -nominal CORNER` runs the nominal part alone. Its nominal runs start from the relation and compression that CI's nominal runs at commit 87ff660 fitted at that corner (those of tt at any other corner), so they land within about 1.5 % of 3.0 and 1.5 GHz. A target whose first run is more than 1.5 % off is run again at the code that the fitted relation gives, and that run is reported. The seeds' nominal runs keep the DCO bench's relation, because every seed's code follows from their fit (doc/notes/duty-cpu.md). Sign-off runs it as the bench duty_nominal, whose figures duty_nominal.min_pct and duty_nominal.max_pct (the lower and higher CKOUT duty of those two runs) the project's rows duty_nominal_low and duty_nominal_high hold within the specification's 47 to 53 %. The systematic duty of the devices as drawn must meet the window on its own, and the rows judge it in about 20 s of CPU a corner, where the 32 seeds take several minutes.

| Figure | Meaning |
|---|---|
| duty.min_pct, min_seed, min_ghz | lowest CKOUT duty over the seeds and both targets, and where |
| duty.max_pct, max_seed, max_ghz | highest CKOUT duty, and where |
| duty.frequency_error_min_pct, frequency_error_max_pct | spread of the CK frequency about its target over all runs |
| duty.cpu_s | CPU time of the bench and its ngspice runs |

## Results

Every figure is from the schematic netlists with wire load, over the 32 seeds at 3.0 and 1.5 GHz, from `tclsh bench/duty_tb.tcl CORNER` on the netlists of commit 8aac8ec (the CK latch, the section IV comparator with the 0.25 kOhm latch resistors, the filtered bias, and the CK buffer and clock gate sized for matching), run by hand on a machine shared with other runs. The README gives the figures of the CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| lowest CKOUT duty (seed, target) | 48.02 % (8, 3.0 GHz) | 47.68 % (8, 3.0 GHz) | 48.26 % (8, 3.0 GHz) |
| highest CKOUT duty (seed, target) | 51.81 % (29, 1.5 GHz) | 52.47 % (29, 1.5 GHz) | 51.46 % (29, 1.5 GHz) |
| sigma over the seeds, 3.0 / 1.5 GHz | 0.81 / 0.81 % | 1.04 / 1.00 % | 0.69 / 0.67 % |
| nominal CKOUT duty at the two nominal codes | 49.95 and 50.05 % | 50.01 and 50.16 % | 49.99 and 50.08 % |
| frequency against the target | -3.0 to +2.4 % | -4.8 to +3.7 % | -9.8 to +18.4 % |
| seeds whose currents deck failed, so their codes came from trial runs | 3 | 2 | 15 |
| CPU time | 868 s | 856 s | 2580 s |

duty_low and duty_high are met at every corner. The least margin is 0.53 % to duty_high at ss and 0.68 % to duty_low at ss.

The attempts, all at 32 seeds unless stated:

| Attempt | Change | Lowest and highest duty at ss | Run |
|---|---|---|---|
| 1 | CK buffer and clock gate sized for matching (doc/notes/duty-matching.md) | 46.01 % (30 seeds), not recorded | commit 240af9a |
| 2 | section IV comparator, half-to-half offset halved | 46.83, 52.69 % | CI of commit dbe2175 |
| 3 | comparator's enable devices matched between halves | nominal duty unchanged (48.86 against 48.87 % at 1.5 GHz), seeds not run, not kept | scratch netlists |
| 4 | CK from a set-reset latch of S and R | 47.68, 52.47 % | commit 8aac8ec |

Up to attempt 3 CK followed both edges of S, whose rising edge comes through two inverters after SL and whose falling edge through the other half's decision and the clearing of SL. That difference changes with the ramp's slope (6.7 ps at 1.5 GHz and 14.8 ps at 3.0 GHz at ss) while the CK buffer's asymmetry is fixed, so the nominal duty at ss sat 1.3 % lower at 1.5 GHz than at 3.0 GHz. The latch takes both of CK's edges from clearing events, one in each half, and the nominal duty is now within 0.15 % of 50 % at both targets and every corner (doc/notes/duty-ck-from-s.md).

Without mismatch (`tclsh bench/duty_tb.tcl -nominal CORNER`, at the fitted codes, schematic netlists with wire load, on the netlists of commit 8aac8ec):

| Figure | tt | ss | ff |
|---|---|---|---|
| nominal CKOUT duty at 3.0 GHz | 49.93 % (3.007 GHz) | 49.98 % (2.960 GHz) | 50.01 % (2.997 GHz) |
| nominal CKOUT duty at 1.5 GHz | 50.03 % (1.499 GHz) | 50.13 % (1.498 GHz) | 50.06 % (1.498 GHz) |
| CPU time | 30 s | 30 s | 31 s |

Before the latch (commit 9e2892b) the same runs gave 50.90 and 50.09 % at tt, 50.20 and 48.87 % at ss, and 50.80 and 50.23 % at ff.

## Crossings

The whole bench, 32 seeds at both targets, ran to its end at each crossing of doc/crossings.md with `make crossings BENCHES=duty CROSSINGS=NAME`, on the schematic netlists with wire load. Every crossing meets duty_low and duty_high.

| Crossing | Lowest CKOUT duty (seed, target) | Highest CKOUT duty (seed, target) | Frequency against the target | CPU | Commit |
|---|---|---|---|---|---|
| ss_cold | 48.033 % (8, 3.0 GHz) | 51.741 % (29, 3.0 GHz) | -3.88 to +2.22 % | 696 s | fb54576 |
| ff_hot | 47.750 % (4, 3.0 GHz) | 52.680 % (29, 3.0 GHz) | -2.95 to +6.50 % | 633 s | 2e45b07 |
| ss_rc_low | 47.676 % (4, 1.5 GHz) | 52.653 % (29, 3.0 GHz) | -3.27 to +3.28 % | 538 s | 51531f6 |
| ff_rc_high | 48.330 % (4, 1.5 GHz) | 51.650 % (29, 1.5 GHz) | -6.22 to +2.69 % | 462 s | 6c288f4 |

The log of ss_cold names its commit with +changes, because the crossings page, which the runs before it had rewritten, differed from the commit. At ss_rc_low the bench read 53.25 % on commit 9663dd4, before the CK latch and the comparator's noise change, and the run above has the same bench with the current cells. No clock-path cell was changed. At ff_hot seeds that run 1.5 GHz at the lowest code reach no lower than 1.597 GHz, as at ff. At ss_cold the nominal currents deck finds no operating point with any setting and starts from its own circuit solved with 100 MOhm shunts (doc/notes/crossing-cold-operating-point.md).

The nominal runs alone are also judged at -40 and 125 C with 0.665 V on each corner, by the rows duty_nominal_low_crossing and duty_nominal_high_crossing, which hold the same 47 to 53 % as duty_nominal_low and duty_nominal_high.

`signoff sim signoff/lawtick.toml duty_nominal -j 1 --corner ss,ff` on commit b47295a (schematic netlists with wire load) gave:

| Corner | Temperature | Lower CKOUT duty | Higher CKOUT duty | CPU |
|---|---|---|---|---|
| ss | -40 C | 49.902 % | 49.997 % | 57 s |
| ss | 125 C | 49.986 % | 50.128 % | 25 s |
| ff | -40 C | 49.995 % | 50.037 % | 53 s |
| ff | 125 C | 50.196 % | 50.372 % | 32 s |

The four runs take 167 s of CPU, and the runs at the corners' own temperature and supply are as fast as before (29 s at ss and 31 s at ff). At -40 C the first setting finds no operating point, and the decks start from their own circuits solved with low shunts (doc/notes/crossing-cold-operating-point.md). The nominal runs start from relations fitted at each temperature, so they land within 1.5 % of their targets at once. The rows leave tt out to hold CI's time. On commit dffd5f9 the same bench at tt gave 49.953 and 50.016 % at -40 C, and 50.062 and 50.281 % at 125 C, at 0.665 V.

## Operating points and CPU time

Each duty run starts its operating point from the nominal solution at the same code, which converges where gmin and source stepping fail (doc/notes/duty-operating-point.md). Up to commit 99f050e a seed's currents were the operating points of one deck that altered the code six times, and each altered point fell back to source stepping, which found no solution for some seeds. The bench then took a trial run at the nominal code for each target and ran the code that the scaled nominal currents gave. With the latch, 15 of the 32 currents decks at ff failed, against 7 before, and each failing deck ground through its codes for minutes before the trial runs took over. Four variants of the latch's enable devices were tried on the currents deck of seed 23 at ff: the one without the series PMOS converged there and failed for seeds 6, 9, 13 and 17, and the other three failed for seed 23, so none was kept. Since commit f4ff805 every code has its own currents deck, which starts from the nominal solution at that code and converges without stepping (doc/notes/duty-currents-operating-point.md).

The runs below are `signoff sim signoff/lawtick.toml duty --corner CORNER` on the schematic netlists with wire load, "before" on the bench of commit 99f050e and "after" on that of commit f4ff805 (the netlists are those of commit 8aac8ec in both). They ran two at a time on the shared 8-core machine at a load average of 5 to 10, so the CPU times are higher than those of the runs by hand above.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| seeds that took trial runs | 3 | 0 | 2 | 0 | 15 | 0 |
| lowest CKOUT duty (seed, target) | 48.023 % (8, 3.0 GHz) | 48.023 % (8, 3.0 GHz) | 47.684 % (8, 3.0 GHz) | 47.684 % (8, 3.0 GHz) | 48.260 % (8, 3.0 GHz) | 48.252 % (8, 3.0 GHz) |
| highest CKOUT duty (seed, target) | 51.806 % (29, 1.5 GHz) | 51.806 % (29, 1.5 GHz) | 52.469 % (29, 1.5 GHz) | 52.469 % (29, 1.5 GHz) | 51.464 % (29, 1.5 GHz) | 51.467 % (29, 3.0 GHz) |
| frequency against the target | -3.04 to +2.43 % | -2.94 to +2.43 % | -4.76 to +3.67 % | -4.76 to +2.86 % | -9.78 to +18.40 % | -3.10 to +18.40 % |
| CPU time (cpu_s) | 1204 s | 682 s | 1156 s | 642 s | 3352 s | 779 s |

At tt the lowest and highest CKOUT duty of every seed agree within 0.05 % before and after. The 29 seeds whose currents decks converged before keep their codes within 3 fine codes and their duty within 0.01 %, because two converged solutions from different starts agree only to the solver's tolerance. Seeds 13, 18 and 22, which took trial runs before, now take codes from their own currents, and their duty moves by at most 0.05 % (seed 13's highest, 51.44 to 51.39 %).
 At ss every seed's lowest and highest duty agree within 0.03 %.

At ff the 15 seeds that took trial runs before now take codes from their own currents, and their frequencies land nearer the target. Their lowest and highest duty move by at most 0.07 % (seed 25's lowest, 50.82 to 50.75 %, whose 1.5 GHz run moved from 1.622 to 1.502 GHz), and those of the other seeds by at most 0.01 %. The highest duty of the bench is still seed 29's, now at 3.0 GHz (51.467 %) where it was at 1.5 GHz (51.464 %). The highest frequency error at ff comes from seeds that run their 1.5 GHz target at the lowest code (band 0, fine 0), seven seeds in both runs, of which seed 9 reaches no lower than 1.776 GHz.

Since commit c5b5238 the nominal operating point that gives a seed run its nodeset is taken on the bias and DCO alone, with the divider's and gate's nodes from one nominal operating point with loads at the base code, and decks without a nodeset go straight to source stepping. Each transient stops just past CKOUT's last needed edge, and DCO_EN rises at 4 ps (doc/notes/duty-cpu.md). The runs below are `signoff sim signoff/lawtick.toml BENCH --corner CORNER` on the schematic netlists with wire load. "Before" is CI's run of commit 87ff660 on a machine to itself. "After" is the bench of commit c7369d4 for duty at tt and of commit fbfa62d, which differs only in comments, for the others, run one at a time on the shared 8-core machine at a load average of 4 to 8, so its CPU times read high against CI's.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| duty: lowest CKOUT duty (seed, target) | 48.023 % (8, 3.0 GHz) | 48.023 % (8, 3.0 GHz) | 47.684 % (8, 3.0 GHz) | 47.684 % (8, 3.0 GHz) | 48.252 % (8, 3.0 GHz) | 48.252 % (8, 3.0 GHz) |
| duty: highest CKOUT duty (seed, target) | 51.806 % (29, 1.5 GHz) | 51.806 % (29, 1.5 GHz) | 52.469 % (29, 1.5 GHz) | 52.469 % (29, 1.5 GHz) | 51.467 % (29, 3.0 GHz) | 51.467 % (29, 3.0 GHz) |
| duty: frequency against the target | -2.94 to +2.43 % | -2.94 to +2.43 % | -4.76 to +2.86 % | -4.76 to +2.86 % | -3.10 to +18.40 % | -3.10 to +18.41 % |
| duty: decks, transient time points | 355, 35,440 | 356, 31,108 | 355, 35,440 | 356, 31,108 | 355, 35,440 | 356, 31,108 |
| duty: CPU time (cpu_s) | 511 s | 485 s | 516 s | 497 s | 528 s | 430 s |
| duty_nominal: lower and higher CKOUT duty | 49.932, 50.030 % | 49.932, 50.030 % | 49.983, 50.128 % | 49.986, 50.128 % | 50.009, 50.057 % | 50.009, 50.057 % |
| duty_nominal: decks, transient time points | 5, 2,270 | 3, 939 | 5, 2,270 | 3, 939 | 5, 2,270 | 3, 939 |
| duty_nominal: CPU time (cpu_s) | 38 s | 16 s | 33 s | 17 s | 38 s | 20 s |

The tolerance held was 0.05 % on every seed's CKOUT duty at each target. Against CI's run of commit 87ff660, every seed's duty agrees within 0.0001 % at tt (scratch run of the same bench) and ss, and within 0.001 % at ff (seed 15). At ss duty_nominal reports its first run at 3.0 GHz (band 20, fine 461, 2.961 GHz), where the run before reported the fitted code (band 20, fine 460, 2.960 GHz), so its lower duty reads 49.986 % against 49.983 %. No seed took trial runs at any corner. On the shared machine, scratch runs at tt with every ngspice run counted took 640 s of CPU and 132,115 Newton iterations before, and 490 s and 113,415 iterations after.

## Contributions at tt

Sigma of the CKOUT duty over the 32 seeds with mismatch kept in one group of cells, bench/duty_tb.tcl tt CELLS. The "before" column is the CK buffer and clock gate of commit 1f00937, the "after" column those of commit 581b355 (doc/notes/duty-matching.md).

| Mismatch in | before, 3.0 / 1.5 GHz | after, 3.0 / 1.5 GHz |
|---|---|---|
| every cell | 1.27 / 1.05 % | 1.01 / 0.96 % |
| ddlc | 0.99 / 0.98 % | not rerun |
| ddlc comparator halves only | 0.91 / 0.92 % | not rerun |
| ddlc latch only | 0.28 / 0.21 % | not rerun |
| dco_core | 0.41 / 0.20 % | 0.13 / 0.07 % |
| sync_flop, icg, clkbuf | 0.46 / 0.23 % | 0.15 / 0.08 % |

## Open items

- The duty bench still takes more than the 900 s of CPU over the three corners aimed at: about 1,200 s in CI by the ratio of the scratch runs at tt. Nearly all of it is in the 64 transients, whose 2 ps steps and 3 to 3.4 Newton iterations a time point are set by the deck. The cuts that were tried and left are in doc/notes/duty-cpu.md.
- The contributions table above was measured with the previous comparator and CK buffer and was not rerun with the latch.

## Planted fault

tests/faults/outbuf_pulldown_fingers.patch draws the output buffer's last NMOS with 3 fingers instead of 32. Sign-off applies it to a copy, builds it with `make netlists` and expects the row duty_nominal_high to fail; it reruns the nominal runs at every corner, about 20 s of CPU each, rather than the 32 seeds. Applied to a copy of commit fbfa62d, `tclsh bench/duty_tb.tcl -nominal tt` read 55.62 and 61.15 % in 17 s of CPU, where it kept both first runs. Applied to a copy of commit 8aac8ec, it read 55.62 and 61.16 %, against 49.93 and 50.03 % without it (55.68 and 62.11 % on commit 9e2892b, before the latch). Applied to a copy of commit 240af9a, the whole duty bench at tt read 53.19 to 62.86 %, so duty_high fails with it too. The gate bench was not run with the fault.
