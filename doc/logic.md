# Loop filter

The loop filter (lawtick_filter, in rtl/lawtick_filter.sv) closes the TDC loop. On every rising edge of CKREF it reads the retimed TDC code, decodes it to a phase error, runs one step of a proportional-integral filter and registers a new fine code for the DAC. The module is synthesisable SystemVerilog with an active-low asynchronous reset. The sequencer, band search, gain calibration, lock detection and registers will drive its preset and gains later; until then you set them from the deck.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ckref | in | 1 | CKREF, rising edge active |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc | in | 16 | retimed TDC bits, tdc[k] = 1 when the divided clock's edge passed tap k |
| fine_preset | in | 8 | fine code held in reset and loaded into the integrator |
| kp | in | 11 | proportional gain, unsigned, 3 integer and 8 fraction bits |
| ki | in | 12 | integral gain, unsigned, 15 fraction bits |
| code | out | 5 | decoded TDC code, 0 to 16 (combinational, for the lock detector) |
| fine | out | 8 | fine code to the DAC, 0 to 255 |

## Operation

The decoder first replaces each TDC bit by the majority of itself and its two neighbours, with a one assumed below tap 0 and a zero above tap 15. It then counts the ones. Clean codes, all zeros and all ones pass unchanged. A lone bubble or sparkle away from the edge is removed, and a disorder at the edge reads as its mean position (a bubble one tap inside the edge reads one step low, as a plain count would). The count alone would already be insensitive to the order of the bits near the edge, and the majority stage keeps a sparkle far from it from moving the code. The cost is 16 three-input majority gates and a 16-bit ones counter.

Code 8 is zero phase error. The filter uses e = 8 - code, so a code above 8 (divided clock early, DCO fast) gives a negative error and lowers the fine code. Each rising edge computes

```
integ' = sat(integ + Ki * e, 0, 256 - 2^-15)
fine'  = sat(floor(integ' + Kp * e + 0.5), 0, 255)
```

Both the integrator and the fine code saturate and never wrap.

## Fixed-point formats

| Quantity | Format | Range | LSB |
|---|---|---|---|
| phase error e | signed | -8 to 8 steps | 1 step |
| kp | unsigned, 3.8 | 0 to 7.996 codes per step | 1/256 |
| ki | unsigned, 0.15 in 12 bits | 0 to 0.12497 codes per step | 1/32768 |
| integrator | unsigned, 8.15 | 0 to 255.99997 codes | 1/32768 |
| fine | unsigned, 8.0 | 0 to 255 | 1 code |

Set the gains from G (TDC steps per reference cycle for one fine code) as kp = round(256 × 0.14 / G) and ki = round(32768 × 1.5e-3 / G).

| G | kp | ki |
|---|---|---|
| 0.03 | 1195 | 1638 |
| 0.17 | 211 | 289 |
| 0.6 | 60 | 82 |

Over G = 0.03 to 0.6 the rounding error is at most 0.77 % on Kp and 0.57 % on Ki. Both fields still hold the gains at G = 0.02, the lowest value that calibration accepts. The integrator carries the 15 fraction bits of ki, so the smallest integral step is added exactly.

## Timing

The TDC samples at rising edge n and its retiming flops change on the falling edge. The filter computes from the retimed bits combinationally and registers only its output, so fine changes on rising edge n+1, exactly one reference cycle after the sample. Never register the TDC input, because a second cycle of delay raises the loop's peaking sharply when G is misread.

The path from tdc to the flops therefore has half a reference period (2 ns) less the retiming flop's clock-to-output delay. In the flow's SDC, give tdc an input delay from the falling edge of CKREF (set_input_delay with -clock_fall).

## Reset

While rst_n is low, fine equals fine_preset and the integrator is treated as fine_preset with a zero fraction. The loop runs from the first rising edge after reset is released. That edge uses the code retimed on the falling edge before it, so you should release reset when that code is valid.

The preset is muxed onto the output and into the integrator by a flag that the reset clears, rather than loaded into the flops by the reset. Every flop then resets to a constant (32 flops with asynchronous reset), and a preset that settles after reset is asserted is still taken. In simulation the flops need an edge on rst_n. A reset that is low from time zero without an edge leaves them unknown.

## Co-simulation wrapper

lawtick_filter_cosim (rtl/lawtick_filter_cosim.sv) lets ngspice run the filter in Icarus through d_cosim. It has one input vector and one output vector.

