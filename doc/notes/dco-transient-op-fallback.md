# DCO and DAC DNL decks: CPU lost in the transient operating point

## Symptom

In the CI run of commit 87ff660 the DCO bench took 871 s of CPU at ff against 535 s at tt, and the DAC DNL bench 167 s at ff against 15 s at tt. At ff, 34 of the DCO bench's decks and 5 of the DAC DNL bench's 32 seeds needed a later operating-point setting of dco::run_deck (doc/notes/dco-operating-point.md), and each failed setting cost up to 40 s before the next one was tried.

## Cause

When source stepping fails, ngspice-45 goes on to a transient operating point (optran, on by default, 10 us in 100 ns steps). In these decks it never converged. At ff it ran until "Transient op failed, timestep too small", which took most of the 40 s. No log of that CI run shows a transient operating point that finished, in any bench.

## Fix

The DCO deck (dco::deck) and the DAC DNL deck turn optran off in their .control block ahead of the analysis, with `optran 1 G 1 0 1n 0`, where the step of 0 turns it off. The command's first three flags replace noopiter, gminsteps and srcsteps, so run_deck writes the setting's own: G is 0 with gminsteps=0 and 1 otherwise. A failed setting now gives up after about 1.4 s of source stepping, and the next setting starts.

Every deck still converges with the setting it took before, along the same path, so the waveforms are unchanged. The check was `cmp` of each deck's dco.txt against the CI run's file at all three corners, a diff of the DAC DNL bench's per-seed lines at all three corners, and `cmp` of six decks of the model and two-run benches (ff band 6 at fine 320, 474 and 526, tt band 12 at fine 414, ss band 19 at fine 626, and the model bench's cold drift deck at ss, band 19 at fine 512, which needs the second setting). The CPU before and after is in doc/dco.md, CPU of the benches.

## What did not work

- A .nodeset of the vref_bias nodes as fractions of VDD converged 40 of the 64 band-end decks at ff on the first setting. Adding the fine DAC's bias and drain nodes did not do better. Even the exact operating point of band 0, fine 0 converged only that code, not other bands at fine 0.
- Putting 1 GOhm shunts first at ff converged all 64 band-end decks on the first try, but it moved the frequency by up to 2.7e-4, the charging current by 2.9e-4 and the power by 4.6e-4 (band 6, fine 448 and 449, against the CI run), more than the 1e-4 the cut had to hold. The settings therefore keep their order.
- The same bias nodeset in the DAC DNL deck took longer at ff (8 seeds fell back), and it moved dac_dnl.dnl_max_lsb at ff from 0.864 to 0.716 LSB and at tt from 0.556 to 0.561 LSB. The per-cell currents of one seed come from an operating point that ngspice solves only to reltol (1e-3 of an output near 130 uA, about 3 LSB), so the DNL of a seed depends on the path that Newton took by up to about 0.15 LSB at ff. Any change to how these operating points converge moves the DNL figures by that much.
