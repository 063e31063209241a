# TDC and reference buffer

The TDC measures the time from the rising edge of CKREF to the rising edge of DIV in steps of one inverter delay (tau). DIV runs down a line of single-inverter stages (tdc_stage). Sixteen sampling latches (tdc_flop) each compare one tap with MID, a mid-rail level held by six stages with input tied to output. Rising taps go to INP and falling taps to INN, so every bit rises as the edge passes. CKREF passes through the same input stages and 8 line stages, each loaded by a dummy stage, and then through a two-inverter driver to the sampling clock (SAMPLE). A second driver makes its complement (SAMPLE_B) through an always-on pass gate in place of the first inverter, so that SAMPLE_B falls as SAMPLE rises. Two loaded stages on the DIV side ahead of the first tap carry the delay of that driver, so code 8 is zero phase error. Static master-slave flops (retime_flop) take the bits on the falling edge of CKREF.

Each sampler tracks its two inputs through pass gates while SAMPLE is low. When SAMPLE rises, the pass gates close and a cross-coupled pair resolves the held voltages, so the decision belongs to that instant whichever way the tap moves. The PMOS and NMOS of each pass gate must close together. Whichever closes last keeps tracking one direction of the tap for longer, which made odd codes narrower than even ones while each sampler drove its NMOS from its own inverter (see notes/tdc-odd-even-codes.md). An earlier sense amplifier that compared each tap with the next one made adjacent bits switch in pairs (see notes/tdc-uneven-steps.md).

The reference buffer (refbuf) is a six-transistor Schmitt trigger followed by three inverters. It squares the slow REF_IN edges and drives CKREF into the TDC, the logic clock tree and the retime clocks.

## Ports

| Cell | Ports, in order |
|---|---|
| tdc | DIV CKREF TDC15 ... TDC0 VDD VSS |
| refbuf | REF_IN CKREF VDD VSS |
| tdc_stage | IN OUT VDD VSS |
| tdc_flop | INP INN CK CKN Q VDD VSS |
| retime_flop | D CK CKN Q VDD VSS |

tdc_flop drives Q high when INP is above INN at the rising edge of CK, and holds Q until CK falls. CKN must be the complement of CK and must cross it with no skew. While CK is low, Q is the complement of INN and carries no decision. retime_flop takes D on the rising edge of CK, and CKN must be its complement. Inside the tdc, CK is CKREF inverted, so the bits change on the falling edge of CKREF.

## Operation

TDC[k] is 1 when the DIV edge has passed tap k at the sampling instant. The code is the number of ones. It is above 8 when DIV leads CKREF (the DCO is fast) and below 8 when DIV lags. Beyond 8 steps the code saturates to all ones (DIV early) or all zeros (DIV late). Because DIV is high for about half the reference period, the sign stays right up to 2 ns either way.

The bits change about 20 ps after the falling edge of CKREF and hold until the next falling edge, so you can read them on the rising edge of CKREF with 2 ns of margin on both sides. SAMPLE follows CKREF by about 12 stage delays. The samplers decide just after SAMPLE rises and hold their decision until it falls, so the retime flops, which close on the falling edge of CKREF, have about 11 stage delays of hold margin.

| Size | Value |
|---|---|
| Transistors in tdc | 642 (64 tdc_stage, 2 in the matching pass gate, 16 tdc_flop of 16, 16 retime_flop of 16) |
| Transistors in refbuf | 12 |
| Load on DIV | one stage of two fins per device, about 0.24 fF |
| Load on CKREF from the tdc | three stages of two fins per device, about 0.7 fF |

The input loads are twice a charge measurement on a minimum inverter at tt.

## Results

The code widths below come from the schematic netlists (with wire load) of the cells of commit e105891, each column from `signoff sim signoff/lawtick.toml tdc_codes --corner X` at its corner. Every column was run with the bench of commit 3187642, which adds a nodeset of the sampling clocks. At tt and ss the bench of commit e105891, whose decks converged without it, gave the same figures, and the same bench on commit d85b5fa, which brought this TDC back, gave the same figures at all three corners.

| Figure | tt | ss | ff |
|---|---|---|---|
| tau, mean width of codes 4 to 12 | 6.33 ps | 8.56 ps | 4.78 ps |
| stage delay of the line (calibration run) | 6.25 ps | 8.55 ps | 4.79 ps |
| widths of codes 4 to 12 | 7.0, 6.0, 6.0, 6.0, 7.0, 6.1, 6.9, 6.1, 6.0 ps | 9.0, 8.0, 9.0, 8.0, 9.0, 8.0, 9.0, 8.0, 9.0 ps | 4.0, 4.9, 5.0, 5.1, 4.9, 4.0, 5.0, 5.0, 5.0 ps |
| widest code, share of tau (width_max_pct, at most 130) | 110.4 % (code 4) | 105.3 % (code 12) | 105.7 % (code 7) |
| narrowest code, share of tau (width_min_pct, at least 70) | 94.6 % (code 6) | 93.5 % (code 5) | 83.7 % (code 4) |
| ngspice wall time of the sweep | 403 s | 507 s | 291 s |

