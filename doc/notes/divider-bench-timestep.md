# Divider bench: long stop and time step

## Symptom

The first divider bench simulated a stop of 1 us with CK low before the clock started. With the default step limit (the print step of 0.5 ps) the 6.1 GHz run had not finished after 5 minutes. A limit of a fiftieth of the CK period ran fast at 6.1 GHz (3.3 ps), but the 3.0 GHz run (6.7 ps) stopped at its second CK edge with "Timestep too small ... trouble with node ck_mid". ngspice printed the failed measurement as 0 and went on to analysis_done, and only the error line in the log showed it.

## Cause

The stall is the one in tdc-timestep.md: a rejected time point on a fast FinFET edge that Newton never recovers from. The long run time came from stepping through the stop at the print step.

## Fix

The divider bench limits the step to 3 ps, which ran clean at tt, ss and ff. The gate bench stalled the same way at ff at 75 ns with 3 ps and now uses 2 ps. Both write pulse and PWL times rounded to 10 fs. Neither bench simulates the stop. The transient starts from the operating point with CK low and the reset asserted (see divider-ff-operating-point.md), which is the state after a stop of any length, because every node is driven then. A node that held its state only on charge would show up as a wrong start in that operating point.
