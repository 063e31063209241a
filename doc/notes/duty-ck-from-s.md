# Duty at ss: CK follows both edges of S, which come through different paths

## Symptom

duty_low stays unmet at ss after the comparator's redraw: 46.83 % for seed 31 at 1.5 GHz in the CI run of commit dbe2175. Without mismatch the CKOUT duty at ss is already low at 1.5 GHz and not at 3.0 GHz: 48.87 and 50.20 % (`tclsh bench/duty_tb.tcl -nominal ss` on commit 9e2892b, at the codes that the fitted relation gives, 1.498 and 2.960 GHz). At tt the same runs give 50.09 and 50.90 %, and at ff 50.23 and 50.80 %. A systematic term of about -1.1 % at ss and 1.5 GHz adds to the spread of the seeds, which is about 2 % at its lowest seed.

## Attempt 3: matching the enable devices

The ddlc's enable devices differ between its halves: NES (8-fin NMOS) clears SL, while NER (16-fin PMOS) sets RL and NEG (16-fin NMOS) holds GR. At 125 C their off-state leakage would pull the two latching nodes in opposite directions during the ramps, which would delay one half's trip and advance the other's, and a fixed current becomes a longer time error on a slower ramp. Three off devices that mirror them (a 16-fin PMOS on SL, a 16-fin NMOS on GS and an 8-fin NMOS on RL, gates at their off rails) were added to a scratch copy of the cell. The nominal runs at ss gave 48.86 % at 1.5 GHz and 50.19 % at 3.0 GHz, against 48.87 and 50.20 % without them, so leakage is not the term. The devices were not kept.

## Cause

The edges of the nominal runs at ss were then read from the transient (V1, V2, SL, RL, S, R, CKB and CK at their midpoints, one period after start), on the duty bench's own decks with the stop time extended:

| Interval at ss | 1.5 GHz (667.5 ps) | 3.0 GHz (336.9 ps) |
|---|---|---|
| V1 and V2 ramps, from release to VREF | 275.6, 275.9 ps | |
| SL rising to RL rising, RL rising to SL rising | 334.6, 332.9 ps | 168.8, 168.0 ps |
| SL rising to S rising (SB falls, S rises) | 29.7 ps | 26.1 ps |
| RL rising to S falling (clearing NAND, SL falls, SB rises through its static load, S falls) | 36.4 ps | 40.9 ps |
| duty of S | 51.12 % | 54.51 % |
| S rising to CK rising, S falling to CK falling | 29.0, 12.7 ps | 28.7, 12.7 ps |
| duty of CK | 48.68 % | 49.75 % |

The two ramps and the two halves' decisions are matched to 0.1 % of the period. S, and so CK, is high from S's rising edge to its falling edge, and those come through different paths: the rising edge through the two inverters after SL, the falling edge through the other half's decision and the clearing of SL, whose first inverter pulls SB up through its static 4-fin load and 2 fF. That difference is 6.7 ps at 1.5 GHz and 14.8 ps at 3.0 GHz, because the latching nodes' edges are slower on the slower ramp. The CK buffer in dco_core, whose weak first NMOS (4 fins at 60 nm) was sized at tt against this term, takes a fixed 16.3 ps off the high time at ss. The two terms do not track over frequency, so one buffer size cannot centre both targets: the 1.5 GHz duty sits 1.3 % low at ss, and moving the buffer to centre it would raise the 3.0 GHz runs by about 2 %, where the highest seed at ss already reads 52.69 %.

## Attempt 4: CK from a set-reset latch of S and R

The intervals between the two halves' own decisions (SL rising to RL rising and back) are equal to 0.3 %, so CK should take its edges from events of the same kind in both halves. S and R are both high for 5 to 8 ps after each decision, so a latch on their levels that sets on S and resets on R follows S alone. Their falling edges, though, are both clearing events: R falls when the S half has cleared RL, and S falls when the R half has cleared SL. dco_core therefore takes CK from a latch of two NAND gates, Q = NAND(R, QB) and QB = NAND(S, Q): Q rises one gate after R falls and falls two gates after S falls. The first CK inverter's NMOS (NO1N) is weak and long, so that it delays CK's rising edge by about the second gate. S and R each drive one 4-fin pair of the latch, so both now see the same load, where S alone used to drive the CK buffer.

The latch's sizes were screened with `tclsh bench/duty_tb.tcl -nominal CORNER` on scratch netlists of commit 6395141, each changing NO1N (NO1P 8 fins, latch devices 4 fins unless stated). Each cell gives the CKOUT duty of the nominal runs at the two targets (1.5 and 3.0 GHz, at the fitted codes):