Every code from 4 to 12 is within 30 % of tau at the three corners. At ss, even codes still read 1 ps wider than odd ones, which is the step of the sweep. Before SAMPLE_B (commit 99f050e, same bench), odd codes read 5.0 ps against 7.0 to 8.0 ps at tt (77.6 to 124.1 % of tau) and 6.0 ps against 11.0 ps at ss (67.4 to 123.8 %). The cause and the attempts are in notes/tdc-odd-even-codes.md.

The behavioural model takes tau and the lead of code 8 (zero) from its own short sweep of this TDC with the refbuf and the divider's output stage (model::measure_tdc). A coarse pass of four edges finds code 8, and ten edges in 5 ps steps are then centred on it (see notes/tdc-odd-even-codes.md for why). The figures below come from `signoff sim signoff/lawtick.toml model --corner X` on commit fe6cafc, with the schematic netlists and wire load, and the model's loop figures in the last rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| tau of the model's sweep (tau_ps) | 6.13 ps | 8.60 ps | 4.84 ps |
| lead of code 8 (zero_ps) | -0.01 ps | 0.74 ps | -0.96 ps |
| codes read inside the window | 4 to 12 | 5 to 10 | 3 to 13 |
| loop gain G at 3.0 GHz (block_g) | 0.1882 | 0.0962 | 0.3300 |
| relock after a ratio change (relock_time) | 11.45 us | 12.78 us | 11.10 us |
| cold start (cold_start) | 12.78 us | 14.20 us | 11.77 us |
| random jitter (rj_ps), the larger of the sum (rj_sum_ps) and the quantised loop (rj_loop_sim_ps) | 7.46 ps (7.03, 7.46) | 7.78 ps (7.78, 7.64) | 6.19 ps (6.08, 6.19) |
| CPU of the blocks' runs (block_cpu_s) | 120.4 s | 123.1 s | 133.6 s |

Every row of the model bench is met at the three corners, except the stretch goal jitter_stretch (at most 6 ps), which is missed at each as before. With the TDC of commit 99f050e the jitter row read 7.06 / 8.52 / 6.10 ps at tt / ss / ff (`signoff sim signoff/lawtick.toml model --corner C`), missed at ss through the quantised loop. The model's tau is within 3.2 % of the tdc_codes bench at every corner.

The whole loop with this TDC (`signoff sim signoff/lawtick.toml tworun --corner X` on commit d2063e9) meets every lock row and the power row at the three corners. model_agreement reads 24.97 / 13.70 / 8.66 % at tt / ss / ff, missed at tt as it was with the earlier TDC (notes/model-agreement.md, attempt 6). Once the model took the running DCO's fine weights (attempt 7), the sign-off run of `.ci/run` on commit f0776e0 read 8.47 / 11.46 / 6.26 %.

The figures below come from `tclsh bench/tdc_tb.tcl X` at each corner on the schematic netlists (with wire load) of commit d2063e9, whose cells are those of commit e105891.

| Figure | tt | ss | ff |
|---|---|---|---|
| tau (linear fit over the sweep) | 6.28 ps | 8.60 ps | 4.80 ps |
| narrowest and widest code, 1 to 15 | 6.17 and 6.31 ps | 8.55 and 8.60 ps | 4.70 and 4.90 ps |
| fitted code at zero offset minus 8 | 0.00 | 0.00 | 0.00 |
| code read nearest zero offset | 8 | 8 | 8 |
| codes over the sweep | 0 to 16 | 0 to 16 | 0 to 16 |
| all ones with DIV 1 ns early, all zeros 1 ns late | yes | yes | yes |
| codes that were not a clean thermometer | 0 of 38 | 0 of 38 | 0 of 38 |
| TDC supply power | 77 uW | 61 uW | 112 uW |
| ngspice wall time of the sweep | 767 s | 632 s | 698 s |

The code widths of this bench are known only to half a stage, so its narrowest and widest codes do not show the odd and even widths that the 1 ps sweep measures. Before SAMPLE_B (cells of commit 99f050e) the same bench read the narrowest and widest codes as 4.27 and 12.84 ps at ss and 2.35 and 7.20 ps at ff, and code 8 sat half a stage from zero offset at tt and ss. Most of the power goes into the six MID stages and into the sampler output inverters whose input sits at MID while they track.

