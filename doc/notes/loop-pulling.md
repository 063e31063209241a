# Loop: DCO locked to the reference at a held fine code

## Symptom

In the first closed loop at tt (8-bit fine DAC), the fine code held 105 with no correction, and the edge error (DIV minus CKREF) approached -12.3 ps exponentially and then stayed within 0.2 ps for 45 cycles. With the filter held in reset on the same deck, fine 105 settled from 30.3 to 33.5 ps in four cycles and then stayed flat, while fine 86 and 125 drifted +21.6 and -23.5 ps a cycle, as Kdco predicts, with a ripple of about 0.3 ps a cycle. A held code with a frequency offset gives a ramp. An exponential approach to a fixed point is injection locking, here with a lock range of about 0.25 MHz (0.33 ps a reference cycle at DIV, a third of a fine code). The supply of the deck is an ideal source, so the supply impedance is not the path.

## Cause

The lock comes from the time grid of the simulation, not from a circuit path. The loop deck drives REF_IN from a PWL source, and ngspice places a breakpoint at each of its four corners in every reference cycle. At each breakpoint it restarts the integration with one backward-Euler step of a tenth of the previous step and then doubles the step back up to the 2 ps limit, so the time points of the following DCO periods sit at fixed times after each reference edge. The DCO switches through a latch that regenerates in about 5 ps, which a 2 ps grid resolves coarsely, so the simulated period depends on where the switching instant falls on the grid. With the grid tied to the reference, that error becomes a function of the DCO phase against the reference, which is the same equation as a real injection. The size of the discretisation error shows in the step dependence of the frequency: band 14, fine 131 runs at 3.03813 GHz with a 2 ps limit and at 3.03997 GHz with 1 ps, 1.8 MHz or about two fine codes apart.

## Decks and results

Scratch decks on the schematic netlists with wire load at tt separate the grid from the circuit paths. Each holds vref_bias, dco, divider (N = 12) and outgate with 50 fF on CKOUT, with band 14 and fine 131 from ideal sources, the corner's wire load on the top-level nets and trap integration. DCO_EN rises at 50 ps, DIV_RSTB at 300 ps, and the run lasts 50 ns. The error is the DIV rising edge minus the ideal reference edge, read from 11 ns on, after the bias has mostly settled from the DCO start. The reference period is set a little above the free-running DIV period (3949.715 ps at 2 ps), inside the lock range of the first loop, so that a lock shows as a flat error and no lock as a ramp.

| Reference | Largest step | Period above free DIV | Edge error over 9 cycles | Per-cycle drift | Result | CPU |
|---|---|---|---|---|---|---|
| none | 2 ps | 0.135 ps | -412.58 to -413.80 ps | -0.09 to -0.22 ps, mean -0.135 ps | ramp | 536 s |
| floating PWL | 2 ps | 0.135 ps | -412.39 to -412.52 ps | -0.052, -0.046, -0.028, -0.013, -0.003, then within 0.01 ps | locked | 538 s |
| floating PWL | 2 ps | 0.25 ps | -412.69 to -412.73 ps | -0.032, -0.028, -0.016, -0.008, then within 0.011 ps | locked | 597 s |
| floating PWL | 1 ps | 0.14 ps | -413.08 to -414.33 ps | -0.09 to -0.20 ps, mean -0.139 ps | ramp | 1,095 s |
| sine into refbuf and TDC, DIV 608 ps ahead of CKREF | 2 ps | 0.135 ps | -411.63 to -412.75 ps | -0.04 to -0.17 ps, mean -0.125 ps | ramp | 1,188 s |
| sine into refbuf and TDC, DIV at CKREF (+0.22 to -0.99 ps) | 2 ps | 0.135 ps | -411.80 to -413.01 ps | -0.06 to -0.18 ps, mean -0.135 ps | ramp | 1,200 s |
| none, step limit 1.9999 ps so that 1975 steps make one DIV period | 1.9999 ps | 0.085 ps | -412.38 to -413.10 ps | -0.05 to -0.11 ps, mean -0.079 ps | ramp | 505 s |

The floating PWL source is the loop bench's waveform (100 ps edges) into 1 kOhm and 2 fF, connected to nothing else. It has no circuit path to the DCO, yet it locks the DCO as the loop deck did, with an exponential approach and then a flat error, and it holds the lock 0.25 ps a cycle (0.19 MHz) away. Without it the same deck ramps, and with a 1 ps limit it no longer locks 0.14 ps a cycle away.

The sine source (0.7 V peak to peak through 1 kOhm) sets no breakpoints, and the refbuf squares it into CKREF with 28 fF of load and the TDC, whose DIV input is the divider's output. These two decks keep every circuit path that could carry the reference into the DCO: the refbuf, the TDC's sampling kickback into its line and DIV, the divider's output stage and its flops on CK, and the shared VBP and VREF. With the DIV edge at the sampling instant, where the loop settles, the drift is that of the deck without a reference to within 0.01 ps a cycle on average. At the two phases tried, any circuit pull is therefore below about 0.02 ps a cycle (0.015 MHz), more than ten times under the lock of the first loop. The last row shows that a uniform grid does not lock the DCO either, even when a whole number of steps makes one DIV period, as 2000 steps of 2 ps make the 4 ns reference period of the loop deck.

## Fix

No cell is changed, because no circuit fault was found. The loop deck must not tie its time grid to the reference. Drive REF_IN from a source that sets no breakpoints, for example a behavioural source `vdd/2 * (1 + tanh(A * sin(2 * pi * phase(time))))` whose phase carries the fast start-up edges and the phase step, with A chosen for edges of about 100 ps. The refbuf squares it as it squares the PWL edges. A 1 ps step limit shrinks the lock range by about half and doubles the run time, so it is not the fix.

Event-driven outputs that change (a FINE update through dac_bridge) also place breakpoints at fixed times after CKREF. They occur only when the code changes and so cannot lock a held code, but closed-loop figures below about 0.1 ps a cycle should be read with them in mind.

The loop decks now take REF_IN from model/lawtick_ref.va, which computes the waveform from time alone: its phase is linear between the edges of the fast start-up, the 250 MHz run and the stretched period, and the output is vdd/2 (1 + tanh(14 sin(2 pi phase))), about 100 ps from 10 to 90 % at 250 MHz. It sets no breakpoint. The settling run's step bound (model/lawtick_step.va) sets none either, because $bound_step only limits the next step.

Once the reference source is changed, rerun the pulling run at tt, ss and ff and the closed loop at tt (`make loop`), because the recorded settled error and the held-code drift at tt both carry this lock. The DCO bench and the preset runs have no reference source and are not affected by the lock, but they carry the same 2 ps step error in frequency, which the loop deck shares only while its grid is uniform.

## Also seen

In every one of these decks the CK period repeats a 12-cycle pattern of about plus and minus 0.3 ps, the same with a 1 ps and a 2 ps limit, so it is in the circuit. It follows the divider's count and is synchronous with the DCO, so it cannot lock the DCO to the reference, but it may reach CKOUT as a spur at the reference offset. It has not been traced further.
