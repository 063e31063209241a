Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who received only the specification and the plan. They worked concrete cases
through it by arithmetic and small loop calculations, without circuit
simulation, and reported only faults that they could show. A review after the
first closed loop on transistors added cases 10 to 20, from short runs of the
landed netlists and one more reading of the plan. The plan was then fixed as
below, and no limit of the specification was eased.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The bands ended near 4.8 GHz ideal at tt. At ss (RC 1.265 times typical,
       Td 100 ps) the top code gave 2.75 GHz actual, below 3.0 GHz.
     - critical
     - The band plan is derived at ss from f_ideal = f_actual/(1 - Td f_actual):
       32 bands of 0.29 GHz ideal at tt spaced 0.16 GHz, fine LSB at most
       1.5 MHz at every corner, timing-node parasitics counted in C.
     - The dco bench in sign-off (range_low, range_high and band_overlap at
       tt, ss and ff). It also prints the band and fine code that hold
       3.0 GHz at each corner.
   * - 2
     - A 64-cycle count resolves 47 MHz at 3.0 GHz while bands sit 89 MHz apart
       at ss, so band search could keep a band whose fine range misses the
       target, and the loop would never lock nor report failure.
     - critical
     - The two bracketing bands are counted over 256 cycles and the nearer is
       kept. Half a band spacing plus the count resolution stays below the fine
       half-reach at every corner and ratio.
     - The logic bench (logic_bench) at ss with residuals of 0.3 and 0.5 band
       and a tie, and cold_start from the model bench at tt, ss and ff.
   * - 3
     - Pull-in by cycle slips of a saturated TDC took about 34 us from a 69 MHz
       residual at ss, so cold start exceeded 20 us.
     - critical
     - A two-point count at fine codes 32 and 224 gives Kdco and preloads the
       integrator to within about 10 codes before the TDC loop closes.
     - cold_start and relock_time from the model bench at tt, ss and ff, and
       the logic bench case that starts 100 codes off. The two-point count
       now brackets mid-code (finding 15).
   * - 4
     - Gain calibration with a fixed fine step saturated the TDC at ff and
       quantised coarsely at ss, so G read up to 2.9 times low and peaking rose
       above 1 dB.
     - critical
     - Sweeps are sized from the estimate of G to span 6 to 10 steps, saturated
       sweeps are discarded, the phase is re-centred between sweeps, and at
       least 100 steps are gathered with a dithered start.
     - The logic bench cases with G of 0.036, 0.3 and 0.6, each read within
       5 %, and peaking from the model bench at tt, ss and ff.
   * - 5
     - The model computed the divider and TDC only at reference edges, so it had
       no DIV edges for band search and no CK or CKOUT for the gate rows.
     - major
     - The model's oscillator gives a clock waveform, and the divider, counter
       and gate function run on it in d_cosim at a twentieth of a DCO period.
     - cold_start, model_runts and model_early_edges from the model bench at
       tt, ss and ff.
   * - 6
     - With DCO_EN low, CK stood still and the TSPC flops of the gate and the
       divider kept only leaked charge, so at 125 C the gate could pass early
       edges. DIV_RSTB had no driver.
     - major
     - CK rests low while DCO_EN is low. The gate's synchroniser uses static
       flops held in reset by DCO_EN and for 4 cycles after, and DIV_RSTB is
       driven.
     - The gate bench starts from the operating point with CK stopped and
       DCO_EN low, which stands for a stop of any length, and counts edges
       before enable (gate_early_edges at tt, ss and ff). Its stop run
       holds CK for 1 us high and low with the gate open and closed, at every
       corner and so at ss and 125 C, and adds its runts and early edges to
       gate_runts and gate_early_edges. The loop bench drives DIV_RSTB.
   * - 7
     - Presetting the transistor loop from the model's fit left it about 6 codes
       off, so an 80-cycle run failed lock and model agreement, and its CPU
       time was above the plan's.
     - major
     - The loop bench measures the transistor DCO at two fine codes, presets
       within half a code of 3.0 GHz, steps the phase by 5 to 7 tau, and
       records its CPU time.
     - The tworun bench at tt, ss and ff (lock, lock_count, lock_sign,
       model_agreement), which prints the CPU time and time points of its
       transistor run.
   * - 8
     - The DCO jitter line grew to 0.65 to 0.70 ps a period with the charging
       current's noise, and with tau of 20 ps the TDC acted as a dead zone, so
       a quantised loop at ss gave 6.6 ps.
     - major
     - Tau is at most 14 ps at ss, and the noise budget takes the TDC term from
       a fixed-seed simulation of the quantised loop.
     - bench/tdc_tb.tcl, run outside sign-off at tt, ss and ff (tau 6.27,
       8.80 and 4.82 ps). The jitter row is not built yet (listed as
       pending).
   * - 9
     - With the TDC input registered as well as the output, the loop delay
       became two cycles and peaking rose well above the plan's figure.
     - minor
     - The delay from TDC sampling to the fine-code update is exactly one
       reference cycle.
     - The loop filter testbench checks the one-cycle delay, the d_cosim
       run measures it, and the planted logic fault (a second register on
       the TDC input) must fail the logic bench. Peaking from the model
       bench at tt, ss and ff.
   * - 10
     - Locked at 25 C and 0.70 V, the DCO needs 118 codes down at -40 C and
       0.735 V with 106 left, and moves 214 codes from 125 C at 0.665 V to
       -40 C at 0.735 V. The fine code rails and lock is lost in service.
     - major
     - The fine DAC is FINE[9:0] at the same LSB, about 7.2 band units wide,
       and band search keeps the band that puts the target nearest mid-code.
     - bench/dco_drift_tb.tcl at the four temperature and supply extremes of
       tt, ss and ff (make drift, results in dco.md), and the model bench's
       drift case, whose least margin to a rail is the project's own row
       fine_drift_margin.
   * - 11
     - Restart or disable while locked drops DCO_EN at once, which cuts a high
       CK pulse short and passes it through the open gate as a runt.
     - major
     - On restart or disable the sequencer drops GATE_EN first and keeps
       DCO_EN high for at least two more reference cycles.
     - The logic bench's restart and disable cases, and model_runts, which
       counts both cases in the model bench at tt, ss and ff.
   * - 12
     - The model-agreement figure, an RMS over 80 cycles, passes with the loop
       gain wrong by a factor of two (12 % for half the gain, 9 % for twice).
     - major
     - The RMS is taken over the 12 reference cycles that follow the first
       correction, as a share of the step.
     - tests/measure_test.tcl: pairs with the gain halved and doubled (both
       above 20 %), an identical pair, an offset given to both, and short or
       garbled input.
   * - 13
     - A held fine code locked the DCO to the reference within about
       0.25 MHz in the first transistor loop, so settled figures showed the
       lock and not the loop.
     - major
     - The lock was numerical: the reference's PWL corners set breakpoints
       that tie ngspice's time grid to the reference. The decks take the
       reference from a source with no breakpoint (notes/loop-pulling.md).
     - Scratch decks of notes/loop-pulling.md at tt, and make pulling at
       tt, ss and ff: a code held 20 codes away drifts as G predicts within
       1.3 %, with a ripple of 0.34 to 1.56 ps (doc/loop.md).
   * - 14
     - The ddlc is two preamplifiers, each with a one-fin regeneration
       device, setting a separate set-reset latch through NSET and NRST:
       the arrangement of comparators and a latch that the DDLC replaces,
       with one more stage in Td.
     - major
     - Redrawn after section IV of the oscillator paper: two single
       latching comparators whose own nodes (SL, RL) drive S and R, cleared
       by three-transistor dynamic NANDs, with M5 driven from the buffered
       output so that the trip stays at VREF (notes/ddlc-section-iv.md).
     - The dco bench in sign-off (range_low, range_high and band_overlap at
       tt, ss and ff), and bench/ddlc_tb.tcl (make ddlc) at tt for the
       comparison of both cells. The latch resistors were then cut to
       0.25 kOhm with 2 fF on SB and RB for noise (notes/ddlc-section-iv.md):
       in CI of commit dbe2175 Vn reads 0.44 / 0.51 / 0.31 mV at tt / ss /
       ff and the jitter row is met. The whole transistor deck then found
       no operating point at ff with KLU; the loop decks now fall back to the
       default solver, which finds it (notes/loop-ff-operating-point.md).
   * - 15
     - A two-point count at codes 32 and 224 extrapolates its count errors to
       mid-code of the 10-bit DAC, so the preload misses by up to 55 codes.
     - critical
     - The two-point count is made at codes that bracket mid-code.
     - The logic bench's start 100 codes off, and cold_start and relock_time
       from the model bench at tt, ss and ff.
   * - 16
     - Fine fins of 40 nA in weak inversion gave 11.5 LSB of DNL sigma at the
       mid-code carry of the 8-bit DAC.
     - major
     - Unary upper fine bits, fine sources of 1 fin at L = 5.12 um for each
       LSB, and a fine bias of the same devices.
     - The dac_dnl bench over 32 fixed seeds at tt, ss and ff, whose most
       negative step is the project's own row fine_dac_dnl, and make worstdac,
       which locks the model across the worst step at tt, ss and ff
       (doc/model.md). Equal switch drops took out a systematic step of
       -0.22 LSB at ss (notes/dac-switch-drop.md).
   * - 17
     - The whole transistor loop in CI with block measurements and the model
       would reach its time-out, and CI's CPU would not land on two cores.
     - major
     - Lock is judged by the tworun bench at every corner, and the whole
       transistor loop is a make target (make loop).
     - The tworun bench at tt, ss and ff. CI's run of commit e7688ba took
       140 min of CPU on 8 cores, 71 of them in the tworun bench, under the
       budget of about 180 min; it was not repeated on 2 cores (doc/loop.md,
       notes/loop-cpu.md). The CI run of commit 01a17eb, with the duty bench
       added, took 197.5 min of CPU, over the budget (doc/duty.md).
   * - 18
     - Presets within half a code let the model and the transistors start up
       to a code apart, which alone reads 28 % at ff.
     - major
     - The transistor run holds its preset for three cycles, measures its own
       frequency offset from the DIV drift, and the model starts with it.
     - model_agreement from the tworun bench at tt, ss and ff, and the
       measurement's test with an offset. The offset exposed a glitch of the
       fine DAC on every code change, fixed by steering the fine sources
       (notes/dac-switching-glitch.md, notes/model-agreement.md). In CI's
       run of commit e7688ba the row read 12.24 / 20.98 / 18.80 % at tt / ss
       / ff, unmet at ss (attempt 4): the transistor TDC's uneven codes put
       the transistor loop's lock point 12 ps from the model's. With the
       section IV comparator and the CK latch, runs of the tworun bench on
       commit 58a3fa8 read 15.23 / 19.77 / 4.25 %, met at every corner.
   * - 19
     - The bias network's noise reaches the charging current unfiltered and
       dominates the jitter.
     - critical
     - VBP follows the amplifier through 5 MOhm onto 10 pF, with the reference
       PMOS behind the filter, so the bias loop's bandwidth falls to about
       0.2 MHz. A timer in vref_bias opens the filter's start-up bypass about
       0.7 us after BIAS_EN. At tt and the 3.0 GHz code the charging current's
       jitter through the loop's high-pass fell from 9.29 to 3.80 ps
       (notes/bias-noise.md). The noise budget (noise.md) estimates the
       jitter at every corner from device noise and simulated sensitivities.
     - The jitter row from the model bench at tt, ss and ff (CI of commit
       dbe2175: 6.43 / 7.61 / 5.61 ps; with the CK latch, 6.62 / 7.64 / 5.68 ps
       in the model bench of commit 3463c8a, met), with the
       charging current's line in phase_noise.png; bench/bias_noise_tb.tcl
       (make bias_noise) and tests/noise_test.tcl; the vref, DCO, DNL and
       model benches after the change. make isf checks the charging
       current's conversion by the impulse sensitivity.
   * - 20
     - Duty at CKOUT over 32 seeds reached 53.2 %, above the limit.
     - major
     - bench/duty_tb.tcl over 32 seeds at 3.0 and 1.5 GHz. The CK buffer and
       clock gate were sized for matching (notes/duty-matching.md), and the
       section IV comparator halved the half-to-half offset. CK followed both
       edges of S, which come through different paths, so the nominal duty
       sat 1.1 % low at ss and 1.5 GHz; CK now comes from a set-reset latch
       of S and R, forced while DCO_EN is low, and both of its edges come
       through a clearing path (notes/duty-ck-from-s.md).
     - duty_low and duty_high from the duty bench at tt, ss and ff, and the
       project's rows duty_nominal_low and duty_nominal_high from its
       nominal runs. On the netlists of commit 8aac8ec the seeds read 48.02
       to 51.81 % at tt, 47.68 to 52.47 % at ss and 48.26 to 51.46 % at ff
       (doc/duty.md), met; before the latch duty_low read 46.83 % at ss
       after three attempts. The planted fault
       tests/faults/outbuf_pulldown_fingers.patch must fail
       duty_nominal_high.
   * - 21
     - The jitter budget left out VREF's noise on the comparator's threshold.
       With VBP filtered, the current follows VREF only below the bias
       loop's 0.2 MHz, so between about 0.3 and 10 MHz the ladder's noise
       moved the threshold alone. Counted, the jitter row read 8.52 ps at ss
       on the earlier TDC (attempt 0 in notes/jitter-attempts.md).
     - critical
     - One .noise deck of vref_bias, the idac and the ddlc reads
       (1 - Td f)(dI/I - dVREF/VREF), which follows from
       1/f = 2 C VREF / I + Td. A filtered copy of VREF for the comparator
       and the amplifier (12.5 MOhm onto 4 pF with a start-up bypass) met
       the row at 7.83 ps at ss, but duty_low then read 46.66 % at ss and
       fine_dac_dnl -0.964 LSB at ff, so it was taken out again
       (notes/vref-filter.md). With the even TDC of row 22 the row is met
       at every corner, 7.78 ps at ss.
     - The jitter row at every corner; tests/noise_test.tcl,
       where equal relative noise on I and VREF cancels, VREF alone does
       not and a swapped sign reads twice.
   * - 22
     - The row read the sum of independent terms while the quantised loop
       with the same sources read more, and the TDC's odd codes were narrow
       and its even codes wide, which both widened the centre code into a
       dead zone and put the transistor loop's lock point 12 ps from the
       model's code-8 centre at ss.
     - major
     - rj_ps is the larger of rj_sum_ps and rj_loop_sim_ps, the whole
       quantised loop with every source, the rounded fine code and the
       edges. The loop decks load CKREF with the logic clock as the TDC
       benches do, which moved the loop's lock point toward the model's
       (notes/model-agreement.md, attempt 5). The TDC's samplers close
       both pass gates together, which holds every code from 4 to 12
       within 30 % of tau at tt, ss and ff. The model's TDC sweep finds
       code 8 in a coarse pass and centres its window there, which it
       missed at ff before (notes/tdc-odd-even-codes.md). The model takes
       the running DCO's fine weights at the preset, whose steps had kept
       the transistor loop from the model at tt (notes/model-agreement.md,
       attempt 7).
     - The jitter row; model_agreement; the tdc_codes bench and its two
       rows of the project's own; tests/noise_budget_test.py takes the
       larger figure in both orders; tests/tdc_codes_test.tcl.
   * - 23
     - Whether sigma_T = alpha sqrt(6) Vn / S holds once a period or at
       each crossing was open.
     - major
     - The row keeps the specification's formula, once a period. A
       fixed-seed noise transient of the DCO at 3.0 GHz with a seeded source
       in series with each comparator input, sized from that input's .noise,
       measures the comparator's own period jitter.
     - make dco-noise at tt and ss (doc/noise.md): 0.405 and 0.600 ps
       against 0.675 and 0.856 ps from the formula, nearest sqrt(2) Vn / S,
       so the formula's comparator line is high by a factor of 1.4 to 1.7.
       tests/dco_noise_test.tcl.
   * - 24
     - In preset mode a ratio change went from the stop state to the hold on
       the old band and fine code, and lock was judged from TDC codes alone.
       Preset at N = 12 and locked, a write of N = 6 locked again at twice
       the target, the TDC comparing every other DIV edge. From N = 6, a write
       of N = 12 stayed in Locking with the gate closed and no failure.
     - critical
     - A preset ratio change loads MANUAL's codes on leaving the stop state,
       so MANUAL is written before CTRL. Lock also needs 63 to 65 DIV edges in
       its 64-cycle window, counted with the band search's Gray counter.
       Locking has a time-out in preset mode that sets calibration failure
       with cause 3 (notes/logic-preset-ratio-change.md).
     - The logic bench (logic_bench): preset 12 to 6 and 6 to 12 lock at
       1.5 and 3.0 GHz, and a DCO at twice the target with MANUAL left at
       the old codes never reads as lock and fails with cause 3. Every mode
       changed to each other mode, ratio changes in every state, and a reset
       at 8 instants of a cycle. Run on a copy of the logic before the fix,
       the bench failed 22 checks.
   * - 25
     - An asynchronous reset while locked dropped DCO_EN and GATE_EN
       together. DCO_EN cut CK at once, while GATE_EN needs two or three CK
       edges through the gate's synchroniser, so a fall in the first 70 ps
       of a high phase left a runt on CKOUT.
     - major
     - The DCO stops only at a falling CK edge: dco_stop takes DCO_EN's fall
       in a flop clocked by CK's falling edge, and a copy of DCO_EN delayed
       by about 3.4 ns forces the stop. RUN leaves the dco and clears the
       output gate's hold chain. An earlier latch closed by S was taken out
       for the faults of finding 30 (notes/dco-stop-latch.md). The model's
       oscillator stops the same way, and the logic's BAND and FINE reset to
       the slowest codes, so the pulses that a reset lets finish are never
       shorter than a lock pulse (notes/model-reset-pulse.md).
     - The gate bench's DCO stop (gate_runts, gate_stop_glitch) at tt, ss
       and ff; make gate-stop in 1 ps steps across the window from S rising
       to CK rising, recorded in doc/outgate.md; the model bench's eight
       resets while locked (model_runts, reset_runts); tests/gate_stop_test.tcl
       and tests/model_test.tcl.
   * - 26
     - A restart dropped BIAS_EN for one reference cycle, which half cleared
       the bias timer, so the unit current was still 0.82 % high at the end
       of the bias wait at tt.
     - minor
     - A restart, a mode change while enabled and a new ratio after a
       failure go straight to the bias wait with BIAS_EN held high
       (notes/logic-restart-bias-drop.md).
     - The logic bench's restart case checks that BIAS_EN never falls. The
       vref bench's restart case, run by hand (tclsh bench/vref_tb.tcl),
       reads the current after a one-cycle drop: +0.885, -0.012 and +0.001 %
       at the end of the wait at tt, ss and ff.
   * - 27
     - DIV_N changed on CKREF's rising edge, which lock aligns with DIV's, so
       DIV_N moved tens of picoseconds after the ratio latches closed, an
       instant the divider bench never simulated.
     - minor
     - DIV_N comes from a flop on CKREF's falling edge, 2 ns after the edge
       that decides it (notes/logic-div-n-edge.md). doc/divider.md states
       the timing as built.
     - The divider bench (divider_count) writes each ratio change, 12 to 6
       and 6 to 12, at the logic's own instant and back at the old one, at
       tt, ss and ff: 0 wrong periods, with about 2 ns of hold at the new
       instant against 25 to 33 ps at the old. The logic bench times every
       DIV_N change against CKREF.
   * - 28
     - CI's CPU was 191.6 minutes, over the 150 within which a 2-core
       machine lands in 120. 15 of 32 seeds' currents decks at ff found no
       operating point and ground through every solver setting.
     - major
     - Each seed's currents decks start from the nominal solution at the
       same code (notes/duty-currents-operating-point.md). The logic power
       tests share one synthesised netlist. Every bench was then cut where
       its runs did work that no figure reads (notes/ci-cpu-budget.md).
       Unmet: CI's CPU stays over 150 minutes after three attempts, and is
       listed in signoff/pending as ci_cpu_budget.
     - CI of commit b9db915 held to 2 cores: 106.8 minutes of wall time,
       within the 120, and 197.5 minutes of CPU, over the 150. Every
       bench's CPU time is recorded in doc/loop.md. The tworun bench left
       CI with the bias wait; CI of commit 7d3f7c4 took 428.7 minutes of
       CPU on a slower machine.
   * - 29
     - At the crossings the DCO found no operating point at ss, -40 C,
       0.665 V, so its start there was not shown, and the duty bench failed
       there too. Duty read 53.25 % at ss with the low resistor and
       capacitor spread, and the fine DAC's DNL -0.792 LSB at ff with the
       high spread. The duty bench had not run to its end at ff_hot and
       ff_rc_high.
     - major
     - No cell changed. At ss and -40 C source stepping stalled on stacked
       inner nodes of the DCO, so a deck that finds no operating point
       starts from its own circuit solved with 100 MOhm shunts
       (notes/crossing-cold-operating-point.md). The DAC's -0.792 LSB was
       the error of gmin-stepped operating points, and each seed now starts
       from the nominal point at its code (notes/dac-dnl-crossing.md). The
       duty miss at ss with the low spread was gone on the present
       comparator (52.65 %).
     - Rows of the project's own: start_time, start_range_low and
       start_range_high (a start-up transient from DCO_EN) and the nominal
       duty at -40 and 125 C and 0.665 V on ss and ff, and
       fine_dac_dnl_temp at -40 and 125 C. make crossings runs the passives'
       spread against the process, which signoff can't set (doc/crossings.md).
   * - 30
     - The stop latch that was first tried had faults of its own. The gate's
       hold chain was cleared by raw DCO_EN, so a fall just after S rose let
       one more CK pulse start while the clear reached the clock gate's
       latch inside its closing aperture. The gate case stepped about 33 ps
       apart and counted crossings at VDD/2 only, blind to a partial-height
       glitch. DCO_EN low stopped the DCO only if S toggled, and the DC
       problem gained a second branch, which fits the loop deck's failure
       at ff. The loop deck never tried the rough start.
     - major
     - The stop is taken at CK's falling edge through a flop, and a delayed
       copy of DCO_EN forces it, so with DCO_EN low RUN is low whatever the
       flop holds and the stopped state is the one DC solution. The gate's
       hold chain is cleared from RUN. When its six settings fail, the loop
       deck solves its own circuit with shunts and holds the stop cell's
       nodes at that solution by initial conditions while the rest find
       their operating point (notes/loop-ff-operating-point.md).
     - The gate bench's DCO stop at 8 coarse phases over a period and in
       5 ps steps from S rising to CK rising, counting runts and the highest
       CKOUT level between whole pulses (gate_stop_glitch), at tt, ss and ff;
       make gate-stop in 1 ps steps (doc/outgate.md); the DCO bench's
       operating point with DCO_EN low from a running guess (guess_ck_mv,
       guess_run_mv), which fails the bench unless it lands stopped.
   * - 31
     - The running DCO is non-monotonic wherever a step clears two or more
       trailing ones of the fine code, because every DAC cell that is on
       trades a roughly fixed charge with the ramp through IOUT at each
       flip. Near the lock code at tt its gain swung from -1.7 to +1.9 LSB
       a code.
     - major
     - Open. A capacitor on IOUT held IOUT still, but 0.25 to 1 pF moved the
       duty cycle out of its limits over the mismatch seeds, with either
       comparator, and was taken out (notes/dco-iout-capacitor-duty.md).
       fine_carry_dnl stays in signoff/pending after three attempts.
     - fine_carry_dnl judges every step of the 16 codes up to the 16-code
       carry nearest the 3.0 GHz code and the steps across the nearest
       unary carry, at tt, ss and ff (bench/dco_tb.tcl, tests/dco_test.tcl
       on known tables). make sweep runs every code within 220 of the lock
       code at one corner; it was not run on the present cells.
   * - 32
     - A preset ratio change from 6 to 12 switched the band and fine codes
       to 3.0 GHz on the rising edge that leaves the stop state, and DIV_N
       followed on the falling edge 2 ns later. With the DCO at 3.0 GHz and
       the divider still at 6, DIV's next rising edge came about 2 ns after
       the codes, where the ratio latches close, while two DIV_N bits
       changed at once. A mixed capture runs 3 DIV pulses every 12 CK, and
       DIV_RSTB stayed high, so the change could end in calibration failure
       with cause 3. Any DIV_N change out of lock meets the latches at an
       arbitrary phase. The divider bench's 6 to 12 case held CK at 1.5 GHz.
     - major
     - Every DIV_N change on a running divider holds DIV_RSTB low for one
       reference cycle from the falling edge of CKREF on which DIV_N moves.
       A ratio change out of the stop state moves DIV_N in the last stop
       cycle, and the codes move on the rising edge inside the reset, also
       on the way from band search to acquisition at a ratio other than 12
       (notes/logic-div-n-ahead.md).
     - The divider bench (divider_count) steps CK between 1.5 and 3.0 GHz
       at the codes' edge across 31 changes each way, the step's phase at
       −150 to +150 ps in 10 ps steps, at tt, ss and ff: 0 wrong periods
       (step_errors). The logic bench checks that every DIV_N change on a
       running divider comes with a one-cycle reset and ahead of the codes,
       12 to 6 and 6 to 12 in automatic and preset mode. On copies of the
       logic with DIV_N after the codes, or without the reset, it failed 3
       checks each.
   * - 33
     - The whole quantised loop of the jitter figure is fed binary fine
       weights, TDC boundaries from a 5 ps sweep and no low-frequency
       comparator noise, against small margins.
     - major
     - Open: not built yet. The loop still takes binary weights and the
       5 ps sweep.
     - None yet; the jitter row reads the larger of the sum and the
       quantised loop as before.
   * - 34
     - The comparator's clearing path raced its own latch. The dynamic NAND
       that clears RL took its trigger from SL itself, so a slow ramp let it
       clear RL while SL was only about 0.3 V, and only IOUT's jump at the
       flip completed the latch. With 1 pF on IOUT the DCO stalled at band
       0, fine 0 at tt.
     - major
     - Open. Triggers from decided nodes (SD, RD) with an order latch of S
       and R removed the race in scratch runs and in the product, but moved
       the fine code's margin under drift to 0 codes at ss (a 259 MHz drift
       from hot and low supply to cold and high), and were taken out
       (notes/ddlc-decided-clearing.md). The comparator clears from SL and
       RL as before.
     - make stall (bench/dco_stall_tb.tcl): bands 0 to 2 at fine 0, 512 and
       1023, with 0, 0.5 and 1 pF added on IOUT, and 32 mismatch seeds at
       band 0, fine 0, at ss at -40 C and at ff at 125 C, 0.665 V, counting
       stalls; its runs on the present comparator are recorded in
       doc/dco.md.
   * - 35
     - Changes that a designer would keep were taken out because a bench
       could not start or a figure moved untraced.
     - major
     - Every deck starts from a defined state: an oscillator's enable is low
       at time zero and released by a PWL, and a deck that finds no
       operating point starts from its own circuit solved with shunts
       (op::rough_nodeset), the whole transistor loop included. Every bench
       with a deck of its own prints how many decks needed a fallback start
       (op::report). The capacitor on IOUT and the comparator's decided
       clearing were brought back and judged on their figures: the duty move
       was traced to the capacitor (notes/dco-iout-capacitor-duty.md), and
       the drift margin at ss moved with the decided clearing
       (notes/ddlc-decided-clearing.md), so both were taken out again on
       those figures. The stop latch came back as the flop of finding 30.
       The VREF filter and the scaled comparator have not been brought
       back yet.
     - tests/op_test.tcl; the fallback counts in each bench's log.
   * - 36
     - A preset start from Off raised DCO_EN with BIAS_EN. On the unsettled
       bias the DCO latched S and R low at ss and ff and stopped.
     - critical
     - Every start from Off waits 250 cycles for the bias.
     - preset_start bench, logic bench.
