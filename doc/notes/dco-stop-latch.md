# DCO stop

A reset while locked drops DCO_EN and GATE_EN together. DCO_EN stops CK at once, while GATE_EN needs two or three CK edges through the output gate's synchroniser, so a fall of DCO_EN early in a high phase of CK leaves a runt on CKOUT (64.7 ps, 19.5 % of the period, at tt).

## Attempt 1

A latch was placed in dco_core that passes DCO_EN's fall to the comparator's enable (a new port RUN) only while S is low. S rises about three gates ahead of CK, so a stop taken then holds R high and no CK pulse starts. A rising DCO_EN cleared the latch at once. The model's oscillator stopped the same way, within a window of its low phase.

- The gate bench stopped the running DCO at 10 phases of CK with the gate open: 0 runts at tt, ss and ff, against 3, 3 and 4 with the old cell (`signoff sim signoff/lawtick.toml gate --corner C`, schematic).
- duty_nominal and the dco bench at tt moved by less than 0.1 % and 0.2 %.

In CI of commit a533a45 (`.ci/run` on a clean clone) two rows broke at ff:

- The whole transistor loop of the tworun bench found no operating point at ff with any of its six solver settings, KLU and the bias guess included. Nodesets of RUN and the latch node in either state did not help. The settling run, whose DCO is the model, ran as before.
- The model bench's reset while locked read one CKOUT high pulse of 133.0 ps at ff against 40 % of the period (133.3 ps). DCO_EN fell 45 ps after the CKOUT rise, so the pulse should have run its full half period. It was later traced to the reset's own codes and the runt count's period (doc/notes/model-reset-pulse.md).

The latch, the gate bench case and the model case were taken out, and the reset while locked is open. A later attempt needs the loop deck's operating point at ff (for example the rough solution with shunts that the DCO and duty benches use) and the model's stop traced at ff before it lands.

## Attempt 2

The latch of attempt 1 was brought back alone, with the stopped state and start-up unchanged, and run in a scratch deck of vref_bias, dco and the output gate into 50 fF at tt (band 12, fine 462, 3.012 GHz, GATE_EN high) with DCO_EN falling at phases across a CK period. The frequency did not move (332 ps). Most stops were clean, but a fall of DCO_EN 16 to 17 ps before S rose caught the latch as it closed. The comparator then started a decision it could not finish, and CKOUT carried high pulses of 16.6, 25.1 and 44.3 ps against 165.7 ps for a whole one, with a 0.26 V glitch on CK at 18 ps earlier. A latch that closes on S has no window in which its input may not move, so it was replaced.

## Attempt 3

DCO_EN's fall is now taken by a flop on CK's falling edge (cell dco_stop and a sync_flop in dco). RUN, the enable of dco_core and the comparator, falls about 8 ps after CK falls, far from the next decision, which comes about 120 ps later at tt. The flop is held reset while DCO_EN is high, so start-up goes through at once. A copy of DCO_EN delayed by about 3.4 ns at tt (1 Mohm and 4 fF with their spread, against 0.75 ns of the longest half period plus Td at ss) forces RUN low and resets the flop, so a DCO with no CK edges is still stopped and the stopped state is the only DC solution with DCO_EN low. The output gate's hold chain clears from RUN, after CK is parked low.

Runs of the scratch deck, schematic:

- tt: DCO_EN falling at 16 phases over a CK period (30 ps apart, then 3 ps apart across the flop's decision near the falling edge, nine more), every CKOUT pulse whole (165.1 to 165.3 ps), CKOUT at 0.000 V from 30 ps after the last pulse, RUN falling 8 to 10 ps after CK falls.
- ss and ff: 13 phases each, 30 ps apart, every pulse whole (212.1 and 127.9 to 128.1 ps), CKOUT at 0.000 V after the last pulse.
- A DC run with DCO_EN low, started from a wrong guess (RUN, S, CK and the flop high), landed stopped at tt, ss and ff (RUN and CK under 50 uV).

The model's oscillator and gate now stop the same way (doc/model.md), and the model bench resets the locked loop at eight phases of CK with the gate open.
