# TDC: code far from 8 at zero phase error

## Symptom

The first netlist of the TDC sampled 11 to 12 steps of the line at zero offset between DIV and CKREF, where code 8 is required.

## Cause

Two delays on the reference side had no counterpart on the DIV side.

| Part | Excess at tt |
|---|---|
| Sense clock driver (two inverters into 16 sense amplifiers) and the sense aperture | about 18 ps, 3 steps |
| Reference line slower than the DIV line, because one inverter as tap load is heavier than two sense inputs of one fin | 0.94 ps a stage, 7.5 ps over 8 stages |

## Fix

The sense inputs went to NFIN=2, which brings their load close to that of the dummy inverter, and the two lines now differ by about 5 % (6.07 against 6.36 ps a stage). Loaded line stages ahead of the first tap carry the delay of the clock driver on the DIV side. With four of them bench/tdc_tb.tcl at tt read code 10 at zero offset, and with two it read code 12, so six are used. Every correction is made of the same inverters as the line, so it scales with tau over the corners.

The sense amplifiers were later replaced by sampling latches (see tdc-uneven-steps.md, section Fix). They have no aperture delay, so the line now has two loaded stages ahead of the first tap.
