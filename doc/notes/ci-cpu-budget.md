# CI's CPU time over its budget

## Symptom

CI may run on a machine with 2 cores and must land there within 120 min, which asks for about 150 min of CPU. The sign-off run of `.ci/run` on a clean clone of commit 87ff660 (8 cores, empty HOME, no other load) took 215 min of CPU and 48.1 min of wall time.

The run of `.ci/run` on a clean clone of commit b9db915, held to cores 0 and 1 by `taskset -c 0,1` (so that `make -j 2` and signoff both saw 2 cores), with an empty HOME, ended SIGNOFF OPEN with exit 0 in 106.8 min of wall time and 11,852 s of CPU (11,674 s user and 178 s system), 197.5 min. It landed within the 120 min, with 13 min in hand, and its CPU is still over the 150 min.

## Cause

The benches cost in proportion to the kit's FinFET model evaluations: a profile of a DCO deck spent 85 % of ngspice's time in the BSIM-CMG code, so a deck costs devices times Newton iterations times time points. Every FinFET deck holds the largest step at 2 ps (notes/tdc-timestep.md, notes/loop-timestep-stall.md). The tworun bench's transistor run holds the preset's three cycles and the 12 cycles after the first correction that model_agreement is judged over, 38,900 time points of about 1,300 FinFETs, and costs about 1,000 s a corner whatever else is cut. With its block runs and settling run, the tworun bench is close to 5,000 s of the run.

## Attempts

| Attempt | Change | CI's CPU | Run |
|---|---|---|---|
| 1 | phase step placed within the run, KLU in the loop decks, faster first reference edges (notes/loop-cpu.md) | 226 to 140 min | CI of commits e3456a0 and e7688ba, 8 cores |
| 2 | duty currents decks from the nominal solution, logic power tests on one netlist (notes/duty-currents-operating-point.md) | 191.6 min before; the run of commit 87ff660 took 215 min with the benches added since | CI of commits 99f050e and 87ff660, 8 cores |
| 3 | every bench cut without moving its figures, below | 197.5 min | CI of commit b9db915, 2 cores |
| 4 | the two-run bench out of CI, the preset start bench's bias wait at a coarse step (below) | 563 to 428.7 min, on a machine 2.1 to 2.6 times slower than for attempt 3 | CI of commits 66a87af and 7d3f7c4, 8 cores |

Attempt 3 cut each bench where its runs did work that no figure reads:

- The DCO and DAC DNL decks turn off ngspice's transient operating point, which never converged and ground for up to 40 s on every setting that failed at ff (notes/dco-transient-op-fallback.md).
- The duty benches stop each run closer to its last measured edge and take the seeds' operating points without the divider and gate (notes/duty-cpu.md).
- The TDC code sweep sizes its cycles and lead window from its calibration (notes/tdc-codes-cpu.md).
- The gate and divider benches run shorter bursts and settles (notes/gate-divider-cpu.md).
- The model bench's TDC sweeps skip gmin stepping and its noise decks run one sweep instead of one analysis a frequency (notes/model-cpu.md).
- The tworun bench's transistor deck finds its operating point with KLU at ff (notes/loop-ff-operating-point.md), and its settling deck's step windows are narrower and grow in their tails (notes/loop-settling-windows.md).

Every figure of the run of commit b9db915 is that of commit 87ff660 within its measurement error, except the TDC code widths at ss and tt, where a boundary that sat within 0.2 ps of a grid lead moved by one 1 ps step (widest code at ss 105.3 to 115.5 % of tau, doc/tdc.md), and the model agreement at ff (6.26 to 5.75 %), which moved with the linear solver of the transistor run.

## Results

CPU of each bench in the run of commit b9db915 on 2 cores, against the run of commit 87ff660 on 8 cores, in seconds:

| Bench | 87ff660, tt / ss / ff | b9db915, tt / ss / ff | Sum, before and after |
|---|---|---|---|
| tworun | 1559 / 1520 / 1790 | 1684 / 1696 / 1619 | 4869, 4999 |
| dco | 535 / 503 / 871 | 534 / 517 / 1011 | 1909, 2062 |
| duty | 511 / 516 / 528 | 570 / 624 / 552 | 1555, 1746 |
| model | 258 / 260 / 264 | 229 / 231 / 237 | 782, 697 |
| gate | 237 / 247 / 231 | 157 / 155 / 145 | 715, 457 |
| tdc_codes | 299 / 406 / 227 | 123 / 194 / 97 | 932, 414 |
| divider | 109 / 112 / 100 | 100 / 87 / 82 | 321, 269 |
| dac_dnl | 15 / 14 / 167 | 17 / 14 / 37 | 196, 68 |
| duty_nominal | 38 / 33 / 38 | 16 / 16 / 19 | 109, 51 |

The benches took 10,763 s against 11,388 s. The planted faults took 779 s of wall time, of which the model bench's reruns were 741 s of CPU.

