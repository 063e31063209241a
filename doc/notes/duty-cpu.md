# Duty benches: CPU time

## Symptom

In CI's run of commit 87ff660 the duty bench took 511, 516 and 528 s of CPU at tt, ss and ff, and the duty_nominal bench 38, 33 and 38 s. CI's three planted faults rerun duty_nominal at every corner, so CI ran it twelve times.

## Cause

The bench of commit c0efacd was run at tt outside sign-off (`tclsh bench/duty_tb.tcl tt`) with every ngspice run timed and its `rusage all` counts logged. It took 640 s of CPU on the shared machine:

| Decks | Count | CPU | Time points | Newton iterations |
|---|---|---|---|---|
| nominal currents deck and the two nominal transients | 3 | 24 s | 1,200 | 6,479 |
| seeds' currents decks | 224 | 15 s | 0 | 1,600 |
| nominal operating points with the divider and gate, one a seed run | 64 | 86 s | 0 | 19,744 |
| seeds' transients at 3.0 GHz | 32 | 201 s | 12,480 | 41,190 |
| seeds' transients at 1.5 GHz | 32 | 305 s | 21,760 | 63,102 |

Nearly every transient time point is at the largest step of 2 ps, so a run costs in proportion to its length. Each run went on 100 to 190 ps past the last edge that the measurement needs (CKOUT's second rising edge, 1.63 to 1.80 target periods after DCO_EN over the 32 seeds at tt, ss and ff), because its stop time allowed 120 ps and a clock 8 % slow, and 50 ps of it came before DCO_EN. Every deck without a nodeset (the nominal operating points, the nominal currents deck and the nominal transients) spent its first 100 iterations on a Newton attempt that fails at every code before source stepping found the solution, 308 iterations in all. The nominal operating point of each seed run carried the divider and output gate, about half of the deck's devices, through all of its source stepping.

The duty_nominal bench ran four transients: two at codes from the DCO bench's relation at tt, which land up to 11 % from their targets at ss, only to fit the relation, and two at the fitted codes.

## Fix

- The run stops 50 ps and 1.66 periods at 97 % of the target frequency after DCO_EN, which covers the latest edge (seed 28, 47 ps and 1.66 target periods at both targets) with 20 ps to spare at 3.0 GHz. A run that ends short is made again, a period longer.
- DCO_EN rises at 4 ps instead of 50 ps.
- The nominal operating point of a seed run is taken on the bias and DCO alone, and the divider's and gate's nodes come from one nominal operating point with loads, because they do not depend on the code while DCO_EN is low. The seed's deck still converges in 11 iterations from the merged nodeset.
- Decks without a nodeset take `noopiter` in their first setting, so source stepping starts at once. The operating point without loads then takes 208 iterations instead of 309.
- The nominal runs alone start from the relation and compression of CI's nominal runs at commit 87ff660 at their corner, and a target is run again at the fitted code only when its first run is more than 1.5 % off.

The seeds' nominal runs keep the DCO bench's relation. With the fitted relation as their start, the fit moved slightly and seeds whose current lies between two bands' mid-codes changed band: seed 1 at 3.0 GHz went from band 11 to band 10 (CKOUT 50.44 to 50.49 %) and seed 4 from band 13 to band 12 (48.27 to 48.20 %).

## Tried and left

- Ending each run at CKOUT's third crossing, with `stop when` at 40 and 60 % of VDD and `resume` after each pause. The time points matched those of an uninterrupted run and the samples agreed within 1 nV, but seed 11 at 3.0 GHz (tt) ended in "timestep too small" at 407 ps, right after the resume at CKOUT's falling edge, with every setting, where the same deck without pauses runs through.
- A nodeset from the nominal solution at another code: the operating point falls back to source stepping (594 iterations against 11). Without the 29 nodes that differ between the codes, the matrix is singular at the DAC's stacked nodes and source stepping follows as well.
- Moving the code inputs from a solved code to the seed's code in a DC sweep: 782 iterations in one step, and 37,000 in steps of 0.5 to 0.1, where the inputs pass mid-rail.

## Result

The scratch run at tt on the bench of commit c7369d4 took 490 s of CPU on the same shared machine, with 356 decks, 31,108 transient time points and 113,415 Newton iterations (13,361 of them on the smaller decks without loads). Every seed's CKOUT duty at both targets agreed with CI's run of commit 87ff660 within 0.0001 %. The nominal runs alone at tt took 16 s against 47 s, with 3 decks, 939 time points and 4,807 iterations against 5 decks, 2,270 and 10,279. doc/duty.md gives the sign-off runs at every corner.
