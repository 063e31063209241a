# DCO stop latch taken out

A reset while locked drops DCO_EN and GATE_EN together. DCO_EN stops CK at once, while GATE_EN needs two or three CK edges through the output gate's synchroniser, so a fall of DCO_EN early in a high phase of CK leaves a runt on CKOUT (64.7 ps, 19.5 % of the period, at tt).

## Attempt 1

A latch was placed in dco_core that passes DCO_EN's fall to the comparator's enable (a new port RUN) only while S is low. S rises about three gates ahead of CK, so a stop taken then holds R high and no CK pulse starts. A rising DCO_EN cleared the latch at once. The model's oscillator stopped the same way, within a window of its low phase.

- The gate bench stopped the running DCO at 10 phases of CK with the gate open: 0 runts at tt, ss and ff, against 3, 3 and 4 with the old cell (`signoff sim signoff/lawtick.toml gate --corner C`, schematic).
- duty_nominal and the dco bench at tt moved by less than 0.1 % and 0.2 %.

In CI of commit a533a45 (`.ci/run` on a clean clone) two rows broke at ff:

- The whole transistor loop of the tworun bench found no operating point at ff with any of its six solver settings, KLU and the bias guess included. Nodesets of RUN and the latch node in either state did not help. The settling run, whose DCO is the model, ran as before.
- The model bench's reset while locked read one CKOUT high pulse of 133.0 ps at ff against 40 % of the period (133.3 ps). DCO_EN fell 45 ps after the CKOUT rise, so the pulse should have run its full half period. The model's stop window or the output gate's closing shortened it, which was not traced.

The latch, the gate bench case and the model case were taken out, and the reset while locked is open. A later attempt needs the loop deck's operating point at ff (for example the rough solution with shunts that the DCO and duty benches use) and the model's stop traced at ff before it lands.