The machine ran slower during the run of commit b9db915 than during that of commit 87ff660. The tworun bench's transistor run did the same work at tt to the Newton iteration (133,067 iterations) in 1152 s against 975 s. The DCO bench of commit 87ff660 and that of the cut, run side by side at ff on two idle cores after the sign-off run, took 959 s and 854 s, where the same bench of commit 87ff660 had taken 871 s in its own sign-off run. Scaled by the transistor run's ratio, 1.18, the run of commit b9db915 would have taken about 167 min of CPU on the machine as it was for commit 87ff660. That scaling is an estimate, and the recorded figure is the 197.5 min that was measured.

## Open after attempt 3

The budget was missed after three recorded attempts, and the item stands in signoff/pending as ci_cpu_budget. The 2-core run landed within 120 min with 13 min in hand, so a bench added to CI must come with an equal cut. The gate bench's DCO stop, which covers the reset while locked, came without one and adds about 60 to 85 s of CPU a corner (doc/outgate.md, Run time). The levers that remain change what is checked and were not taken: fewer periods in the DCO decks (which moves frequencies by up to 3.4e-4 and the carry DNL by about 1 LSB, doc/dco.md), fewer seeds, or fewer cycles in the transistor run.

## Since

The sign-off run of commit 0165892 on 8 cores (benches as in commit bb079b0) took 14,231 s of CPU in its benches alone (doc/loop.md, CI's CPU time), 3,468 s more than the run of commit b9db915. The divider's stepped ratio change, the gate's DCO stop and the DCO bench's judged fine steps came without an equal cut, and the whole transistor run at ff spends about 700 s on settings that find no operating point. No run held to 2 cores was made of it, and at that CPU one could not land within 120 min. The levers above were not taken.

The preset start bench (bench/preset_start_tb.tcl) came without a cut as well. Its runs by hand on commits 4d04962 and a6f2f3e took about 1,500 s of CPU at each corner, most of it in the bias wait of 250 reference cycles (notes/preset-start-timestep.md).

The run of `.ci/run` on a clean clone of commit 66a87af (8 cores, empty HOME, with up to three other ngspice runs on the machine for its first hour) took 555.7 min of user and 7.7 min of system CPU and 135.8 min of wall time, and ended SIGNOFF FAIL: the dco bench at ff and the divider bench at tt, ss and ff ran past their time-outs of 30 and 20 min. The tworun bench, then eighth in the configuration, started 26 min in and took 96 min of wall time at ff. The tworun bench then stood first, and the dco and divider time-outs became 60 and 45 min.

## Attempt 4: the two-run bench out of CI

Commit 4fe2311 takes the tworun bench out of the configuration, because since the bias wait it alone costs about as much CPU as CI's whole budget on 2 cores. It runs as `make tworun CORNER=...`, and its rows stand in signoff/pending with the figures of its last run in CI (commit 66a87af). The same commit starts the preset start bench's step windows three reference edges before DCO_EN rises, which halved its time points and cut its CPU by about a tenth (notes/preset-start-timestep.md).

The first run of `.ci/run` after it, held to 2 cores by `taskset -c 0,1`, was stopped: the dco bench's time-out had been set to 20 min on the belief that signoff's patience multiplied it, and the dco benches at tt and ss reached it with 38 of their runs done. A second run, on 8 cores, was stopped after 24 min because the dco bench at ff, 35 runs in, would have reached its 60 min time-out. Commit 7d3f7c4 gives the dco and divider benches 120 and 90 min.

The run of `.ci/run` on a clean clone of commit 7d3f7c4 (8 cores, empty HOME, no other load until its last 2 min) ended SIGNOFF OPEN with exit 0 in 74.0 min of wall time and 428.7 min of CPU (419.8 user, 8.9 system); each bench's CPU is in doc/loop.md, section CI's CPU time, beside that of the run of commit 0165892. The planted faults took 1109 s of wall time. The dco, duty, divider, model and tdc_codes benches have not changed since commit bb079b0, and took 2.1 to 2.6 times the CPU that the run of commit 0165892 recorded for them, so this machine runs the kit's decks that much slower: one DCO deck of the dco bench (band 18, fine 0, 1,200 time points) took 18 s alone on an idle core. At that speed CI would need about 215 min on 2 cores and would not land within 120 min. The run of `.ci/run` on a clean clone of commit ddc14ab (8 cores, empty HOME, no other load) ended SIGNOFF OPEN with no make error, read every figure the same, and took 67.6 min of wall time and 391.7 min of CPU (383.1 user, 8.6 system).

## Open

The budget is missed after four recorded attempts, and the item stays in signoff/pending as ci_cpu_budget. The levers that remain change what CI checks: fewer DCO runs or periods, fewer mismatch seeds, the divider's stepped run or the preset start bench out of CI. None was taken.
