# DCO clock: latch edge skew on CK

## Symptom

With CK taken from S through two plain inverters, CK was high for 51.2 % of the cycle at 2.6 GHz and 52.2 % at 4.6 GHz (tt), and the error grew with frequency.

## Cause

Each comparator pulls one node of the set-reset latch low at once (QB when V1 crosses, Q when V2 crosses). The other node rises one latch delay later, about 5 ps. S is the inverse of QB, so it rises at once and falls one latch delay late, and CK inherits a fixed extra high time of about 5 ps.

## Fix

The first CK inverter has a single NMOS fin at twice the minimum length (NO1N), which delays the rising edge of CK by about the latch delay. Over both fine ends of all 32 bands, bench/dco_tb.tcl then gives a CK duty of 49.55 to 49.96 % at tt, 48.83 to 49.77 % at ss and 50.08 to 50.22 % at ff. The latch delay and NO1N's pull-down do not scale alike over corners, so about 1 % stays at the top band at ss. The output gate and buffer add their own skew, and the mismatch run has not been made.
