# Output gate: CKOUT edges too slow into 50 fF

## Symptom

The first clkbuf (6 then 16 fins) gave 71 ps rising and 56 ps falling edges (10 to 90 %) into 50 fF in bench/gate_tb.tcl at tt. A second try with 12 and 48 fins gave 25 and 21 ps at tt, and 80 fins in the last stage gave 25 and 20 ps at ss.

## Cause

The last stage was sized from the saturation current of one fin (about 43 uA at tt) as if it flowed over the whole edge. Over a 10 to 90 % edge the average current is well below that, the stage's own drain capacitance adds to the load, and at ss (0.665 V, 125 C) the current drops by about a third.

## Fix

The last stage has 160 PMOS and 128 NMOS fins (NFIN=4, NF=40 and 32), the first stage 28 fins, and the clock gate's output inverter 6 fins, so each stage has a fan-out of about 5. The edges are then near 11 ps at tt and 15 ps at ss. The buffer costs about 20 uW more at 3.0 GHz than the 80-fin version.
