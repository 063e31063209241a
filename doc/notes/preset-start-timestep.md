# Preset start bench: step bound over the bias wait

## Symptom

The preset start bench (bench/preset_start_tb.tcl) runs about 1.03 us, most of it the bias wait of 250 reference cycles with the DCO off. A 2 ps bound over the whole run costs about 17 ms of CPU a time point on this deck (20,022 points over 40 ns in 340 s at tt), about 9,000 s a corner. With a bound of 1 ns or 200 ps between windows at the rising reference edges alone, the run at ff (normal start, so that only the bias moves) stopped with "Timestep too small" at 14.95 ns. With 50 ps it stopped at 18.96 ns.

## Cause

Both stops fell about 50 ps before a falling reference edge (15 ns and 19 ns). The reference buffer switches on both edges of REF, and a large step across it is rejected, after which the kit's FinFET model stalls (notes/tdc-timestep.md, notes/loop-timestep-stall.md).

## Fix

The bench bounds the step with its own module, model/lawtick_start_step.va:

- 2 ps up to 12 ns, which covers the operating point, the fast register edges and the rise of BIAS_EN.
- 2 ps while DCO_EN is high, because the DCO can switch at any time then.
- 5 ps from 60 ps before to 100 ps after every rising and falling reference edge.
- Up to 1 ns in between, cut so that a step lands on the next window's start.

At ff these settings ran the normal start (bias only) to 40 ns without a stop, and so did 2 ps windows with a 200 ps or 1 ns bound between them. A bound of 20 ps with windows at the rising edges alone also ran.

## Cost

With the logic that waits for the bias, the runs at tt, ss and ff ran to their end with no stop, in 55,688, 56,229 and 56,522 time points and about 1,500 s of CPU each (doc/dco.md, Start from off with the logic), against the 400 s aimed at. About 6,000 points fall before 12 ns and 14,000 after DCO_EN rises, so the bias wait takes about 36,000 points, 143 a reference cycle, where the windows alone hold 64. After each step that grows out of a window the next trial step often lands in the following window, is cut to the window's bound and grows again, and ss and ff counted about 5,500 rejected points each. These runs shared the machine with up to five other ngspice runs and took about 26 ms a point. The budget is missed. Larger windows' steps, a shorter fine start and a bound that grows in smaller factors were not tried.

## Tried and left

A bound that went back to the coarse one once CK had rested for a while with DCO_EN high (fine for 11.5 ns after DCO_EN rose, then only while a 1 ns lag of CK stayed between a tenth and nine tenths of supply) would have cut the runs whose DCO stops. On the logic that raises DCO_EN with BIAS_EN it stopped with "Timestep too small" at 89.5 ns at ss and at 117.7 ns at ff, with CK low and DCO_EN high. At those times the comparator still moves as the bias comes up, and the report of this fault gives one slow CK edge at 116 ns at ss and 48 ns at ff. The bound therefore stays at 2 ps while DCO_EN is high, and a run on that logic costs about 2 ps of step over the whole microsecond.
