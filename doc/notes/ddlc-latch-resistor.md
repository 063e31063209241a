# Comparator: the latch resistor slowed the mirror

## Symptom

In the first draw of the section IV comparator, with the latch resistor R at 20 kOhm and a 4-fin M5, the code near 3.0 GHz at tt (band 11, fine 493) ran with a Td of 105 ps a cycle, against 42 ps for the previous cell. SL took 48 ps after V1 crossed VREF to reach 0.35 V, while the buffers after it took 12 ps.

## Cause

R sits between the diode (NA1) and the gate of the mirror device (NMS). With 48 fins of gate on that node, R and the gate form a lag of about 50 ps. As V1 rose, the diode's voltage fell but the mirror kept sinking the earlier, larger current, so SL could not rise until the lag had passed.

## Fix

R is 1.5 kOhm times res_factor, which puts the gate within about 4 ps of the diode. M5 (NFS, NFR) has 16 fins so that it still pulls the mirror gate low against R when the node is latched. The latch then draws about 0.2 mA through R while one side is set.
