# A stop of the DCO cut the last CK pulse

An asynchronous reset while locked drops DCO_EN and GATE_EN together. DCO_EN went straight to the comparator's enable and to the hold of Q in dco_core, so it ended CK within a few picoseconds, while GATE_EN still needed two or three CK edges through the output gate's synchroniser. The gate was open and passed the cut pulse. At tt (band 12, fine 462, 3.013 GHz, vref_bias, dco and outgate into 50 fF, GATE_EN high), DCO_EN falling 1.7 ps after a CK rise left a CKOUT high pulse of 64.7 ps, 19.5 % of the 331.9 ps period. Any fall in the first 70 ps of a high phase made a runt.

The gate bench's new case shows the same on the old cell. With the dco_core and dco.sp of commit 51531f6 and the bench of commit 7364567 (`tclsh bench/gate_tb.tcl tt` on a copy of the tree, schematic netlists with wire load), it counted 3 runts in 10 phases: CKOUT pulses of 68.3 ps and 101.8 ps for falls 7.7 ps and 41.0 ps after a CK rise, and one of 32.5 ps for a fall 304.4 ps after a rise, late in the low phase. The last one is a stop 27.6 ps before a CK rise. A latch clocked by CK itself would still let that stop in, because Q has already started to rise while CK is low.

## Fix

DCO_EN now reaches the comparator and the core's enable inverter through a latch in dco_core whose output is RUN. The latch is transparent while S is low and closes when S rises. S rises about three gates before R falls and Q rises, so a stop that is latched before S rises holds R high through the comparator's enable before any CK pulse can start. S falls just before Q falls, so a stop that is let through then only meets the end of a pulse that is already committed. DCO_EN's rise clears the latch directly (NSN), so start-up is unchanged. The latch is clocked from S rather than CK, so CK carries no extra load. S carries 2 more fins, against the 56 fins of switches it already drives.

With the fix the same case counts no runt at tt, and every last pulse is 166.3 to 166.7 ps long.
