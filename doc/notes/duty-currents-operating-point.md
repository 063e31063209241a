# Duty currents decks without an operating point

## Symptom

The duty bench sets each seed's codes from its own charging currents, which a currents deck of the bias and the DCO gives as operating points at seven codes. In the CI run of commit 01a17eb that deck found no operating point for 15 of the 32 seeds at ff, and 3 at tt and 2 at ss on commit 8aac8ec. Each of those seeds then took a trial transient at each target before its measured ones. The bench took 2580 s of CPU at ff against 868 s at tt.

## Cause

The deck took the operating point at the base code from a .nodeset of the nominal solution at that code, and that point converged at once. It then altered the code sources six times and took an operating point after each. An operating point after alter starts again without a guess, so Newton's method failed from the start and every altered point fell back to source stepping. Source stepping converged for most seeds, taking several seconds, and for the failing seeds it ended in "Transient op failed, timestep too small". In a run of commit 99f050e at tt, seed 22 failed in this way at the band 0 and band 1 codes. The base code's nodeset did not help the altered points, because the code inputs and the DAC's unit nodes are far from it.

## Fix

The nominal currents deck, which still alters its code six times, writes its solution after each operating point (op_NAME.txt). Each seed then runs one deck a code, with the nominal solution at that code as its .nodeset lines, and every deck converges without stepping. The seed draws the same offsets in every deck, because the offsets depend only on the seed and the order of the instances. The separate nominal deck that gave the base code's nodeset is no longer needed, since the nominal currents deck writes the same solution.

In a run of seeds 6 and 1 at ff, each of a seed's seven decks took about 0.1 s of wall time, where the single deck took several seconds with source stepping and minutes where it failed. Seed 6 had failed before. The trial runs remain as the fallback, and the bench prints how many seeds used them.

## Result

With `signoff sim signoff/lawtick.toml duty --corner CORNER` on the bench of commit f4ff805 and the netlists of commit 8aac8ec, no seed took trial runs at tt, ss or ff. Against the bench of commit 99f050e, run the same way on the same loaded machine, the CPU time fell from 1204 to 682 s at tt, 1156 to 642 s at ss and 3352 to 779 s at ff (doc/duty.md). Every seed's lowest and highest CKOUT duty agree with those before within 0.05 % at tt, 0.03 % at ss and 0.07 % at ff. Seeds whose currents converged before keep their codes within 3 fine codes, because two converged solutions from different starts agree only to the solver's tolerance. Seeds that took trial runs before now take their codes from their own currents.
