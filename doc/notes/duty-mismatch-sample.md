# Duty: the stop cell drew another mismatch sample

## Symptom

In CI's run of commit 338af51 (`.ci/run` on a clean clone, schematic netlists with wire load) the duty bench read a highest duty of 53.259 % at ss (seed 31 at 1.5 GHz), over the specification's 53 %. CI of commit 3cd264e had read 52.47 % there, and the comparator, the DAC and the output buffer are the same in both.

## Trace

The duty bench was run at ss on seeds 21, 29 and 31 alone, in scratch copies of the tree at both commits, with the seeds' list of bench/duty_tb.tcl cut to those three and nothing else changed. CKOUT duty at 1.5 GHz:

| Seed | commit 3cd264e | commit 338af51 |
|---|---|---|
| 21 | 50.46 % | 52.49 % |
| 29 | 52.47 % | 47.42 % |
| 31 | 50.13 % | 53.26 % |

The seeds changed places: seed 29 was the highest at ss before and is now the lowest. The frequency errors of the seeds' codes moved as well (-1.46 to +0.65 % before, -6.07 to +2.34 % now, over these three seeds). Each device draws its threshold offset from the seed's random sequence in netlist order, and the DCO stop cell and its flop, which came in between the two commits, are placed in the dco level ahead of the core and the comparator. Every seed therefore holds a new sample of the comparator's offsets. The spread of the duty over 32 seeds is about 47.4 to 53.3 % in the new sample and 47.7 to 52.5 % in the old one, so the design sits at the edge of the limit and the old sample happened to fall inside it.

## State

duty_high at ss stands in signoff/pending as missed. Placing the stop cell after the comparator in the netlist would bring the old sample back, which would pick the sample and not mend the design, so it was not done. A fix must narrow the spread itself, for example with less comparator offset between the halves (larger or longer input devices) or a duty trim, and then hold on every sample.
