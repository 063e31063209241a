# Closed loop on transistors

bench/lawtick_tb.tcl closes the Lawtick loop in ngspice with every analog block as transistors: refbuf, tdc, vref_bias, dco, divider and outgate, connected by spice/lawtick.sp. The loop filter (rtl/lawtick_filter.sv) runs in Icarus through d_cosim. TDC bits and CKREF reach it through adc_bridge, and its fine code leaves through dac_bridge into small transistor buffers (logic_buf). BAND, DIV_N, DCO_EN, DIV_RSTB, GATE_EN and BIAS_EN come from sources behind the same buffers, because the sequencer that drives them is not built yet. REF_IN is a 250 MHz square wave with 100 ps edges behind 1 kOhm, CKOUT drives 50 fF, and every net of the top level carries the corner's wire load.

## Procedure

The bench runs these steps at one corner.

1. Choose the band for 3.0 GHz with short transistor runs of vref_bias and dco (bench/lib/dco.tcl), then measure the DCO at fine codes 64 and 192 of that band.
2. Interpolate the fine code for 3.0 GHz, measure it and its two neighbours, and preset the code nearest 3.0 GHz. The bench fails if that code misses by more than half a code.
3. Scale the filter from the measured Kdco and the nominal tau, so that Kp G = 0.14 and Ki G = 1.5e-3 with G = Kdco / (f0 fref tau).
4. Run the whole deck open (filter held in reset) for three reference cycles, read the TDC code at the compared reference edge, and move the DCO enable until that code is not saturated. The skew at which the TDC reads 8 follows from the code and the nominal tau.
5. Move the DCO enable once more so that the compared divided-clock edge lands 6 tau late, release the filter after that code is retimed, and run 62 reference cycles.
6. Measure the divided-clock edge minus the reference edge at the TDC's ports for each cycle. Drift is the change of the mean between the last two windows of 20 cycles, and spread is the peak-to-peak over the last window. Power is the mean supply current of lawtick over the last window, plus the logic's share from flow/logic_power.tcl with the TDC codes that the filter read in the run.

The whole run is one transient at one corner with the largest time step held at 2 ps, because the kit's model stalls after a rejected time point at larger steps (notes/tdc-timestep.md). A step of 4 ps was tried on the open-loop deck. It ran, but the divided-clock edges drifted by 5 ps a reference cycle against the 2 ps run, which is a frequency error of about five fine codes.

## Results at tt

All figures in this table come from one run of `tclsh bench/lawtick_tb.tcl loop tt` on the schematic netlists with wire load, the run that `make loop` and the loop bench of sign-off make. The run is deterministic, so both give the same figures.

| Figure | Value |
|---|---|
| Band, preset fine code | 14, 106 (2.99988 GHz measured) |
| Kdco near 3.0 GHz | 0.851 MHz a code |
| G, Kp, Ki | 0.189 steps a code, 189/256, 260/32768 |
| Skew at which the TDC reads 8 (open-loop runs) | -5.0 ps |
| First compared edge | 36 ps (6 nominal tau) late of that skew |
| Phase step from where the loop settled | 43.7 ps, 7.3 nominal tau (7.0 tau at the 6.27 ps that the TDC bench measures) |
| Cycles to settle within 1 ps | 14 |
| Settled edge error (DIV minus CKREF) | -12.4 ps |
| lock_drift_ps (limit 8) | 0.027 |
| lock_spread_ps (limit 60) | 0.419 |
| Transistor power over the last 20 cycles | 0.729 mW |
| Logic power from the synthesised filter | 0.021 mW |
| power_mw (limit 12) | 0.750 |

The fine code jumps from 106 to 111 in the first two updates, comes back to 105 by cycle 12 and then holds. The loop settles where the TDC reads 8 throughout, so the settled error lies inside the code-8 step rather than at its centre, and the spread is far below one step. The nominal tau of 6.0 ps in the bench is 4 % below the TDC bench's figure at tt, so the gains are 4 % low.

![Lock transient](lock_transient.png)

The plot is made by `make plot` (scripts/plot_lock.sh, with gnuplot) from the errors.txt and fine.txt that the run writes.

## Run time

| Part of the run | CPU seconds | Time points |
|---|---|---|
| band choice and preset (short DCO runs) | about 60 | |
| two open-loop runs of 13.5 ns | 235 and 200 | 7,059 and 6,998 |
| closed loop, 259 ns | 3,255 and 3,275 in two runs | 135,199 |
| logic power | about 6 | |
| total | about 3,780 (63 minutes) | |

The deck holds 1,212 FinFETs: 1,136 in lawtick (the TDC has 660 of them) and 76 in the 19 logic buffers. With the step held at 2 ps, each time point of the closed loop costs about 24 ms on one core. The whole loop at tt therefore takes over 30 minutes, and the bench's time-out in signoff/lawtick.toml is 100 minutes.

In sign-off the bench runs the whole loop at tt only. At ss and ff it stops with an error, because the whole loop there would also take close to an hour and the two-run substitute of the specification (a behavioural settling run and ten transistor cycles in lock) is not built yet. `make loop CORNER=ss` runs the whole loop at another corner outside sign-off.
