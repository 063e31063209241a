Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who received only the specification and the plan. They worked concrete cases
through it by arithmetic and small loop calculations, without circuit
simulation, and reported only faults that they could show. A second review of
the plan added three cases. The plan was then fixed as below, and no limit of
the specification was eased.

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
     - Not built yet: logic bench cases at ss with residuals of 0.3 and 0.5
       band and a tie, and cold_start at every corner (listed as pending).
   * - 3
     - Pull-in by cycle slips of a saturated TDC took about 34 us from a 69 MHz
       residual at ss, so cold start exceeded 20 us.
     - critical
     - A two-point count at fine codes 32 and 224 gives Kdco and preloads the
       integrator to within about 10 codes before the TDC loop closes.
     - Not built yet: cold_start and relock_time at every corner, and a logic
       bench case that starts 100 codes off (listed as pending).
   * - 4
     - Gain calibration with a fixed fine step saturated the TDC at ff and
       quantised coarsely at ss, so G read up to 2.9 times low and peaking rose
       above 1 dB.
     - critical
     - Sweeps are sized from the estimate of G to span 6 to 10 steps, saturated
       sweeps are discarded, the phase is re-centred between sweeps, and at
       least 100 steps are gathered with a dithered start.
     - Not built yet: logic bench cases with G of 0.036, 0.3 and 0.6, and
       peaking at every corner (listed as pending).
   * - 5
     - The model computed the divider and TDC only at reference edges, so it had
       no DIV edges for band search and no CK or CKOUT for the gate rows.
     - major
     - The model's oscillator gives a clock waveform, and the divider, counter
       and gate function run on it in d_cosim at a twentieth of a DCO period.
     - Not built yet: cold_start, model_runts and model_early_edges (listed as
       pending).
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
       before enable (gate_early_edges at tt, ss and ff). The loop bench
       drives DIV_RSTB. A transient stop of 1 us with CK held high is not
       simulated yet.
   * - 7
     - Presetting the transistor loop from the model's fit left it about 6 codes
       off, so an 80-cycle run failed lock and model agreement, and its CPU
       time was above the plan's.
     - major
     - The loop bench measures the transistor DCO at two fine codes, presets
       within half a code of 3.0 GHz, steps the phase by 5 to 7 tau, and
       records its CPU time.
     - The loop bench (lock_tt_drift and lock_tt_spread), which prints
       its CPU time and time points. The model comparison is not built
       yet (listed as pending).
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
     - The loop filter testbench checks the one-cycle delay, and the
       d_cosim run measures it. Peaking is not built yet (listed as
       pending).
   * - 10
     - A loop locked at one corner runs out of fine range when temperature or
       supply then moves. At ss with the target midway between band centres,
       2.8 ps more Td uses up the reach left after band choice.
     - major
     - Still open. The rule is that the fine half-reach left after band choice
       must cover the drift of Td over temperature and supply, for example by
       more fine bits at the same LSB.
     - bench/dco_drift_tb.tcl shows it on the schematic at tt: from a lock at
       25 C and 0.70 V, -40 C and 0.735 V needs 118 codes down against 106
       available. Listed as pending with a model case that locks at one
       extreme and drifts to the other.
   * - 11
     - Restart or disable while locked drops DCO_EN at once, which cuts a high
       CK pulse short and passes it through the open gate as a runt.
     - major
     - Not built yet. On restart or disable the sequencer drops GATE_EN first
       and keeps DCO_EN high for at least two more reference cycles.
     - Listed as pending: both cases in the model's runt check.
   * - 12
     - The model-agreement figure, an RMS over 80 cycles, passes with the loop
       gain wrong by a factor of two (12 % for half the gain, 9 % for twice).
     - major
     - Not built yet. The RMS is taken only over the 12 reference cycles that
       follow the first correction, where a factor of two either way reads
       just over 20 %.
     - Listed as pending: a test of the measurement with such a pair.
