# DCO: fine steps that the running oscillator bent at every carry

## Symptom

The tworun bench at tt (`signoff sim signoff/lawtick.toml tworun --corner tt` on commit b58a13a, the same figure as in CI) read model_agreement 24.28 % against its 20 %. The transistor loop left the step at the same fine codes as the model (451, 450, 449, 448), but at fine 448 its DIV closed in on CKREF by about 1.0 ps a cycle, where the model, with the bench's Kdco of 0.869 MHz a code, closed in by 3.1 ps. Held at the preset 446 the transistor loop had drifted 0.81 ps a cycle, so 448 ran only about 0.2 codes faster than 446.

DCO runs of 40 periods at band 12 (dco::measure_code, tt, schematic netlists with wire load) gave the cause.

| Fine code | 446 | 447 | 448 | 449 | 450 | 511 | 512 |
|---|---|---|---|---|---|---|---|
| f, GHz, as drawn | 2.999682 | 3.001324 | 2.999620 | 3.001271 | 3.001953 | 3.056506 | 3.054790 |
| f, GHz, with C3 | 3.156737 | 3.157621 | 3.158477 | 3.159328 | | 3.211304 | 3.212168 |

As drawn, FINE0 was worth 1.9 LSB, FINE1 2.7 LSB, and both carries stepped down (447 to 448 by -1.70 MHz, 511 to 512 by -1.72 MHz, about -3 LSB of DNL). The DAC alone does not show it. The DAC bench, which holds IOUT at 0.45 V, read its steps between -0.57 and +0.57 LSB over 32 mismatch seeds at tt in the CI run of commit b58a13a.

## Cause

IOUT is the source of the cascode NCAS. It moved between 0.337 and 0.393 V every half period, because the cascode's drain follows the charging capacitor up towards VREF and falls back when the steering flips. Every fine cell that is switched on has its switch node (the drain of its source, DF) joined to IOUT through its output switch, so it followed the same swing and traded its charge with the ramp, while a cell that is off holds its node still on its dump switch. The charge that IOUT gives to the new ramp at each flip, and takes back later, therefore grew with the number of cells that were on, roughly 0.8 LSB of frequency for each cell, with little dependence on its weight (FINE0 and FINE1 both gained about that much). A carry turns six binary cells off and one unary cell on.

## Tried and taken out: a capacitor on IOUT

A capacitor of 1 pF times cap_factor from IOUT to VSS in dco_core held IOUT still through the flip, so the switch nodes of the on cells no longer swung. In the same 40-period runs the steps were 0.884, 0.856 and 0.851 MHz from 446 to 449 and 0.864 MHz from 511 to 512, against a mean of 0.839 MHz a code from 448 to 511, so both carries were monotonic with less than 0.1 LSB of DNL. A 200 fF capacitor left the 447 to 448 carry at -0.14 LSB. The frequency at each code rose by about 5 %.

The DCO bench at tt then stopped at band 0, fine 0 with one CK edge in 7.8 ns. V1 reached VREF, SL rose to only 0.31 V, and the clearing NAND of the ddlc (NCRA, gate SL) cleared RL all the same, because its output is dynamic and held by nothing while R is high. R fell before S rose, so both steering switches were off. R's falling edge pulled V1 4.7 mV back below VREF through NST1, and SL settled at 0.257 V, below the threshold of its first inverter, so S never rose. Without the capacitor, IOUT and the steering node jump while both switches open and push V1 past VREF before NST1 is off, which completes the latch. The capacitor was taken out, and the ddlc's reliance on that push is recorded here as a hazard for its next change: the clearing NAND must not decide before the side's own inverter does.

## What the design does now

The DCO is unchanged. The model's oscillator takes the fine bits' weights that the running DCO gives at the preset (model::fine_weights, doc/model.md), so the tworun bench's model follows the same steps as the transistors. The DCO bench runs the four codes around the unary carry nearest the 3.0 GHz code and prints the most negative step as dco.carry_dnl_min_lsb, against the mean step over the 32 codes of its Kdco, for the row fine_carry_dnl of the project's own (at least -0.75 LSB, as fine_dac_dnl). The row is not met and stands in signoff/pending.
