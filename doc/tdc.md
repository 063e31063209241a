# TDC and reference buffer

The TDC measures the time from the rising edge of CKREF to the rising edge of DIV in steps of one inverter delay (tau). DIV runs down a line of single-inverter stages (tdc_stage). Sixteen sampling latches (tdc_flop) each compare one tap with MID, a mid-rail level held by six stages with input tied to output. Rising taps go to INP and falling taps to INN, so every bit rises as the edge passes. CKREF passes through the same input stages and 8 line stages, each loaded by a dummy stage, and then through a two-inverter driver to the sampling clock (SAMPLE). Two loaded stages on the DIV side ahead of the first tap carry the delay of that driver, so code 8 is zero phase error. Static master-slave flops (retime_flop) take the bits on the falling edge of CKREF.

Each sampler tracks its two inputs through pass gates while SAMPLE is low. When SAMPLE rises, the pass gates close and a cross-coupled pair resolves the held voltages, so the decision belongs to that instant whichever way the tap moves. An earlier sense amplifier that compared each tap with the next one made adjacent bits switch in pairs (see notes/tdc-uneven-steps.md).

The reference buffer (refbuf) is a six-transistor Schmitt trigger followed by three inverters. It squares the slow REF_IN edges and drives CKREF into the TDC, the logic clock tree and the retime clocks.

## Ports

| Cell | Ports, in order |
|---|---|
| tdc | DIV CKREF TDC15 ... TDC0 VDD VSS |
| refbuf | REF_IN CKREF VDD VSS |
| tdc_stage | IN OUT VDD VSS |
| tdc_flop | INP INN CK Q VDD VSS |
| retime_flop | D CK CKN Q VDD VSS |

tdc_flop drives Q high when INP is above INN at the rising edge of CK, and holds Q until CK falls. While CK is low, Q is the complement of INN and carries no decision. retime_flop takes D on the rising edge of CK, and CKN must be its complement. Inside the tdc, CK is CKREF inverted, so the bits change on the falling edge of CKREF.

## Operation

TDC[k] is 1 when the DIV edge has passed tap k at the sampling instant. The code is the number of ones. It is above 8 when DIV leads CKREF (the DCO is fast) and below 8 when DIV lags. Beyond 8 steps the code saturates to all ones (DIV early) or all zeros (DIV late). Because DIV is high for about half the reference period, the sign stays right up to 2 ns either way.

The bits change about 20 ps after the falling edge of CKREF and hold until the next falling edge, so you can read them on the rising edge of CKREF with 2 ns of margin on both sides. SAMPLE follows CKREF by about 12 stage delays. The samplers decide just after SAMPLE rises and hold their decision until it falls, so the retime flops, which close on the falling edge of CKREF, have about 11 stage delays of hold margin.

| Size | Value |
|---|---|
| Transistors in tdc | 660 (58 tdc_stage, 16 tdc_flop of 18, 16 retime_flop of 16) |
| Transistors in refbuf | 12 |
| Load on DIV | one stage of two fins per device, about 0.24 fF |
| Load on CKREF from the tdc | three stages of two fins per device, about 0.7 fF |

The input loads are twice a charge measurement on a minimum inverter at tt.

## Results

Every figure below comes from the schematic netlists (with wire load), each column from bench/tdc_tb.tcl at its corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| tau (linear fit over the sweep) | 6.27 ps | 8.80 ps | 4.82 ps |
| narrowest and widest code, 1 to 15 | 6.20 and 6.30 ps | 4.27 and 12.84 ps | 2.35 and 7.20 ps |
| fitted code at zero offset minus 8 | -0.50 | -0.63 | -0.25 |
| code read nearest zero offset | 7 | 7 | 8 |
| codes over the sweep | 0 to 16 | 0 to 16 | 0 to 16 |
| all ones with DIV 1 ns early, all zeros 1 ns late | yes | yes | yes |
| codes that were not a clean thermometer | 0 of 38 | 0 of 38 | 0 of 38 |
| TDC supply power | 77 uW | 61 uW | 113 uW |

The offset nearest zero is a quarter stage from it, and zero falls close to the boundary of codes 7 and 8, so either code can be read there. The code widths are known only to half a stage. At tt every code reads one stage, which puts each within a quarter of tau of the mean. At ss and ff some boundaries fall on the offsets of the grid, and the codes there read as half and one and a half stages, which the bench cannot tell from an even line. Sweeps in 1 ps steps over four codes each (scratch decks with a 0.6 ns reference period and the clock driven straight into CKREF) gave these widths.

| Corner | Code widths |
|---|---|
| tt | 5.1, 7.9, 5.0 and 7.0 ps (codes 9 to 12) |
| ss | 5.9, 11.0 and 7.0 ps (codes 9 to 11) |
| ff | 5.0, 4.0, 6.0 and 4.0 ps (codes 10 to 13) |

Odd codes are still narrower than even ones, by up to about 30 % of tau at ss. Most of the power goes into the six MID stages and into the sampler output inverters whose input sits at MID while they track.

The reference buffer figures come from bench/refbuf_tb.tcl at tt.

| Figure | Value |
|---|---|
| refbuf delay, REF_IN to CKREF, rise and fall | 58.3 and 61.3 ps |
| CKREF edges into 30 fF, 10 to 90 %, rise and fall | 29.7 and 24.2 ps |
| refbuf thresholds, rising and falling input | 421 and 265 mV |
| refbuf hysteresis | 156 mV |
| CKREF duty cycle | 50.1 % |
| refbuf supply power | 4.6 uW |

## Testbenches

bench/tdc_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). REF_IN is a 0.7 V pulse with 100 ps edges behind 1 kOhm and 2 fF of route, which stands for the reference clock from the pad receiver. The refbuf drives CKREF with 28 fF standing for the logic clock tree. DIV comes from a pulse with 15 ps edges through an inverter of two fins, which stands for the divider's output stage. Each bit carries 1 fF for the digital input that reads it. A short first run with the TDC as load measures the delays of both drivers, so that the DIV edges land at the wanted offsets, and the stage delay of the line. The sweep then places one offset in each reference cycle, in steps of half a stage over 9 stages either way, then +1 ns and -1 ns. The grid is shifted by a quarter stage, so the code boundaries of an even line fall midway between two offsets. Each code is read on the next rising edge of CKREF and again 300 ps later, and both reads must agree. A code boundary is placed midway between the two offsets that straddle it, and the narrowest and widest codes from 1 to 15 are reported. Because of the half-stage grid, a code width is known only to one step, and a width that reads tau means the code is within a quarter of tau of even.

bench/refbuf_tb.tcl drives REF_IN in the same way into 30 fF, then ramps REF_IN slowly up and down to find the two thresholds.

Both benches hold the largest time step at 2 ps (see doc/notes/tdc-timestep.md). The TDC sweep takes about 10 minutes of CPU at each corner. The TDC decks also put 1 GOhm from every node to ground, because the rails of each sampler's latch float while it tracks and the operating point does not converge at ff without a path.
