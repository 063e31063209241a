# TDC and reference buffer

The TDC measures the time from the rising edge of CKREF to the rising edge of DIV in steps of one inverter delay (tau). DIV runs down a line of single-inverter stages (tdc_stage). Sixteen sense-amplifier flops (tdc_flop) each compare one tap with the next, so each flop decides on the crossing of two complementary taps. The inputs are swapped on every other tap so that every bit rises as the edge passes. CKREF passes through the same input stages and 8 line stages, each loaded by a dummy stage in place of the two sense inputs, and then through a two-inverter driver to the sense clock (SAMPLE). Six loaded stages on the DIV side ahead of the first tap carry the delay of that driver, so code 8 is zero phase error. Static master-slave flops (retime_flop) take the bits on the falling edge of CKREF.

The reference buffer (refbuf) is a six-transistor Schmitt trigger followed by three inverters. It squares the slow REF_IN edges and drives CKREF into the TDC, the logic clock tree and the retime clocks.

## Ports

| Cell | Ports, in order |
|---|---|
| tdc | DIV CKREF TDC15 ... TDC0 VDD VSS |
| refbuf | REF_IN CKREF VDD VSS |
| tdc_stage | IN OUT VDD VSS |
| tdc_flop | INP INN CK Q VDD VSS |
| retime_flop | D CK CKN Q VDD VSS |

tdc_flop drives Q high when INP is above INN at the rising edge of CK. retime_flop takes D on the rising edge of CK, and CKN must be its complement. Inside the tdc, CK is CKREF inverted, so the bits change on the falling edge of CKREF.

## Operation

TDC[k] is 1 when the DIV edge has passed tap k at the sampling instant. The code is the number of ones. It is above 8 when DIV leads CKREF (the DCO is fast) and below 8 when DIV lags. Beyond 8 steps the code saturates to all ones (DIV early) or all zeros (DIV late). Because DIV is high for about half the reference period, the sign stays right up to 2 ns either way.

The bits change about 20 ps after the falling edge of CKREF and hold until the next falling edge, so you can read them on the rising edge of CKREF with 2 ns of margin on both sides. The sense flops decide about 80 ps after the rising edge of CKREF and hold their latch through the precharge, so the retime flops never see a change near their own edge.

| Size | Value |
|---|---|
| Transistors in tdc | 682 (61 tdc_stage, 16 tdc_flop of 19, 16 retime_flop of 16) |
| Transistors in refbuf | 12 |
| Load on DIV | one minimum inverter, about 0.12 fF |
| Load on CKREF from the tdc | three minimum inverters, about 0.35 fF |

The input loads are estimates from a charge measurement on an inverter of the same size at tt.

## Results at tt

Every figure below comes from the schematic netlists (with wire load) at the tt corner.

| Figure | Value | Run |
|---|---|---|
| tau (linear fit over the sweep) | 6.23 ps | bench/tdc_tb.tcl tt |
| fitted code at zero offset minus 8 | -0.18 | bench/tdc_tb.tcl tt |
| code read at zero offset | 8 | bench/tdc_tb.tcl tt |
| codes over -58 to +58 ps | 0 to 16 | bench/tdc_tb.tcl tt |
| all ones with DIV 1 ns early, all zeros 1 ns late | yes | bench/tdc_tb.tcl tt |
| codes that were not a clean thermometer | 0 of 25 | bench/tdc_tb.tcl tt |
| TDC supply power | 6.2 uW | bench/tdc_tb.tcl tt |
| refbuf delay, REF_IN to CKREF, rise and fall | 58.3 and 61.3 ps | bench/refbuf_tb.tcl tt |
| CKREF edges into 30 fF, 10 to 90 %, rise and fall | 29.7 and 24.2 ps | bench/refbuf_tb.tcl tt |
| refbuf thresholds, rising and falling input | 421 and 265 mV | bench/refbuf_tb.tcl tt |
| refbuf hysteresis | 156 mV | bench/refbuf_tb.tcl tt |
| CKREF duty cycle | 50.1 % | bench/refbuf_tb.tcl tt |
| refbuf supply power | 4.6 uW | bench/refbuf_tb.tcl tt |

The steps of the line are not uniform. Over the sweep, adjacent taps often switch within one 5.3 ps step of the offset (codes 2, 4, 6, 8, 10, 12 and 14 are each read twice, and the codes in between are skipped), so the even and odd crossings are not equally spaced. The mean step is right, but the quantisation seen by the loop is coarser than tau near those pairs.

## Testbenches

bench/tdc_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). REF_IN is a 0.7 V pulse with 100 ps edges behind 1 kOhm and 2 fF of route, which stands for the reference clock from the pad receiver. The refbuf drives CKREF with 28 fF standing for the logic clock tree. DIV comes from a pulse with 15 ps edges through an inverter of two fins, which stands for the divider's output stage. Each bit carries 1 fF for the digital input that reads it. A short first run measures the delays of both drivers so that the DIV edges land at the wanted offsets. The sweep then places one offset in each reference cycle, in steps of 5.3 ps from -58 to +58 ps, then +1 ns and -1 ns. Each code is read on the next rising edge of CKREF and again 300 ps later, and both reads must agree.

bench/refbuf_tb.tcl drives REF_IN in the same way into 30 fF, then ramps REF_IN slowly up and down to find the two thresholds.

Both benches hold the largest time step at 2 ps (see doc/notes/tdc-timestep.md). The TDC sweep takes about 6.5 minutes of CPU at tt.
