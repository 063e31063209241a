# Closed loop

Lawtick's loop is judged at every corner by two runs, because the whole loop on transistors costs about an hour of one core a corner. The settling run closes the loop through the product's reference buffer, TDC and logic around the model's oscillator and divider, fitted at that corner, and shows that lock is reached and held. The transistor run then starts the whole transistor deck from a preset near lock, steps the phase, and shows that every divided-clock period holds N oscillator periods and that every correction has the right sign. The model is started the same way, and its edge errors are compared with the transistor run's. One Tcl script, bench/lawtick_tb.tcl, does all of this (`tworun`), runs the model bench (`model`, see model.md), the whole transistor loop (`loop`) and the pulling run (`pulling`). After the block runs, `tworun` writes the blocks' figures to settling_inputs.txt and starts the settling run in a process of its own (mode `settling`, logged in settling.log), while it runs the transistor deck and the model itself, because each deck takes about an hour of one core since the preset start runs the bias wait. It fails if the settling run fails or prints no figure.

Since the preset start runs the bias wait, the bench costs 80 to 105 min of CPU a corner (CI of commit 66a87af, below), more than CI's whole budget on a machine with 2 cores. It therefore runs outside CI, as `make tworun CORNER=tt` (ss, ff), and its rows stand in signoff/pending with the figures of its last runs, those below.

## Block measurements

Each run measures the blocks it needs at its own corner, because benches share no results.

1. The DCO is run at fine code 512 in the band that the model's first guess gives for 3.0 GHz and for 1.5 GHz, then at codes 320 and 704 of the band that puts 3.0 GHz nearest mid-code. A least-squares fit of f = fi / (1 + Td fi), fi = fu (base + band) + dfi fine, gives the model's oscillator.
2. A short run of the TDC with the reference buffer (ten offsets on a 5 ps grid) gives tau and the DIV lead at which the code reads 8.
3. The preset is the code nearest 3.0 GHz on the transistor DCO. Codes are stepped towards the target until two adjacent codes bracket it, and the nearer is kept, so the preset is within half of the local step.
4. G = Kdco / (f0 fref tau) is written into the logic's GAIN register, where Kdco is the mean gain between codes 320 and 704.

## Starting the loop

Every deck runs lawtick_ctrl through d_cosim, and every analog control it drives (DCO_EN, DIV_RSTB, GATE_EN, DIV_N, BAND, FINE) reaches the blocks through a dac_bridge and a logic_buf. BIAS_EN is the exception: the transistor deck holds it high from a source, so that its operating point has the bias settled, because the bias needs about 0.2 us and the deck starts near lock. The logic's own BIAS_EN drives only its wire load there. The logic starts through its registers: GAIN on cycle 1, MANUAL (band and preset code) on cycle 2, and CTRL with preset start, N = 12 and a hold count on cycle 3. The sequencer then runs its bias wait of 250 reference cycles, which also covers the 16 cycles that the logic needs after a GAIN write to scale its gains. The bias is already settled in the deck, so the first 254 reference edges come every 0.25 ns, while the DCO is still held off. The reference buffer, the TDC and the logic follow 4 GHz, and each nanosecond of them costs 500 time points at the 2 ps step. DCO_EN rises on edge 254, the last fast edge, DIV_RSTB on edge 255, and from edge 254 on the reference runs at 250 MHz. The transistor run fails unless DCO_EN rises once, between CKREF edges 254 and 255. The fine code holds the preset until the hold count has passed, and the filter's first update comes one edge after the compared edge.

| Cycle | Event |
|---|---|
| 1, 2 | GAIN and MANUAL written |
| 3 | CTRL written (preset start, N = 12, hold) |
| 4 | BIAS_EN rises, the bias wait begins |
| 254 | DCO_EN rises, FINE = preset |
| 255 | DIV_RSTB rises |
| 256 | first clean DIV edge |
| 256 to 259 | preset held; the transistor run measures its frequency offset |
| 258 + 2.5 ns | the run pauses, reads DIV's edges at 257 and 258, sets the stretch before edge 259 and resumes |
| 259 | compared edge, the phase step late of code 8 |
| 260 | first fine update |

