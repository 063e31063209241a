# Gate and divider benches: CPU time

## Symptom

In CI's sign-off run of commit 87ff660 the gate bench took 237 / 247 / 231 s of CPU at tt / ss / ff and the divider bench 109 / 112 / 100 s, 1,036 s together of CI's 12,917 s.

## Cause

Both benches spend their time in the kit's FinFET model, once for each Newton iteration at each time point. Their steps are bounded at 2 ps (gate) and 3 ps (divider) while the clock runs, so the time points follow the simulated time. At tt the gate's sweep took 92,750 time points and 237,540 iterations for 516 CK cycles, and its stop run 22,506 points and 51,389 iterations. The divider took 35,764 points and 106,112 iterations over its two runs.

Much of that time tested nothing that the rest of the run did not:

- The 33 bursts of the sweep took 462 of its 516 cycles, each open for 8 cycles and closed for 6, although the gate opens within 4 CK edges and closes within 3. The power window began 11.5 cycles after the gate opened for the last time, and the run went on 10 cycles after it.
- The stop run held 2 ps from 0.5 ns before each restart to 0.5 ns after 18 periods, whether a segment's changes ended at 6 periods or at 18, and stepped through each 1 us hold at 1 ns.
- The divider found the same stopped state twice, once for each run, ran 4 periods past its last DIV edge, and ran three periods of every ratio, of which the third repeats the second.

## Fix

- The sweep's bursts are open for 5 cycles and closed for 4, which leaves at least 3 pulses that must pass and 3 CK edges that must pass none in every burst. GATE_EN first falls at 10.3 periods instead of 14.3, and the first burst starts at 15 periods instead of 20. The power window starts at the sixth cycle of the last burst, and the run ends 5.5 cycles after GATE_EN falls, as before. All 33 opening and closing phases are kept.
- The stop run has one step module (model/lawtick_step.va) for each segment, which holds 2 ps from 0.1 ns before the segment's first source change to 0.5 ns after its last, and lets the step grow to 20 ns over the holds. The bench fails if a source change lies outside these spans. The CK edges, enable changes and holds are unchanged.
- The divider runs its operating-point deck once and starts both runs from it. Each run ends one period after the last DIV edge. Ratios 7 to 11 run two periods, the first after the load and the second with the write of the next ratio. N = 6 and N = 12 keep three (see below).
- Every transient deck of both benches prints its time points and Newton iterations (rusage) into its log.

## Result

Runs of `signoff sim signoff/lawtick.toml BENCH --corner C` on commit 2c1865c, one after another, on the shared machine at a load of 6 to 7:

| Bench | Run | Time points before | after | Iterations before | after |
|---|---|---|---|---|---|
| gate | sweep, tt | 92,750 | 60,722 | 237,540 | 156,631 |
| gate | stop run, tt | 22,506 | 13,742 | 51,389 | 33,904 |
| divider | 7.6 GHz, tt | 11,286 | 8,598 | 38,959 | 29,575 |
| divider | 3.0 GHz, tt | 24,478 | 18,526 | 67,153 | 50,869 |

The counts before come from the decks before the change, run at tt with rusage added. Every figure that the two benches print is the same as in CI's run at every corner. Read unrounded from both runs' waveforms and logs, the gate's edge times and shortest pulses agree within 0.001 ps and its power within 0.01 %. The divider's delay agrees within 0.001 ps, its high times within 0.03 ps and its power within 0.01 %. doc/outgate.md and doc/divider.md give the CPU time by corner.

## Tried and left

- A step bound that lets the sweep's step grow between CK edges, with 2 ps from 10 ps before to 90 ps after each CK edge and for 100 ps after each GATE_EN change. Over the first 40 ns at tt it took 17,809 time points against about 21,400 at 2 ps, but rejected 1,434 of them, and rejected points are what start the stalls of notes/tdc-timestep.md. A bound of 6 ps between the windows saved 18 % over 20 ns and still rejected 351 points. The gate's sweep keeps 2 ps throughout and the divider's runs 3 ps.
- Two periods of N = 6 as well. The mean high time at 7.6 GHz and tt moved from 390.388 ps to 390.589 ps, because the first period after the release is high 1.3 ps longer than the others. N = 6 keeps three periods.
