# Divider: release came one cycle early after a stopped clock

## Symptom

The first version of bench/divider_tb.tcl at tt read a release latency of one CK cycle where two were expected. DIV rose on the first CK rising edge after DIV_RSTB rose, although the reset was meant to be released on a CK falling edge.

## Cause

The reset synchroniser was a tspc_flop clocked by CKB. While CK rests low, CKB is high, which is the evaluate phase of a TSPC flop, so its precharged node Y is not driven. The bench starts from the operating point with CK low, which is the state after a long stop, and there Y had settled low through leakage. When DIV_RSTB rose and the preset let go of the output stage, QN followed the stale Y at once and released the ring before any CK edge.

## Fix

The synchroniser is now a static sync_flop with its asynchronous reset on DIV_RSTB and D tied high, clocked by CKB. Every node of the divider is driven while DIV_RSTB is low and CK rests low. The ring is released on the first CK falling edge after DIV_RSTB rises, and DIV rises on the next CK rising edge, which is the second rising edge when DIV_RSTB rises while CK is low.