Both runs place the phase step within the run (loop::placed_tran, notes/loop-cpu.md). The run pauses 2.5 ns after edge 258, before the reference would start to hold its phase, measures DIV's edges nearest CKREF edges 257 and 258 at the TDC's ports, predicts from DIV's last period where it lands on edge 259, and stretches the reference period before edge 259 so that DIV lands 6 tau late of the code-8 point there; the stretch is the predicted skew less the target, plus a period if that is negative. The stretch holds the reference's phase still in the middle of the low half, so that edges 258 and 259 keep the shape of unstretched edges (notes/loop-reference-stretch.md). The bench checks the stretch that the run printed against the one that the waveforms' edges give and against CKREF's stretched period, and fails if either differs. The oscillator keeps running at its preset through the stretch, so this is a step of the reference's phase, as a real phase step would be. The transistor run ends 12 cycles after the first fine update, the settling run 62 cycles after the compared edge.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| tworun.lock_drift_ps | settling | change of the mean DIV minus CKREF edge time at the TDC's ports between the last two windows of 20 reference cycles |
| tworun.lock_spread_ps | settling | peak-to-peak of the same over the last 20 cycles |
| tworun.count_errors | transistor | DIV periods, from the first clean edge on, that do not hold exactly 12 CK rising edges |
| tworun.sign_errors | transistor | cycles whose TDC code is 2 or more steps from 8 and whose new fine code lies on the wrong side of the preset |
| tworun.model_error_pct | transistor and model | RMS difference of the two edge-error trajectories over the 12 reference edges after the first fine update, as a share of the step |
| tworun.power_mw | transistor | supply current of lawtick over its last 6 reference cycles, plus the logic's power from its synthesised netlist with the run's register writes and TDC codes from the first clean DIV edge on (edges 256 to 272) |

A sign error is judged only where the code is two or more steps from 8, because there the proportional path alone (0.14 / G codes a step) outweighs the half code by which the preset may miss 3.0 GHz, and the code set from it must lie on the side of the preset that the error asks for.

The model's DIV is placed on the compared edge where the transistor run had it, and its frequency offset is the one that the transistor run measured while the preset was held (the DIV drift over the three cycles from edge 256 to edge 259, less the stretch, f = 12 / (T + drift)). The agreement therefore compares loop dynamics and does not rest on the preset's half-code error.

## Results

