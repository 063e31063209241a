# DCO: a capacitor on IOUT moved the duty cycle out of its limits

## Symptom

Every DAC cell that is on trades charge with the ramp through IOUT at each flip, so the running DCO's frequency steps back where a step clears two or more trailing ones of the fine code (doc/notes/dco-fine-steps-in-situ.md). A capacitor from IOUT to VSS holds IOUT still and was meant to remove those steps. Once the comparator latched on its own (doc/notes/ddlc-decided-clearing.md), 1 pF times cap_factor went in. In CI's run of commit f6a0946 (`.ci/run` on a clean clone, schematic netlists with wire load) the duty bench then read 46.21 to 55.89 % at tt over its 32 mismatch seeds, against the specification's 47 to 53 %, and the DCO bench's judged steps still went back: fine_carry_dnl read -0.777 / -0.115 / -1.087 LSB at tt / ss / ff, against at least -0.75.

## Trace

The duty bench was run at tt on four of the seeds that moved most (7, 21, 29 and 31) in scratch copies of the tree, with the seeds' list of bench/duty_tb.tcl cut to those four and nothing else changed. Highest and lowest CKOUT duty over the four seeds, both frequencies:

| Comparator | capacitor on IOUT | lowest | highest |
|---|---|---|---|
| earlier (clearing from SL and RL) | none | 47.82 % | 52.38 % |
| earlier | 1 pF | 48.73 % | 55.88 % |
| decided clearing | none | 47.54 % | 51.97 % |
| decided clearing | 1 pF (CI of f6a0946) | 46.21 % | 55.89 % (32 seeds) |
| decided clearing | 0.5 pF | 45.74 % | 56.04 % |
| decided clearing | 0.25 pF | 44.84 % | 55.36 % |

The capacitor moves the duty, whichever comparator runs. The comparator change alone does not. The error grows at 1.5 GHz, where the ramps are slowest (seed 7 with 1 pF: 53.06 % at 3.0 GHz and 55.62 % at 1.5 GHz). That fits a cause in the comparator's decision time: without IOUT's jump at the flip, each half decides on its own ramp's overdrive alone, Td at the 3.0 GHz code at tt read 98.8 ps with 1 pF (band 13), against 71.4 ps without it at band 12, fine 462 (doc/notes/ddlc-decided-clearing.md), and a mismatch between the halves' decision times goes straight into the duty. This was inferred from the figures and not taken apart further.

## Fix

The capacitor is taken out, and the decided clearing stays. fine_carry_dnl stays in signoff/pending with these attempts:

1. 1 pF with the earlier comparator: the DCO stalled at band 0 (doc/notes/dco-fine-steps-in-situ.md).
2. 1 pF with the decided clearing: -0.777 / -0.115 / -1.087 LSB at tt / ss / ff, and duty 46.21 to 55.89 % at tt (CI of f6a0946).
3. 0.5 pF and 0.25 pF with the decided clearing: duty 45.74 to 56.04 % and 44.84 to 55.36 % at tt over four seeds; the DNL was not run.

A later attempt needs the duty held some other way, for example a trim of the two halves' decision times, before IOUT can be held still.