The reference buffer figures come from bench/refbuf_tb.tcl at tt.

| Figure | Value |
|---|---|
| refbuf delay, REF_IN to CKREF, rise and fall | 58.3 and 61.3 ps |
| CKREF edges into 30 fF, 10 to 90 %, rise and fall | 29.7 and 24.2 ps |
| refbuf thresholds, rising and falling input | 421 and 265 mV |
| refbuf hysteresis | 156 mV |
| CKREF duty cycle | 50.1 % |
| refbuf supply power | 4.6 uW |

## Testbenches

bench/tdc_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). REF_IN is a 0.7 V pulse with 100 ps edges behind 1 kOhm and 2 fF of route, which stands for the reference clock from the pad receiver. The refbuf drives CKREF with 28 fF standing for the logic clock tree. DIV comes from a pulse with 15 ps edges through an inverter of two fins, which stands for the divider's output stage. Each bit carries 1 fF for the digital input that reads it. A short first run with the TDC as load measures the delays of both drivers, so that the DIV edges land at the wanted offsets, and the stage delay of the line. The sweep then places one offset in each reference cycle, in steps of half a stage over 9 stages either way, then +1 ns and -1 ns. The grid is shifted by a quarter stage, so the code boundaries of an even line fall midway between two offsets. Each code is read on the next rising edge of CKREF and again 300 ps later, and both reads must agree. A code boundary is placed midway between the two offsets that straddle it, and the narrowest and widest codes from 1 to 15 are reported. Because of the half-stage grid, a code width is known only to one step, and a width that reads tau means the code is within a quarter of tau of even.

bench/tdc_codes_tb.tcl (sign-off bench tdc_codes) measures the code widths near the lock code. It uses the drivers and loads of bench/tdc_tb.tcl. A short calibration run with a 0.6 ns reference period measures both driver delays, the stage delay of the line, the delay from CKREF to SAMPLE, and the delays from DIV to LINE5 and LINE14, the taps that decide codes 4 and 13. The sweep then steps the lead of DIV by 1 ps a reference cycle over codes 3 to 13, after one cycle at zero lead to settle, in reference cycles as short as the TDC allows (see TDC code bench below). The lead is measured at the TDC pins, and the code is read 50 ps after the next rising edge of CKREF, where every bit must be beyond 20 % or 80 % of the supply and the word must be a thermometer code. Each boundary is placed midway between the two leads that straddle it, and the code must never fall as the lead rises. The bench prints each width of codes 4 to 12 (width_4_ps to width_12_ps), tau as their mean (tau_ps), and the widest and narrowest of them as a share of tau (width_max_pct and width_min_pct). The rows tdc_code_width_max and tdc_code_width_min hold these to at most 130 % and at least 70 %. Because the step is 1 ps, each width is known to about 1 ps. The measurement, the lead window and the placing of the edges are in bench/lib/tdc_codes.tcl, and tests/tdc_codes_test.tcl checks them, the widths on the sweeps in tests/cases, which tests/make_tdc_codes_cases.tcl writes.

bench/refbuf_tb.tcl drives REF_IN in the same way into 30 fF, then ramps REF_IN slowly up and down to find the two thresholds.

Both benches hold the largest time step at 2 ps (see doc/notes/tdc-timestep.md). The TDC sweep takes about 10 minutes of CPU at each corner. The TDC decks also put 1 GOhm from every node to ground, because the rails of each sampler's latch float while it tracks and the operating point does not converge at ff without a path. They also give the sampling clocks a nodeset in their state with CKREF low, because the operating point at ff is not found without it (see notes/tdc-ff-operating-point.md). The model's TDC sweep and the loop decks give the same nodeset, from spice::tdc_nodeset. The tdc_codes decks go straight to source stepping (`.options noopiter gminsteps=0`), because Newton from the guess and both kinds of gmin stepping failed on them at every corner.

## TDC code bench

The sweep of bench/tdc_codes_tb.tcl spends its CPU on time points, because the step is held at 2 ps, so each reference cycle is made as short as the TDC allows. Every length is set in stage delays from the calibration run (tdc_codes::cycles in bench/lib/tdc_codes.tcl), as in the table below. The lead window runs from the predicted boundary of code 4 to that of code 13, with a third of a stage to spare at each end (tdc_codes::window). A boundary is predicted where its tap crosses one stage before SAMPLE rises. If the window still misses code 3 or code 13, the bench fails.

| Interval | Length |
|---|---|
| CKREF high | SAMPLE delay plus 6 stages, at least 110 ps (the 100 ps REF_IN edge and 10 ps) |
| SAMPLE falling to the next DIV edge | 8 stages |
| DIV high | from its edge to 2 stages after SAMPLE rises |
| shortest cycle | CKREF high plus 120 ps (the 100 ps REF_IN edge and 20 ps) |