From the sign-off run of `.ci/run` on a clean clone of commit 66a87af with an empty HOME, the last run of the bench on the present circuits and logic, made while it still ran in CI (tworun bench, schematic netlists with wire load; the settling run with the model's oscillator and divider). The model's oscillator takes the running DCO's fine weights at the preset (doc/model.md). The model agreement's attempts are in notes/model-agreement.md.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, preset fine code, G | 12, 448, 0.1893 | 19, 626, 0.0981 | 6, 462, 0.3287 |
| tau of the model's TDC sweep | 6.13 ps | 8.60 ps | 4.84 ps |
| fine weights at the preset, FINE0, FINE1, unary cell | 1.971, 2.718, 64.133 LSB | 1.293, 2.290, 61.472 LSB | 1.118, 3.067, 63.624 LSB |
| settling run: phase step | 6.11 tau | 5.97 tau | 5.87 tau |
| settling run: lock drift, lock spread | 0.012 ps, 3.598 ps | 0.195 ps, 1.228 ps | 4.304 ps, 4.169 ps |
| transistor run: offset while held | 0.5086 MHz | 0.1751 MHz | 0.7165 MHz |
| count errors, sign errors (judged cycles) | 0, 0 (6) | 0, 0 (7) | 0, 0 (8) |
| model against transistors | 7.90 % | 13.84 % | 89.22 % |
| power: transistors, logic, total | 1.1829, 0.4157, 1.5986 mW | 0.9304, 0.4205, 1.3509 mW | 1.5625, 0.4196, 1.9821 mW |
| settling run CPU, transistor run CPU, whole bench CPU | 1754, 3909, 5128 s | 1709, 3622, 4756 s | 1721, 3692, 6295 s |

`make tworun` at tt, ss and ff on the sources of commit 6d558eb, run by hand with the three corners at once on an otherwise idle machine, read every figure of this table the same in its printed digits, except the CPU: settling run 1464, 1368 and 1326 s, transistor run 3553, 3183 and 3568 s, whole bench 5419, 4921 and 6270 s, and 66.2, 59.6 and 82.7 min of wall time on two processes each.

The power row of the specification reads tt only. At ff the transistor run found no operating point with its six solver settings and started from the solution with shunts, with the DCO's stop flop and the divider's run flop held there (notes/loop-ff-operating-point.md), which its CPU includes. The settling run at ff drifts by 4.3 ps, against 0.003 ps before the DCO's stop cell came in, because the running DCO's fine weights at the preset moved with the cell (FINE0 from 1.648 to 1.118 LSB, FINE1 from 2.332 to 3.067 LSB): the core and the comparator are now enabled by RUN from the stop cell's 4-fin NOR, and the same deck with them enabled by the bench's 1-fin DCO_EN inverter gave the earlier step of fine 460 to 462 at ff, band 6 (2.821 MHz against 2.793 MHz, and 3.674 MHz with RUN), from `dco::measure_code` on scratch copies of the netlist at 4 and 16 periods. How the enable's driver moves the weights was not taken apart. The drift stays within the row's 8 ps.

The settling and transistor runs each hold about 31,000 more time points than before the preset start ran the bias wait, which the whole-bench CPU shows (1640, 1502 and 2302 s on commit bb079b0). At tt the transistor deck's operating point now fails with KLU and is found by the default solver (the transistor deck of that run, rerun to its operating point alone with KLU: singular matrices at an internal node of the TDC sense amplifier xtdc.xsense11, after which source stepping and the transient operating point fail; what changed this since commit bb079b0, whose deck found its operating point with KLU at tt, was not traced), and the offset while held moved from 0.5427 to 0.5086 MHz and the model agreement from 5.22 to 7.90 %, which the solver may explain as it did at ff before (notes/ci-cpu-budget.md), but that was not shown. The model agreement at ff reads 89.22 % on this start (88.31 % on commit bb079b0), against 6.26 % before the stop cell, and stands in signoff/pending. The transistor run counted and corrected right (no count or sign errors), so its edges moved away from the model's for a reason that was not traced.

The model runs a simulated microsecond in about 2 s of CPU (model bench, sequence of cold start and ratio changes), and the whole transistor deck in about 17,000 s (4730 s for 285 ns in make loop at tt), some 8,500 times as long.

## CI's CPU time

CI must land within 120 min on a machine that may have 2 cores, which asks for about 150 min of CPU. Each bench prints its own CPU time (cpu_s, or bench_cpu_s for the loop benches, and the gate bench's sweep, stop and DCO stop runs), in seconds. The tworun bench runs outside CI (above). From the sign-off run of `.ci/run` on a clean clone of commit 7d3f7c4 on 8 cores, beside the run of commit 0165892, whose benches are those of commit bb079b0 and which still had the tworun bench:

| Bench | tt | ss | ff | Sum | 0165892, sum |
|---|---|---|---|---|---|
| tworun | not in CI | | | | 5444 |
| dco | 1737 | 1606 | 2667 | 6010 | 2404 |
| divider | 1688 | 1719 | 1515 | 4922 | 2019 |
| duty | 1597 | 1992 | 1316 | 4905 | 2026 |
| model | 650 | 675 | 648 | 1973 | 935 |
| preset_start | 602 | 578 | 625 | 1805 | not in CI |
| gate | 544 | 559 | 553 | 1656 | 643 |
| tdc_codes | 278 | 453 | 210 | 941 | 407 |
| duty_nominal, seven corners | | | | 445 | 190 |
| dco_start, six corners | | | | 282 | 127 |
| dac_dnl, nine corners | | | | 64 | 36 |

The whole run took 428.7 min of CPU and 74.0 min of wall time and ended SIGNOFF OPEN. The benches that did not change since commit bb079b0 took 2.1 to 2.6 times the CPU that the run of commit 0165892 recorded, on a slower machine, so the sums of the two runs do not compare. On 2 cores of this machine CI would need about 215 min. ci_cpu_budget stands in signoff/pending (notes/ci-cpu-budget.md).

## Time step

FinFET decks of the kit need a largest step of 2 ps (notes/tdc-timestep.md). The settling run has no FinFET that switches away from the reference edges, so a small Verilog-A module (model/lawtick_step.va) bounds the step at 2 ps within a window from 60 ps before to 150 ps after every rising and falling reference edge, lets the bound grow slowly to 5 ps by 300 ps after it, and lets it grow to 100 ps between the windows, from 60 ps before the edge on which DCO_EN rises. DIV meets CKREF within the TDC's range of that window. At ss the reference buffer starts to move 30 ps before an edge and the TDC's sense amplifiers come to rest 308 ps after a falling one (notes/loop-settling-windows.md). Before that edge the reference edges come every 0.25 ns and the step stays at 2 ps. The window's edge grid moves with the stretch when the run resumes, and DIV stays within the window once the phase is placed, because the step is 6 tau. In the stretched period itself DIV runs down the TDC line with every sampler open and no CKREF behind it, which is slower, so the windows reach 450 ps after each edge from the pause to half a period after the stretched edge (notes/loop-stretch-window.md). The transistor run keeps 2 ps throughout, because its DCO switches every 167 ps once it runs; a larger bound before DCO_EN rises stopped the runs (notes/loop-timestep-stall.md).


## Cost of the tworun bench

The settling run's windows were narrowed and the transistor deck's operating point at ff moved to KLU on commit 92b0da3 (notes/loop-settling-windows.md, notes/loop-ff-operating-point.md). The table compares runs of `signoff sim signoff/lawtick.toml tworun --corner C` on that commit, the three corners at once beside other simulations (load average about 8 on 8 cores), with CI's run of commit 87ff660, which had the machine to itself. Schematic netlists with wire load; Newton iterations include the operating point.

| Count | tt | ss | ff |
|---|---|---|---|
| settling run: time points | 37,764 to 32,713 | 37,763 to 32,712 | 37,702 to 32,651 |
| settling run: Newton iterations | 100,629 to 91,327 | 103,352 to 94,356 | 99,008 to 89,659 |
| transistor run: time points | 38,895, unchanged | 38,921, unchanged | 38,904, unchanged |
| transistor run: Newton iterations | 133,063 to 133,067 | 128,874 to 128,872 | 137,482 to 134,093 |
| transistor run: settings tried for the operating point | 1, KLU | 1, KLU | 6, the last on the default solver, to 1, KLU |
| settling run: CPU | 388 to 486 s | 390 to 506 s | 386 to 413 s |
| transistor run: CPU | 975 to 1223 s | 953 to 1214 s | 1076 to 1245 s |
| whole bench: CPU | 1559 to 1970 s | 1520 to 1945 s | 1790 to 1927 s |

The CPU seconds of the new runs are not comparable with CI's, because the transistor run, unchanged at tt and ss to the iteration, took a quarter more CPU under that load. Under the same load the transistor run at ff now costs what it costs at tt (1245 s against 1223 s), where in CI it took a tenth more. The settling decks of CI's run at tt, the old windows beside the new, took 464 s and 429 s of user CPU at once on the same machine, 8 % less. From the counts and CI's own times, the cuts should save about 30 s a corner in the settling run and, at ff, about 225 s more in the transistor run's operating point and solver, some 315 s of the bench's 4869 s in CI. That is an estimate, because CI was not rerun.

Every figure of the bench is CI's at tt and ss in its printed digits, except the offset while held at tt (0.6124 against 0.6126 MHz). At ff the settling run is unchanged, and the transistor run on KLU moved DIV's edges by 0.06 to 0.22 ps against the default solver's from the first clean edge on. That moved the offset while held from 0.848 to 0.866 MHz, the step from 5.99 to 5.96 tau and the model agreement from 6.26 to 5.75 %. Count and sign errors (0, 0 over 8 judged cycles), power (1.971 mW), drift and spread are unchanged.

The transistor run is 77.5 ns of the whole deck at 2 ps, 38,900 points that hold the preset's three cycles and the 12 cycles after the first correction, and it is three fifths of the bench at every corner. The bench cannot come near 3600 s over the three corners while that run keeps its cycles and its step.

## Whole loop and pulling run

`make loop CORNER=tt` runs the transistor deck of the tworun bench for 62 reference cycles after the first fine update and prints the lock figures of the whole transistor loop beside the others. `make pulling CORNER=tt` holds the fine code 20 codes above the preset for 15 cycles with the filter held and prints the mean per-cycle drift of DIV, the drift that G predicts, and the ripple of the per-cycle drift (half its peak-to-peak), whose amplitude bounds the lock range of any pulling.

### Whole loop

`make loop CORNER=tt`, run by hand, whole transistor deck (schematic netlists with wire load), 62 reference cycles after the first fine update, with the preset and step of the tworun bench's transistor run on the same sources. The run on the sources of commit e7688ba placed the step within the run (stretch 183.5 ps before edge 22, step 5.99 tau, offset while held -0.404 MHz); the run on the sources of commit e3456a0 had an open run place it (step 6.25 tau, offset while held -0.395 MHz). doc/lock_transient.png (`make plot`) is from the run of commit 58a3fa8 with the CK latch, below.

| Figure | e3456a0 | e7688ba |
|---|---|---|
| lock drift (last two windows of 20 cycles) | 3.564 ps | 3.394 ps |
| lock spread (last 20 cycles) | 3.902 ps | 3.955 ps |
| count errors over DIV periods, sign errors (judged cycles) | 0 over 66, 0 | 0 over 66, 0 (9) |
| power: transistors over the last 6 cycles, logic, total | 0.676, 0.389, 1.066 mW | 0.676, 0.389, 1.065 mW |
| closed run: CPU, time points | 4730 s, 142,639 | 3120 s, 138,889 |

The whole transistor loop holds lock within the rows' limits (8 ps drift, 60 ps spread); its drift and spread are larger than the settling run's, which has the model's linear oscillator and ideal divider.

With the section IV comparator, the filtered bias and the CK buffer sized for matching (commit 2515196, before the comparator's noise change), `make loop CORNER=tt` read a drift of 5.470 ps and a spread of 3.621 ps, with no count or sign errors over 38 judged cycles, a model agreement of 15.33 % and 1.551 mW. The same run with every wire load doubled (doc/wire_load.md) read 0.510 ps and 3.631 ps, no errors over 23 judged cycles, 16.46 % and 1.561 mW, with the TDC's tau at 8.34 ps against 6.25 ps.

With the CK latch, `make loop CORNER=tt` on the sources of commit 58a3fa8 (run by hand on a shared machine) read a drift of 5.587 ps and a spread of 5.429 ps, with no count errors over 66 DIV periods and no sign errors over 41 judged cycles, a model agreement of 15.23 % and 1.576 mW (1.178 mW transistors, 0.398 mW logic), in 5706 s of analysis and 138,948 time points. The same run with every wire load doubled is in doc/wire_load.md.

The same target was run once at ss and at ff (`tclsh bench/lawtick_tb.tcl loop ss` and `loop ff`, the commands of `make loop CORNER=ss` and `CORNER=ff`) on the sources of commit ed9fa24, which has the comparator with a separate latch and the unfiltered bias. Both hold lock within the rows' limits.

| Figure | ss | ff |
|---|---|---|
| preset (band, fine), Kdco, G | 18, 506, 0.700 MHz a code, 0.112 | 6, 412, 1.316 MHz a code, 0.351 |
| TDC tau, stretch before edge 22, step | 8.33 ps, 202.5 ps, 5.96 tau | 5.00 ps, 171.8 ps, 5.96 tau |
| offset while held | -0.778 MHz (-1.11 codes) | 0.834 MHz (0.63 codes) |
| lock drift (last two windows of 20 cycles) | 3.586 ps | 0.397 ps |
| lock spread (last 20 cycles) | 2.831 ps | 0.341 ps |
| count errors over DIV periods, sign errors (judged cycles) | 0 over 66, 0 (56) | 0 over 66, 0 (58) |
| model against transistors over 12 cycles | 20.98 % | 18.80 % |
| power: transistors, logic, total | 0.561, 0.400, 0.961 mW | 0.865, 0.393, 1.258 mW |
| closed run: CPU, time points | 3084 s, 138,948 | 3467 s, 138,949 |

### Pulling run

Runs by hand of `make pulling` with the steered fine DAC, whole transistor deck (schematic netlists with wire load), on the sources of commit e3456a0 (first 16 reference edges every 0.5 ns); the pulling run has no stretch. 16 per-cycle drifts each. On the sources of commit e7688ba (first 17 edges every 0.25 ns) the run at tt gave -25.429 ps against -25.516 ps, with a ripple of 0.429 ps (875 s, 38,771 time points).

| Corner | preset (band, fine) | held code | mean drift a cycle | drift that G predicts | ripple | deck CPU, time points |
|---|---|---|---|---|---|---|
| tt | 11, 466 | 486 | -25.477 ps | -25.516 ps | 0.342 ps | 1283 s, 42,521 |
| ss | 18, 506 | 526 | -18.830 ps | -18.670 ps | 1.558 ps | 1207 s, 42,521 |
| ff | 6, 412 | 432 | -35.533 ps | -35.094 ps | 0.476 ps | 1305 s, 42,539 |

A code held 20 codes away drifts as G predicts within 0.2 % at tt, 0.9 % at ss and 1.3 % at ff, with no approach to a fixed point, so the breakpoint-free reference leaves no numerical lock (notes/loop-pulling.md). The ripple comes from the reference cycle's own pattern on the DCO: in a top-level deck with ideal controls at tt, the DCO's frequency alternated by about 1 MHz between successive 2 ns windows. It stays well under the 19 to 36 ps a cycle of the drift.

The first loop on transistors (8-bit DAC, the filter alone) settled at tt with a drift of 0.027 ps and a spread of 0.419 ps over 62 cycles, and its held-code figures carried the numerical lock of notes/loop-pulling.md.
