# Loop decks: Newton stalls after a cut step

## Symptom

The whole transistor deck with lawtick_ctrl and the 10-bit DAC stopped with "Timestep too small" in its first reference cycles after DCO_EN rose: at 18.5 ns with a 2 ps step limit (trouble with node vdd#branch), at 14.5 ns with 1 ps, and at 17.5 ns with the reference from a shaped source whose phase source still had corners. Each stop came a few points after one to three rejected time points, and the step then shrank to 1e-24 s without convergence. Gear integration and a 0.37 ps shift of every reference corner stopped at the same places. The operating point also failed (every node NaN after gmin and source stepping) when REF_IN came from a behavioural source instead of a PWL source.

## Cause

Every stop followed a step cut by a breakpoint (a reference corner) while the DCO was switching, and the nodes that ngspice named were the supply current and the dac_bridge branch currents, which are held to the default abstol of 1 pA. The kit FinFETs' gate tunnelling currents flow in those branches. The first loop deck, with the 8-bit DAC and static sources for the band and the enables, ran 62 cycles with the same step limit. Which of the changes since then (the 172-device DAC, the logic driving every control through dac_bridge) made the stops appear was not isolated.

## Fix

The loop decks put 1 GOhm from every node to ground, as the TDC decks do, and take the operating point by source stepping (gminsteps = 0), then by gmin stepping if that fails. At ff the settling deck found no operating point with 10 GOhm or with none. They set abstol to 1e-10 A, well under the DAC's fine LSB of about 40 nA. The open-loop transistor deck at tt that stopped at 18.5 ns then ran to its end with no rejected point (10,907 points, 425 s). The reference now comes from a source with no breakpoint at all (notes/loop-pulling.md).

## A larger bound before DCO_EN

Before DCO_EN rises, the transistor deck runs 16 fast reference edges with the DCO off, at the same 2 ps bound. A bound of 20 ps there (by the step module, up to 0.5 ns before DCO_EN rises) stopped the open run at tt with "Timestep too small" at 51 ps. A bound of 5 ps ran at tt (7,176 time points against 10,771, with DCO_EN 0.5 ps later) but stopped the open run at ff at 1.02 ns, the first reference edge, with and without gmin stepping. The transistor deck keeps 2 ps throughout.