The cycle before each lead is therefore the CKREF high time, the SAMPLE delay, 8 stages and the lead, or the shortest cycle where that is longer. The 8 stages let the kick settle that the sampler pass gates give the taps as they reopen. Both decks go straight to source stepping for the operating point. The causes and the settling margins at ss are in notes/tdc-codes-cpu.md.

The figures below compare the sign-off run of `.ci/run` on commit 87ff660 (0.6 ns cycles) with `signoff sim signoff/lawtick.toml tdc_codes --corner X` on commit 336b56f, both on the schematic netlists with wire load. The later runs shared the 8 cores with five to seven other simulations, and a time point took 14.5 to 15.9 ms of CPU there against 11.0 to 11.4 ms in the sign-off run, so their CPU reads high against the time points. A rerun of the bench of commit 87ff660 at tt beside them, which read every code as before, took 341 s of CPU against 143 s for the new bench, and gave the tt Newton iterations of the before column. At the sign-off run's 3.4 ms a Newton iteration (299 s for 86,848 at tt), the new bench would take about 425 s over the three corners.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| leads swept | -38 to 38 ps | -31 to 31 ps | -52 to 52 ps | -41 to 44 ps | -29 to 29 ps | -24 to 23 ps |
| reference cycles | 78 of 600 ps | 64 of 230 to 263 ps | 106 of 600 ps | 87 of 272 to 357 ps | 60 of 600 ps | 49 of 230 ps |
| CKREF high | 300 ps | 110 ps | 300 ps | 148 ps | 300 ps | 110 ps |
| time points, calibration and sweep | 893 and 25,603 | 563 and 9,300 | 893 and 34,641 | 563 and 15,811 | 893 and 19,792 | 563 and 7,005 |
| Newton iterations, calibration and sweep | 5,346 and 81,502 (rerun) | 1,811 and 34,424 | 5,202 (rerun) and not counted | 1,876 and 56,255 | not counted | 1,834 and 26,938 |
| operating point | Newton, dynamic and true gmin stepping failed, then source stepping | source stepping at once | the same | source stepping at once | the same | source stepping at once |
| bench CPU (cpu_s) | 299 s | 143 s | 406 s | 250 s | 227 s | 120 s |

Over the three corners the bench took 932 s before and 513 s after, and its decks took 82,715 time points before and 33,805 after.

| Width (ps) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| code 4 | 6.99 | 7.00 | 9.00 | 10.01 | 4.00 | 4.03 |
| code 5 | 6.00 | 6.00 | 8.00 | 8.02 | 4.94 | 5.06 |
| code 6 | 5.99 | 6.00 | 8.99 | 8.96 | 5.01 | 4.94 |
| code 7 | 6.03 | 5.99 | 8.00 | 8.00 | 5.05 | 5.05 |
| code 8 | 6.97 | 7.01 | 8.99 | 8.99 | 4.93 | 4.93 |
| code 9 | 6.08 | 6.07 | 8.02 | 8.02 | 4.02 | 4.02 |
| code 10 | 6.88 | 5.89 | 8.97 | 8.96 | 4.99 | 4.99 |
| code 11 | 6.05 | 6.04 | 8.01 | 8.01 | 5.04 | 5.04 |
| code 12 | 6.02 | 7.01 | 9.01 | 9.01 | 5.01 | 5.01 |
| tau_ps | 6.333 | 6.334 | 8.556 | 8.665 | 4.777 | 4.786 |
| width_max_pct | 110.4 (code 4) | 110.7 (code 12) | 105.3 (code 12) | 115.5 (code 4) | 105.7 (code 7) | 105.6 (code 5) |
| width_min_pct | 94.6 (code 6) | 93.1 (code 10) | 93.5 (code 5) | 92.4 (code 7) | 83.7 (code 4) | 84.0 (code 9) |

At ff every lead read the same code as before, and every width held within 0.12 ps. At tt the leads of 16 and 22 ps, and at ss the lead of -38 ps, read the code one higher than before, so the boundaries of codes 11, 12 and 4 each moved by one step of the sweep. The other widths held within 0.04 ps. The taps cross MID up to 0.2 ps earlier with the short cycles, and a boundary that lay within that of a lead of the grid moved across it. At tt the measured leads that changed code were within 0.005 ps of the earlier ones. Such a flip changes two widths by 1 ps, so width_max_pct moved by 10.2 % of tau and width_min_pct by 1.1 % at ss, and width_min_pct by 1.5 % at tt, while both rows stay met with wide margin. These figures are known to one step of the sweep (16 % of tau at tt), as before.
