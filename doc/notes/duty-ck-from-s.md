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

## What would remove it

The intervals between the two halves' own rising edges (SL to RL and back) are equal to 0.3 %. A CK that rises on S's rising edge and falls on R's rising edge, through matched paths, would take its duty from them and leave out the clearing path and the buffer's asymmetry. S and R are both high for 5 to 8 ps after each decision, so a set-reset latch on their levels follows S alone; it needs edge pulses or a matched pair of paths. That is a change of the DCO's output stage and its Td, and it was not made in this work.
