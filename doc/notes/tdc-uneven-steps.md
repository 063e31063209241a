# TDC: adjacent taps switching in pairs

## Symptom

The first offset sweep of bench/tdc_tb.tcl at tt, in steps of 5.3 ps, read codes 2, 4, ..., 14 twice each and never read codes 3, 5, 9 and 11. The fitted tau (6.23 ps) and the code at zero offset (8) were right, but the loop saw steps near 2 tau.

## Cause

The line itself is even. A single DIV edge through the line alone at tt (a scratch deck of the schematic netlists, 0.5 ps time step) gave these figures.

| Figure | Value |
|---|---|
| stage delay, falling and rising output | 5.94 and 6.27 ps |
| spacing of the crossings of adjacent taps | 5.7 and 6.5 ps, alternating |
| voltage at the crossing, rising tap leading | 0.56 V |
| voltage at the crossing, falling tap leading | 0.11 V |

The sense flop compared each tap with the next one, so every other bit was decided at a crossing of 0.11 V, where its NMOS input pair is off. That flop only resolved once the later tap rose, about 25 ps after its clock, by which time the edge had moved on by a whole stage. A fine sweep of the old TDC at tt in 1 ps steps (a scratch deck with the reference clock driven straight into CKREF) showed code 8 over 12 ps, code 9 over 1 ps and code 10 over 12 ps. Comparing each tap with a fixed mid-rail level instead did not help with that flop. A rising tap still won when it crossed the level 20 ps after the clock, and a falling tap lost until about 10 ps after it, because a StrongARM input at 0.34 V integrates its current for tens of picoseconds.

## Fix

Each bit now samples one tap against MID, a level set by six line stages with input tied to output. Even taps (rising) go to INP and odd taps (falling) go to INN, so every bit still rises as the edge passes. The sense flop is now a sampling latch. Pass gates track INP and INN while CK is low, and a cross-coupled pair with its own header and footer on each side resolves the held voltages when CK rises. The decision then belongs to the instant the pass gates close. In a scratch deck at tt with MID held by a source, rising and falling inputs flipped the sampler within 1 ps of each other. Note that the latch's rails must not be shared between its two sides, or with the output inverter. A shared floating rail joins LEFT, RIGHT and Q while the latch tracks, which pulls MID by an amount that grows with the code.

The sampler loads a tap more than the two sense inputs did, so the stage went to two fins per device to keep tau near 6 ps. The sampler has no aperture delay, so two line stages ahead of the first tap now centre the code in place of six.

## Limits

The bench steps the offset by tau/2, so each code width it prints is known only to one step. When a code boundary falls on an offset of the grid, an even line can read as alternating widths of tau/2 and 3 tau/2. bench/tdc_tb.tcl at ss and ff reads that pattern, and at tt it reads every code as one stage. Sweeps in 1 ps steps over a few codes (scratch decks with a 0.6 ns reference period) still show odd codes narrower than even ones, 5.0 against 7.9 ps at tt and 5.9 against 11.0 ps at ss. That residue came from the order in which the two devices of each pass gate closed, and bench/tdc_codes_tb.tcl now measures it in 1 ps steps (see tdc-odd-even-codes.md).