| NO1N | tt | ss |
|---|---|---|
| 20 nm, 4 fins | 50.76, 51.43 % | 51.17, 52.06 % |
| 40 nm, 4 fins | 50.59, 51.08 % | 50.88, 51.47 % |
| 40 nm, 4 fins, latch devices 8 fins | 50.46, 50.76 % | 50.73, 51.19 % |
| 60 nm, 8 fins | 51.32, 52.52 % | 51.73, 53.09 % |
| 60 nm, 6 fins | 50.96, 51.80 % | 51.29, 52.23 % |
| 40 nm, 3 fins | 50.22, 50.34 % | 50.40, 50.55 % |
| 60 nm, 3 fins | 49.85, 49.97 % | 49.82, 50.04 % |
| 20 nm, 2 fins | 49.74, 49.91 % | 49.97, 50.10 % |
| 40 nm, 2 fins | 49.00, 49.55 % | 48.89, 49.56 % |

The difference between the two targets fell from 1.3 % to 0.1 to 0.2 % with the smaller NO1N sizes, which shows that the slope-dependent term has gone and the latch leaves a fixed delay that NO1N can take out. The larger NO1N devices load Q and slow its edges, so their duty is higher despite the weaker drive.

With NO1N at 40 nm and 3 fins, the whole duty bench (32 seeds) at ss read 48.64 to 53.16 %: duty_low met, duty_high missed by 0.16 %. At ff the nominal deck at 1.5 GHz and the currents deck found no operating point with any of the bench's settings, and neither did the operating point alone with 100 MOhm or 10 MOhm shunts, more source steps or KLU. The same deck converged without the divider and output gate, with the latch present but not driving the CK buffer, or with the buffer's input tied to ground, and with an initial condition of Q at 0 V. With DCO_EN low, S is low and R high, so Q is 0 and the latch has one state, but source stepping passes through supply levels where S and R are both partly high and the latch holds either state, and CK then flips the divider's and output gate's dynamic nodes.

The latch is therefore forced while DCO_EN is low: NLEP, a PMOS in series with Q's pull-up, opens, and NLE (2 fins) holds Q low. The series device slows Q's rising edge, so NLEP has 16 fins and NO1N was resized once more (nominal runs, 1.5 and 3.0 GHz, scratch netlists of commit 6395141):

| NLEP, NO1N | tt | ss | ff |
|---|---|---|---|
| 8 fins, 60 nm 3 fins | 48.98, 49.56 % | 48.59, 49.43 % | 49.33, 49.75 % |
| 16 fins, 60 nm 3 fins | 49.42, 49.77 % | 49.22, 49.74 % | 49.69, 49.89 % |
| 8 fins, 40 nm 3 fins | 49.52, 49.83 % | 49.40, 49.84 % | 49.68, 49.92 % |
| 16 fins, 40 nm 3 fins (kept) | 49.93, 50.03 % | 49.98, 50.13 % | 50.01, 50.06 % |

Every deck converged at ff with the forced latch, and the currents deck at ff gave the same charging currents as with the previous CK buffer. The kept cell is commit 8aac8ec.

## Result

With the latch forced while DCO_EN is low (NLEP 16 fins, NLE 2 fins, NO1N 3 fins at 40 nm), `tclsh bench/duty_tb.tcl CORNER` on the netlists of commit 8aac8ec read, over the 32 seeds at both targets:

| Corner | lowest CKOUT duty | highest | sigma at 3.0 / 1.5 GHz |
|---|---|---|---|
| tt | 48.02 % (seed 8, 3.0 GHz) | 51.81 % (seed 29, 1.5 GHz) | 0.81 / 0.81 % |
| ss | 47.68 % (seed 8, 3.0 GHz) | 52.47 % (seed 29, 1.5 GHz) | 1.04 / 1.00 % |
| ff | 48.26 % (seed 8, 3.0 GHz) | 51.46 % (seed 29, 1.5 GHz) | 0.69 / 0.67 % |

duty_low and duty_high are met at every corner. The DCO bench on the same netlists gave the same range and overlap as before the latch (0.998 to 5.203 GHz and 87.5 % at tt, 0.773 to 3.941 GHz and 87.3 % at ss, 1.317 to 6.696 GHz and 87.6 % at ff), since the latch only observes S and R. The whole transistor deck then needed the default solver at ff (doc/notes/loop-ff-operating-point.md), and the duty bench's currents decks at ff fail for 15 seeds instead of 7 (doc/duty.md).