| Port | Width | Contents, most significant bit first |
|---|---|---|
| din | 18 | CKREF, rst_n, TDC[15] down to TDC[0] |
| dout | 8 | FINE[7] down to FINE[0] |

The Icarus shim maps the first node of a vector on the A-line to its most significant bit, so you list nodes in the order shown. The preset and gains come from the model's sim_args as plusargs, in the units of the ports above.

| Plusarg | Range | Example |
|---|---|---|
| +fine_preset | 0 to 255 | +fine_preset=128 |
| +kp | 0 to 2047 (1/256) | +kp=211 |
| +ki | 0 to 4095 (1/32768) | +ki=289 |

A missing or out-of-range plusarg prints a line that starts with "Error: lawtick_filter_cosim" in the ngspice log, which makes spice::run fail. Input bits driven by digital constants also work with d_cosim, but they add 31 nodes to the A-line and a bit order to get wrong.

Compile the wrapper with

```
iverilog -g2012 -o build/work/logic/lawtick_filter_cosim.vvp rtl/lawtick_filter.sv rtl/lawtick_filter_cosim.sv
```

A deck instantiates it as below. Give the .vvp file relative to the folder that ngspice runs in, or as an absolute path. XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set here. An adc_bridge places an edge on the time step where it finds the crossing, which adds up to one time step of jitter, and the fine code then moves a few picoseconds after the CKREF edge.

```
.model lawtick_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model lawtick_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1p t_fall=1p
.model lawtick_filter d_cosim simulation="ivlng" delay=1p
+ sim_args=["lawtick_filter_cosim.vvp" "+fine_preset=128" "+kp=211" "+ki=289"]

abridge_logic_in [ckref rst_n tdc15 tdc14 tdc13 tdc12 tdc11 tdc10 tdc9 tdc8
+ tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0]
+ [ckref_d rst_n_d tdc15_d tdc14_d tdc13_d tdc12_d tdc11_d tdc10_d tdc9_d tdc8_d
+ tdc7_d tdc6_d tdc5_d tdc4_d tdc3_d tdc2_d tdc1_d tdc0_d] lawtick_to_digital
afilter [ckref_d rst_n_d tdc15_d tdc14_d tdc13_d tdc12_d tdc11_d tdc10_d tdc9_d tdc8_d
+ tdc7_d tdc6_d tdc5_d tdc4_d tdc3_d tdc2_d tdc1_d tdc0_d]
+ [fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] lawtick_filter
abridge_logic_out [fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [fine7_x fine6_x fine5_x fine4_x fine3_x fine2_x fine1_x fine0_x] lawtick_to_analog
```

In the loop deck the fine*_x nodes drive small transistor inverters, whose outputs feed the DAC. Hold rst_n low from the start of the run (the shim drives every input low at time zero, which resets the flops) and release it once CKREF and the TDC run.

## Verification

The testbench tb/lawtick_filter_tb.sv prints every check as it runs and ends with a line "N passed, N failed". When a check fails it calls $fatal, so vvp exits with status 1. It checks the decoder on clean codes, bubbles, all zeros and all ones, the gain formats over G = 0.03 to 0.6, the sign, the one-cycle delay, 4000 random cycles against a fixed-point model, both rails, reset, and a closed loop with G = 0.17 and a TDC quantiser of one step that must stay within one step of code 8 after at most 40 cycles from a phase error of 6 steps either way.

```
mkdir -p build/work/logic
iverilog -g2012 -Wall -o build/work/logic/lawtick_filter_tb.vvp rtl/lawtick_filter.sv tb/lawtick_filter_tb.sv
vvp -n build/work/logic/lawtick_filter_tb.vvp
```

The smoke run tb/cosim_smoke.tcl compiles the wrapper into build/work/logic, runs tb/cosim_smoke.sp there through spice::run, and compares the figures below with the same fixed-point model. It then runs the deck without +ki and expects spice::run to stop it. The script exits with status 1 when a figure is wrong or missing.

```
tclsh tb/cosim_smoke.tcl
```

| Figure | Expected |
|---|---|
| cosim.fine_in_reset | 128 |
| cosim.fine_before_early | 128 |
| cosim.fine_after_early (code 11) | 126 |
| cosim.fine_after_return (code 8) | 128 |
| cosim.fine_after_late (code 5) | 130 |
| cosim.fine_end (code 8) | 128 |
| cosim.update_delay_cycles | 1 within 0.005 |
| cosim.update_lag_ps | 0 to 10 |
