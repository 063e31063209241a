# Preset start bench: step bound over the bias wait

## Symptom

The preset start bench (bench/preset_start_tb.tcl) runs about 1.03 us, most of it the bias wait of 250 reference cycles with the DCO off. A 2 ps bound over the whole run costs about 17 ms of CPU a time point on this deck (20,022 points over 40 ns in 340 s at tt), about 9,000 s a corner. With the reference buffer in the deck and a bound of 1 ns or 200 ps between windows at the rising reference edges alone, the run at ff (normal start, so that only the bias moves) stopped with "Timestep too small" at 14.95 ns. With 50 ps it stopped at 18.96 ns.

## Cause

Both stops fell about 50 ps before a falling reference edge (15 ns and 19 ns). The reference buffer switches on both edges of REF, and a large step across it is rejected, after which the kit's FinFET model stalls (notes/tdc-timestep.md, notes/loop-timestep-stall.md).

## Fix

The bench bounds the step with its own module, model/lawtick_start_step.va:

- 2 ps up to 8 ns, which covers the operating point, the fast register edges and the rise of BIAS_EN.
- 2 ps while DCO_EN is high, because the DCO can switch at any time then.
- 5 ps from 60 ps before to 100 ps after every rising reference edge, where the logic's outputs change, from three edges before the edge on which DCO_EN rises.
- Up to 1 ns in between, and through the bias wait before those windows, cut so that a step lands on the next window's start.

The reference buffer is left out of the deck, and the reference clocks the logic through 1 kOhm, so no FinFET switches at a falling edge. With the buffer in the deck, windows at both edges held the steps of the bias wait to about 143 a reference cycle.

## Cost

On the sources of commit ddb9296 the runs at tt, ss and ff ran to their end with no stop, in 34,574 to 34,577 time points with about 2,500 rejected, and 808 to 814 s of CPU each on a machine shared with six other runs. About 4,000 points fall before 8 ns and 12,000 after DCO_EN rises, so the bias wait takes about 18,500, 74 a reference cycle. With the reference buffer and windows at both edges (commit a6f2f3e) the same runs took about 56,000 points and 1,500 s each. The bench came into CI without an equal cut elsewhere; the two-run bench left CI later (notes/ci-cpu-budget.md).

## Windows through the bias wait

Through the bias wait the logic's outputs hold still, and with the reference buffer out of the deck no FinFET switches at a reference edge. The windows at every rising edge there cost about 74 time points a reference cycle and most of the 2,500 rejected points. Since commit 4fe2311 the windows start three reference edges before the edge on which DCO_EN rises (windows_from of the step module). Runs by hand at tt, ss and ff on that commit, the three at once on an otherwise idle machine, took 17,278 to 17,284 time points with 38 to 44 rejected, and 641 to 713 s of CPU, with every figure as before except ff's error, +0.018 against +0.019 % (doc/dco.md, Start from off with the logic). The Newton iterations fell from 87,468 to 54,254 at tt, but each cost more, so the CPU fell by about a tenth: most of what remains is the 2 ps step up to 8 ns and while DCO_EN is high.

## Tried and left

A bound that went back to the coarse one once CK had rested for a while with DCO_EN high (fine for 11.5 ns after DCO_EN rose, then only while a 1 ns lag of CK stayed between a tenth and nine tenths of supply) would have cut the runs whose DCO stops. On the logic that raises DCO_EN with BIAS_EN it stopped with "Timestep too small" at 89.5 ns at ss and at 117.7 ns at ff, with CK low and DCO_EN high. At those times the comparator still moves as the bias comes up. The bound therefore stays at 2 ps while DCO_EN is high, and a run on that logic costs 2 ps steps from 5 ns to its end.
