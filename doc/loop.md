# Closed loop

Lawtick's loop is judged at every corner by two runs, because the whole loop on transistors costs about an hour of one core a corner. The settling run closes the loop through the product's reference buffer, TDC and logic around the model's oscillator and divider, fitted at that corner, and shows that lock is reached and held. The transistor run then starts the whole transistor deck from a preset near lock, steps the phase, and shows that every divided-clock period holds N oscillator periods and that every correction has the right sign. The model is started the same way, and its edge errors are compared with the transistor run's. One Tcl script, bench/lawtick_tb.tcl, does all of this (`tworun`), runs the model bench (`model`, see model.md), the whole transistor loop (`loop`) and the pulling run (`pulling`).

## Block measurements

Each run measures the blocks it needs at its own corner, because benches share no results.

1. The DCO is run at fine code 512 in the band that the model's first guess gives for 3.0 GHz and for 1.5 GHz, then at codes 320 and 704 of the band that puts 3.0 GHz nearest mid-code. A least-squares fit of f = fi / (1 + Td fi), fi = fu (base + band) + dfi fine, gives the model's oscillator.
2. A short run of the TDC with the reference buffer (ten offsets on a 5 ps grid) gives tau and the DIV lead at which the code reads 8.
3. The preset is the code nearest 3.0 GHz on the transistor DCO. Codes are stepped towards the target until two adjacent codes bracket it, and the nearer is kept, so the preset is within half of the local step.
4. G = Kdco / (f0 fref tau) is written into the logic's GAIN register, where Kdco is the mean gain between codes 320 and 704.

## Starting the loop

Every deck runs lawtick_ctrl through d_cosim, and every analog control it drives (DCO_EN, DIV_RSTB, GATE_EN, DIV_N, BAND, FINE) reaches the blocks through a dac_bridge and a logic_buf. BIAS_EN is the exception: the transistor deck holds it high from a source, so that its operating point has the bias settled, because the bias needs about 0.2 us and the deck starts near lock. The logic's own BIAS_EN drives only its wire load there. The logic starts through its registers: GAIN on cycle 1, MANUAL (band and preset code) on cycle 2, and CTRL with preset start, N = 12 and a hold count on cycle 16. The logic needs 16 cycles after a GAIN write to scale its gains, so the first 16 reference edges come every 0.5 ns, while the DCO is still held off. DCO_EN rises on edge 17, DIV_RSTB on edge 18, and from edge 17 on the reference runs at 250 MHz. The fine code holds the preset until the hold count has passed, and the filter's first update comes one edge after the first compared edge.

| Cycle | Event |
|---|---|
| 1, 2 | GAIN and MANUAL written |
| 16 | CTRL written (preset start, N = 12, hold) |
| 17 | DCO_EN rises, FINE = preset |
| 18 | DIV_RSTB rises |
| 19 | first clean DIV edge; in the transistor run, the reference is stretched from here |
| 19 to 23 | transistor run: preset held, frequency offset measured |
| 23 (transistor), 19 (settling) | first compared edge, the phase step late of code 8 |
| 24 (transistor), 20 (settling) | first fine update |

In the settling run the model's divided phase is set so that the first compared edge lands 6 tau late of the code-8 point. A short first run with the phase at zero finds where DIV lands. In the transistor run a short open run with the code held finds where DIV lands on edge 19, and the closed run stretches the reference period before edge 19 so that the DIV edge is 6 tau late there. The DCO keeps running at its preset through the stretch, so this is a step of the reference's phase, as a real phase step would be.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| tworun.lock_drift_ps | settling | change of the mean DIV minus CKREF edge time at the TDC's ports between the last two windows of 20 reference cycles |
| tworun.lock_spread_ps | settling | peak-to-peak of the same over the last 20 cycles |
| tworun.count_errors | transistor | DIV periods, from the first clean edge on, that do not hold exactly 12 CK rising edges |
| tworun.sign_errors | transistor | cycles whose TDC code is 2 or more steps from 8 and whose new fine code lies on the wrong side of the preset |
| tworun.model_error_pct | transistor and model | RMS difference of the two edge-error trajectories over the 12 reference edges after the first fine update, as a share of the step |
| tworun.power_mw | transistor | supply current of lawtick over its last 6 reference cycles, plus the logic's power from its synthesised netlist with the run's register writes and TDC codes from the stretched edge on (19 cycles) |

A sign error is judged only where the code is two or more steps from 8, because there the proportional path alone (0.14 / G codes a step) outweighs the half code by which the preset may miss 3.0 GHz, and the code set from it must lie on the side of the preset that the error asks for.

The model's DIV is placed on the stretched edge where the transistor run had it, and its frequency offset is the one that the transistor run measured while the preset was held (the DIV drift over four cycles, f = 12 / (T + drift)). The agreement therefore compares loop dynamics and does not rest on the preset's half-code error.

## Time step

FinFET decks of the kit need a largest step of 2 ps (notes/tdc-timestep.md). The settling run has no FinFET that switches away from the reference edges, so a small Verilog-A module (model/lawtick_step.va) bounds the step at 2 ps within a window from 150 ps before to 450 ps after every rising and falling reference edge, and lets it grow to 40 ps between them. DIV stays within that window once the phase is placed, because the step is 6 tau. The transistor run keeps 2 ps throughout, because its DCO switches every 167 ps.

## Whole loop and pulling run

`make loop CORNER=tt` runs the transistor deck of the tworun bench for 62 reference cycles after the first compared edge and prints the lock figures of the whole transistor loop beside the others. `make pulling CORNER=tt` holds the fine code 20 codes above the preset for 15 cycles with the filter held and prints the mean per-cycle drift of DIV, the drift that G predicts, and the ripple of the per-cycle drift, whose amplitude is the lock range of any pulling. Neither was run after the move to lawtick_ctrl, the 10-bit DAC and the breakpoint-free reference, so no figure of either is recorded here. The first loop on transistors (8-bit DAC, the filter alone) settled at tt with a drift of 0.027 ps and a spread of 0.419 ps over 62 cycles, and its held-code figures carried the numerical lock of notes/loop-pulling.md.
