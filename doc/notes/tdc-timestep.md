# TDC benches: transient stalls above a 2 ps step

## Symptom

The first sweep of bench/tdc_tb.tcl, and a scratch deck holding only the reference buffer, stopped with "Timestep too small ... trouble with node ref_in" when the largest step was 10 ps or more. A two-inverter deck driven from a pulse source stopped the same way, with or without a resistor in front of it and with a sine source as well. ngspice still exits with code 0 when this happens, so only the missing `analysis_done` line and the failed measurements show it.

## Cause

Each stall follows the first rejected time point. Newton then never converges again, even as the step shrinks to 1e-22 s. In a scratch copy of the model file with the gate-to-channel tunnelling current turned off (igcmod = 0), the same deck ran with a 50 ps step and recovered from its rejected points. With GIDL turned off instead, it still stalled. That copy was used only to find the cause, never for a result.

Lowering chgtol to 1e-19 made the step control work on these small charges and gave correct timing with a 20 to 100 ps limit. It also rejected about a quarter of all points, and one of them stalled the 34-cycle sweep at 25 ns.

## Fix

Both TDC benches set the fourth argument of `.tran` to 2 ps and keep the default tolerances. No point is then rejected, and the timing agrees within 0.5 ps with a 0.5 ps step. The price is about 17 s of CPU for each reference cycle of the TDC, so the sweep holds 23 offsets. Any deck of the kit's FinFETs that needs long runs should expect the same limit.
