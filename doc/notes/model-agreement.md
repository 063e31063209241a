# Model agreement: the attempts

The row model_agreement asks that the model, started the same way as the transistor run of the tworun bench, follow the transistors' edge errors over the 12 reference cycles after the first correction within 20 % RMS of the phase step, at tt, ss and ff. Each attempt below is a run of the tworun bench at the three corners, on the schematic netlists with wire load.

## Attempt 1: CI run before the steered DAC

Figures: 353.7 / 247.1 / 297.8 % at tt / ss / ff.

Cause: the transistor deck's DCO, held at its preset, ran 99 to 106 MHz fast of the DCO bench at the same code. The logic switches the codes from their reset values to the preset when DCO_EN rises, and the fine DAC then gave a frequency glitch of the wrong sign with a tail of about 10 ns (notes/dac-switching-glitch.md). The model, started at that offset, compared a pull-in from 80 to 150 codes away, not a step near lock.

Fix: the fine sources are steered between IOUT and VSS and always conduct, and the output switches carry the same current for each fin of 20 nm (notes/dac-switch-drop.md).

## Attempt 2: runs by hand with the steered DAC

Figures: 17.66 % at ss (step 6.39 tau, held offset -0.484 MHz) and 18.82 % at ff (step 5.27 tau, held offset +0.926 MHz), both under 20 %. At tt the held offset was -0.257 MHz, but the step came out as 59.6 tau (0.31 %), so that figure does not count.

Cause at tt: the reference's stretch slowed the second half of the edge before it, which moved CKREF edge 18 by 15.6 ps and, through DIV_RSTB's synchroniser, every DIV edge by one CK period (notes/loop-reference-stretch.md).

Fix: the reference source holds its phase in the middle of the low half instead, and the bench stretches by less than a period where it can.

## Attempt 3

See doc/loop.md, Results, for the figures of the runs after both fixes.
