# Control logic

The control logic (lawtick_ctrl, in rtl/lawtick_ctrl.sv) starts the PLL, closes its loop and watches its lock. It is synthesisable SystemVerilog clocked by the rising edge of CKREF, except for the four DIV_N flops on its falling edge, with an active-low asynchronous reset. One small Gray-coded counter is clocked by DIV and read through a two-flop synchroniser, and nothing else crosses a clock domain. A simple register bus sets it up and reads its state.

| Module | File | Function |
|---|---|---|
| lawtick_ctrl | rtl/lawtick_ctrl.sv | top: ports, wiring, FINE multiplexer |
| lawtick_seq | rtl/lawtick_seq.sv | state machine: cold start, relock, loss of lock, failure, manual and preset modes, analog enables |
| lawtick_band | rtl/lawtick_band.sv | DIV counter, band search, nearer-band choice, two-point count and preload |
| lawtick_gain | rtl/lawtick_gain.sv | first estimate of G, open-loop sweeps that measure G, Kp and Ki from G |
| lawtick_filter | rtl/lawtick_filter.sv | TDC decoder and PI filter with a saturating 10-bit fine code |
| lawtick_lock | rtl/lawtick_lock.sv | lock and loss-of-lock detection from TDC codes and the DIV count |
| lawtick_regs | rtl/lawtick_regs.sv | registers and bus read multiplexer |
| lawtick_divide | rtl/lawtick_divide.sv | sequential divider, one quotient bit a cycle |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ckref | in | 1 | CKREF, rising edge active |
| rst_n | in | 1 | asynchronous reset, active low |
| div | in | 1 | DIV, clocks the Gray counter only |
| tdc | in | 16 | retimed TDC bits, tdc[k] = 1 when DIV's edge passed tap k, changing on the falling edge of CKREF |
| bus_write | in | 1 | write strobe, sampled on the rising edge |
| bus_addr | in | 3 | register address |
| bus_wdata | in | 32 | write data |
| bus_rdata | out | 32 | register at bus_addr, combinational |
| bias_en | out | 1 | BIAS_EN |
| dco_en | out | 1 | DCO_EN |
| div_rstb | out | 1 | DIV_RSTB, rises one cycle after DCO_EN and falls with it, and is low for one reference cycle at each DIV_N change while the divider runs |
| gate_en | out | 1 | GATE_EN, output clock gate |
| div_n | out | 4 | DIV_N, divide ratio 6 to 12, changing on the falling edge of CKREF |
| band | out | 5 | BAND[4:0] |
| fine | out | 10 | FINE[9:0], mid-code 512 |

Every output except bus_rdata, band and fine comes straight from a flop. BAND and FINE are multiplexers of flops (for FINE the filter's output register, its preset, or the band search's code), so they change only at the rising edge. DIV_N alone comes from a flop clocked by the falling edge (see Timing). DIV_RSTB is the AND of a flop on the rising edge and a flop on the falling edge, which never change together, so it can't glitch.

## Registers

A write takes effect on the rising edge at which bus_write is high. Reads are combinational. Addresses 6 and 7 read 0, and writes to read-only fields are ignored.

| Address | Register | Access | Reset |
|---|---|---|---|
| 0 | CTRL | read/write | 0x0000_10C0 |
| 1 | STATUS | read only | 0x0000_0800 |
| 2 | CODES | read only | 0x0000_0000 with TDC all zeros |
| 3 | GAIN | bits 15:0 read/write, bits 31:16 read only | 0x0000_2B85 |
| 4 | LOOP | read/write | 0x032C_491F |
| 5 | MANUAL | read/write | 0x0010_0200 |

| Register | Bits | Field | Reset | Meaning |
|---|---|---|---|---|
| CTRL | 0 | enable | 0 | start on a rise, stop on a fall |
| CTRL | 1 | manual | 0 | open loop from MANUAL |
| CTRL | 2 | preset | 0 | closed loop from MANUAL's codes and GAIN's G after the bias wait, no calibration |
| CTRL | 3 | restart | 0 | writing 1 stops and starts again with BIAS_EN high; reads 0 |
| CTRL | 7:4 | ratio | 12 | N, 6 to 12; a write of another value leaves the ratio unchanged |
| CTRL | 15:8 | hold | 16 | preset hold in reference cycles, 0 acts as 1 |
| STATUS | 3:0 | state | 0 | sequencer state, in the table below |
| STATUS | 4 | lock | 0 | lock declared |
| STATUS | 5 | cal_failed | 0 | calibration failed |
| STATUS | 7:6 | cause | 0 | 1 no band reaches the target, 2 G outside 0.02 to 0.8, 3 time-out |
| STATUS | 8, 9, 10 | gate_en, dco_en, bias_en | 0 | the outputs |
| STATUS | 11 | gains_ready | 1 | Kp and Ki match GAIN and LOOP |
| STATUS | 23:16 | losses | 0 | loss-of-lock count, saturating at 255, cleared by reset only |
| CODES | 9:0 | fine | 0 | FINE |
| CODES | 20:16 | band | 0 | BAND |
| CODES | 28:24 | code | input | decoded TDC code, 0 to 16, from the tdc input |
| GAIN | 15:0 | G | 11141 (0.170) | G with 16 fraction bits; written by calibration in automatic mode |
| GAIN | 31:16 | slope | 0 | count difference D between fine codes 704 and 320 (Kdco = D × 30.5 kHz a code) |
| LOOP | 9:0 | kp_g | 287 | Kp × G, 11 fraction bits (0.1401) |
| LOOP | 19:10 | ki_g | 786 | Ki × G, 19 fraction bits (1.499e-3) |
| LOOP | 27:20 | tau | 50 | nominal TDC step, in 1/8 ps (6.25 ps) |
| MANUAL | 9:0 | fine | 512 | fine code for manual and preset modes |
| MANUAL | 20:16 | band | 16 | band for manual and preset modes |
| MANUAL | 24 | gate | 0 | GATE_EN in manual mode |

| State | Name | BIAS_EN | DCO_EN | FINE from |
|---|---|---|---|---|
| 0 | off | 0 | 0 | preset register |
| 1 | bias wait | 1 | 0 | preset register |
| 2 | band search | 1 | 1 | band search |
| 3 | acquire | 1 | 1 | filter |
| 4 | measure G | 1 | 1 | filter, with sweeps |
| 5 | locking | 1 | 1 | filter |
| 6 | locked (GATE_EN high) | 1 | 1 | filter |
| 7 | failed | 1 | 0 | preset register |
| 8 | manual | 1 | 1 | MANUAL |
| 9 | hold (preset start) | 1 | 1 | MANUAL's fine, held |
| 10 | stop (gate closed, codes frozen) | 1 | 1 | as before |

## Cold start

Write CTRL with enable set and the ratio, for example 0x0000_10C1 for N = 12. The sequencer then runs the steps below, each from the edge on which the last one ended.

1. Bias wait. BIAS_EN rises, DCO_EN and DIV_RSTB stay low for 250 reference cycles (1 us), so CK rests low.
2. Band search. DCO_EN rises, DIV_N is 12 whatever the ratio, and FINE is 512. Five binary steps count DIV over 64 cycles each and keep a band bit when the band is not above the target. The two bands that bracket the target are then counted over 256 cycles each. If the lower one is above the target, or the upper one below it, the pair moves by one band and counts again. The band whose count is nearer the target is kept, the lower one on a tie.
3. Two-point count. The kept band is counted at fine codes 320 and 704 over 256 cycles each. Their difference gives Kdco, and a line through these two counts and the band's count at 512 gives the fine code for the target. A code outside 8 to 1015 stops calibration with cause 1.
4. Acquire. DIV_N takes the ratio, the filter's integrator is preloaded with that code, and the loop closes with gains from the estimate of G from Kdco and the nominal tau in LOOP. The step ends after 32 cycles in a row with codes 7 to 9, or fails with cause 3 after 4095 cycles. For a ratio other than 12 the sequencer passes one stop cycle first, in which the search codes stay and DIV_N changes (see Timing).
5. Measure G in open loop, with loss of lock masked (see below).
6. Kp and Ki are scaled by the measured G. Lock is declared after 64 cycles in a row with codes 6 to 10 in which DIV also gave one edge a cycle (see Lock detection), and GATE_EN rises on the same edge. Without lock within 8191 cycles calibration fails with cause 3.

A count is the number of DIV edges in M reference cycles, so f = count × 12 × fref / M. Every count starts 8 cycles after its codes change. The target count is M × N / 12, and the logic compares 12 × count with M × N to stay in integers. Each count has an error of up to one edge (11.7 MHz at M = 256), and the mean of three counts at 320, 512 and 704 puts the preload within about 3 codes at tt.

The estimate of step 4 is G = D × 125 / (256 × N × tau), with D the count difference over 384 codes and tau in ps. It is clamped to 0.02 to 0.8 before use.

In the logic bench (`tclsh tb/logic_bench.tcl` on commit 805af24, behavioural plant of tests/cases/logic_tt.txt, logic_ss.txt and logic_ff.txt, model figures) a cold start at tt and N = 12 locks in 12.3 us, with G read 1.7 % high. Over the cold starts of the bench it takes 11.4 to 14.8 us. The bias wait, band search and two-point count take 6.7 us of that, because four of the counts are 256 cycles long, and the measurement of G most of the rest.

## Measurement of G

G is the number of TDC steps that the divided clock's edge moves in one reference cycle for one fine code. The sweeps hold the filter's integrator and drive FINE from it with an offset, in three segments of half, 2 × half and half cycles with offsets −s, +s and −s (the signs swap on every other sweep). The codes c0 to c3 at the four segment boundaries give the sweep's steps 2(c2 − c1) − (c3 − c0), which is 4 × G × s × half. Any frequency error left at the held code cancels between the segments. G is the sum of the steps of the kept sweeps divided by 4 × the sum of s × half over them.

| Item | Rule |
|---|---|
| fine step s | round(0.5 / G), 2 to 63 |
| segment half | round(3.25 / (G × s)), 2 to 16, so the middle segment spans about 6.5 steps; 4 instead of 3.25 once resized (8 steps) |
| first sizing | from the estimate of step 4 |
| resizing | from the G of the first four kept sweeps, and with twice the G after four saturated sweeps in a row |
| start dither | sweep j (mod 8) starts at (j − 3.5) quarter steps from the re-centred phase, reached by round(abs(j − 3.5) × u) cycles at offset ±1, with u = min(0.25 / G, 4) |
| re-centring | closed loop until 8 cycles in a row with codes 7 to 9 (255 cycles at most) |
| discard | a sweep that reads code 0 or 16 |
| end | 288 steps gathered, or failure (cause 2) after 48 sweeps |
| accepted G | 0.02 to 0.8 (1311 to 52429), otherwise cause 2 |

A boundary's code is read two edges after the sequencer changes the offset, because the filter takes the offset on the next edge and that edge's sample is read one edge later. The dither matters because the loop leaves the phase at nearly the same place inside a code after each re-centring, and the TDC's odd codes are narrower than its even ones, so sweeps that all started there would repeat one quantisation error. The resizing matters because the estimate uses the nominal tau, which is 1.4 times too small at ss and 1.3 times too large at ff.

Over 24 lock points across a band at tt, ss and ff, at N = 6 and 12, the bench reads G within 3.8 %, and within 0.6 % with the nominal tau at half or twice the true one (model, the same run). The measurement takes 700 to 1300 cycles (2.9 to 5.2 us).

## Filter gains

The filter uses kp = round(kp_g × 8192 / G) in units of 1/256 and ki = round(ki_g × 4096 / G) in units of 1/32768, with G the GAIN field. Two dividers compute them whenever GAIN or LOOP is written or calibration loads G. They are ready 16 cycles after the write, and STATUS bit 11 is low meanwhile. The filter's first update with them can be on the 17th edge after the write. The reset values of kp (211) and ki (289) match the reset G.

| G | kp | ki |
|---|---|---|
| 0.03 | 1196 | 1638 |
| 0.186 | 193 | 264 |
| 0.6 | 60 | 82 |

## Relock, loss of lock, restart and disable

A write of a new ratio to CTRL while enabled closes the gate and repeats steps 2 to 6 without the bias wait. DCO_EN and BIAS_EN stay high, and GATE_EN reopens at lock. In preset mode a new ratio repeats the hold from MANUAL's codes instead (see below), and in manual mode it only changes DIV_N, with the divider held in reset for one reference cycle.

Every exit from a running state passes the stop state. GATE_EN falls on the first edge, the codes are frozen for 3 cycles, and only then does DCO_EN fall (disable, restart, failure) or do the codes change (relock). On a relock that changes DIV_N, DIV_N moves in the last stop cycle, before the codes, with the divider held in reset. GATE_EN is therefore low for at least two reference cycles before DCO_EN falls, so the last CK pulse is never cut at the output.

A restart runs the whole cold start, the bias wait included, but BIAS_EN stays high throughout. The sequencer goes from the stop state straight to the bias wait, because a one-cycle drop of BIAS_EN half clears the bias timer in vref_bias and moves the unit current by about 2 % for a microsecond. A write that changes the mode bits (manual, or preset with manual clear) while enabled acts as a restart in the new mode. The mode is otherwise read only when the logic starts.

| Write while enabled | Sequence | Ends in |
|---|---|---|
| new ratio, automatic mode | stop, band search, steps 3 to 6 | lock at the new ratio, or calibration failure |
| new ratio, preset mode | stop, hold on MANUAL's codes, locking | lock at the new ratio, or failure by time-out |
| new ratio, manual mode | DIV_N changes on the next falling edge, DIV_RSTB low for one cycle from it | manual |
| restart, or a new mode | stop, bias wait (1 cycle in preset mode, or what is left of a running wait), then the mode's own start | as for a start in that mode |
| enable cleared | stop, off | off |
| new ratio or restart in calibration failure | bias wait, then the mode's own start | as for a start in that mode |

Calibration failure leaves GATE_EN and DCO_EN low, BIAS_EN high, STATUS bit 5 set and the cause in bits 7:6, until enable is cleared, restart is written or a new ratio is written. After a failed measurement of G, GAIN keeps the estimate of step 4.

## Lock detection

Lock needs two things over one window of 64 reference cycles: every TDC code within 2 steps of code 8 (codes 6 to 10), and exactly one DIV edge a reference cycle. The second condition is a frequency check. A DCO at twice the target with MANUAL's codes left at the old ratio gives a DIV at twice the reference, whose every other edge sits at the TDC's centre, so the codes alone read as lock. The detector counts DIV edges with the Gray counter of the band search. The synchronised count can gain or lose one edge at each end of the window, because in lock DIV's edge sits on CKREF's edge, so 63 to 65 edges pass. A DIV at twice or half the reference gives 128 or 32. Without DIV edges lock is never declared, so a deck that leaves out the divider must still bring a DIV to the logic (for example the behavioural oscillator's own).

Before lock a code outside 6 to 10 starts the window again. In lock the windows run back to back. Lock is lost when any of the following holds, and the detector runs only in states 5 and 6, so it is masked during calibration:

- 4 of the last 16 codes are 0 or 16,
- FINE is 0 or 1023,
- a window of 64 cycles holds fewer than 63 or more than 65 DIV edges.

On a loss GATE_EN falls, the loss count rises, and the sequencer calibrates again from step 2. In preset mode it waits for lock again without calibration, and fails with cause 3 if there is no lock within 8191 cycles.

## Manual and preset modes

In manual mode (CTRL bits 0 and 1) the bias wait runs, and then BAND and FINE follow MANUAL in open loop, with GATE_EN from MANUAL bit 24. A new MANUAL applies on the next edge, so clear bit 24 first (with the old codes) when the output gate is open.

In preset mode (CTRL bits 0 and 2, bit 1 clear) the loop closes from MANUAL's band and fine code with the G written into GAIN, with no calibration. A start from off runs the bias wait of a cold start first, because a DCO started on an unsettled bias can stall (doc/notes/preset-start-bias-wait.md). With the CTRL write taken on rising edge w:

- on edge w + 1, BIAS_EN rises and the bias wait begins (state 1), with DCO_EN low;
- on edge w + 251, DCO_EN rises and BAND and FINE take MANUAL's codes (state 9), and DIV_RSTB rises on edge w + 252;
- FINE holds the preset for max(HOLD, 1) cycles, and the filter's first update is on edge w + 251 + max(HOLD, 1), from the preset with the code sampled on the edge before;
- lock detection then runs (state 5) and GATE_EN rises with lock (state 6);
- without lock within 8191 cycles of the first update, the sequencer stops in calibration failure with cause 3.

MANUAL is read when the bias wait ends. The first update waits until Kp and Ki are ready, 16 cycles after a GAIN write, which the bias wait covers in a start from off. A script for N = 12, band 11, fine 579, G = 0.186 and a hold of 8 cycles is tests/cases/logic_preset_script.txt:

```
1 3 12193
2 5 0x000B0243
20 0 0x000008C5
```

To change the ratio in preset mode, write GAIN and MANUAL with the G and the codes of the new target, and then CTRL with the new ratio. The sequencer closes the gate, freezes the codes for 3 cycles, loads MANUAL's band and fine code on the edge that leaves the stop state, holds them for max(HOLD, 1) cycles and runs the loop until lock. DCO_EN and BIAS_EN stay high. DIV_N takes the new ratio on the falling edge before the load, and DIV_RSTB is low from that edge to the falling edge after the load. MANUAL is read on that edge, not when CTRL is written, so it must hold the new codes by then. When MANUAL still holds the codes of the old ratio, the DCO runs at the old frequency, lock is never declared, and the sequencer fails by time-out. Write the new codes and a restart to leave the failure.

## Loop filter

The filter reads the retimed TDC code on every rising edge, decodes it to a phase error, runs one step of a proportional-integral filter and registers the new fine code. The decoder replaces each TDC bit by the majority of itself and its two neighbours, with a one assumed below tap 0 and a zero above tap 15, and counts the ones. Clean codes, all zeros and all ones pass unchanged. A lone bubble away from the edge is removed, and a disorder at the edge reads as its mean position.

Code 8 is zero phase error, and e = 8 − code, so a code above 8 (DIV early, DCO fast) lowers the fine code. Each rising edge computes

```
integ' = sat(integ + Ki * e, 0, 1024 - 2^-15)
fine'  = sat(floor(integ' + Kp * e + 0.5), 0, 1023)
```

While run is low, FINE and the integrator follow the preset, and the first edge with run high updates from the preset. While hold is high, the integrator keeps its value and FINE is the rounded integrator plus a signed offset, which the sweeps use.

| Quantity | Format | Range | LSB |
|---|---|---|---|
| phase error e | signed | −8 to 8 steps | 1 step |
| kp | unsigned, 3.8 | 0 to 7.996 codes a step | 1/256 |
| ki | unsigned, 0.15 in 12 bits | 0 to 0.12497 codes a step | 1/32768 |
| integrator | unsigned, 10.15 | 0 to 1023.99997 codes | 1/32768 |
| sweep offset | signed, 8 bits | −128 to 127 codes | 1 code |
| fine | unsigned, 10.0 | 0 to 1023 | 1 code |

Both fields hold the gains down to G = 0.02 (kp 1793, ki 2456). Over G = 0.03 to 0.6 the rounding of G, LOOP and the gains leaves Kp × G within 0.93 % and Ki × G within 0.66 % of 0.14 and 1.5e-3.

## Timing

The TDC samples on rising edge n and its retiming flops change on the falling edge. The filter computes from the retimed bits and registers only its output, so FINE changes on rising edge n + 1, exactly one reference cycle after the sample. Never register the TDC input, because a second cycle of delay raises the loop's peaking when G is misread, and the sweeps would read G 13 to 41 % low. The path from tdc to the filter's flops has half a reference period (2 ns) less the retiming flop's delay, so give tdc an input delay from the falling edge of CKREF (set_input_delay with -clock_fall).

DIV_N is decided on a rising edge of CKREF, like every other output, and is passed through a flop clocked by the falling edge, so it changes on the falling edge that follows, half a reference period (2 ns) after the deciding edge, plus that flop's clock-to-output delay. In lock DIV's rising edge sits on CKREF's rising edge, where the divider's ratio latches close, so a DIV_N that changed on the rising edge would move within picoseconds of them. The path from the deciding flops to the DIV_N flop has half a period, which is ample at 250 MHz.

Whenever DIV_N changes while the divider runs, DIV_RSTB is held low for exactly one reference cycle, from the falling edge on which DIV_N moves to the next falling edge. When the change leaves the stop state (into band search, the preset hold, or acquisition at a ratio other than 12), DIV_N moves in the last stop cycle, and the codes move on the rising edge in the middle of the reset. The divider therefore never runs the new codes with the old ratio, or the old codes with the new one, and its ratio latches are open in reset, so they never take DIV_N at an arbitrary phase of DIV. Both matter out of lock. After a preset ratio change from N = 6 to 12 the DCO reaches 3.0 GHz while the divider still counts 6, and DIV's next rising edge comes 2 ns after the codes, where a DIV_N change on the falling edge would meet the latches closing. In band search and acquisition DIV's phase is arbitrary, so reordering DIV_N and the codes alone would not keep DIV_N away from the latches. The divider comes out of reset 0.5 to 1.5 CK periods after DIV_RSTB rises, so the loop relocks from a new phase, which costs a preset ratio change a few hundred cycles (see Verification).

| Event, with the CTRL write taken on rising edge w | Edge |
|---|---|
| GATE_EN falls | rising edge w + 1 |
| codes frozen (stop) | rising edges w + 1 to w + 3 |
| DIV_N changes (12 for band search, the new ratio in preset mode) and DIV_RSTB falls | falling edge after rising edge w + 3 |
| new codes (band search, or MANUAL in preset mode) | rising edge w + 4 |
| DIV_RSTB rises | falling edge after rising edge w + 4 |

The Gray counter runs at up to 550 MHz (band 31 at ff divided by 12). Only one of its bits changes at each DIV edge, so the synchronised value is always one of two neighbouring counts, and a count over a window has the same two-cycle latency at both ends.

## Reset

Every flop resets to a constant. In reset the outputs are BIAS_EN, DCO_EN, DIV_RSTB and GATE_EN low, DIV_N 12, BAND 0 and FINE 0, and every register reads its reset value. BAND and FINE reset to the slowest codes because a reset while the DCO runs drops DCO_EN and the codes at once. The DCO finishes the CK pulse in flight, and lets one more whole pulse through if DCO_EN falls in a low phase, before it parks CK low (doc/outgate.md, Stopping). Those pulses run at the reset's codes. With the former reset codes, band 16 and fine 512, they ran faster than lock at tt and ff, and at ff a whole pulse at them is 100 to 120 ps, under 40 % of the 3.0 GHz period (doc/notes/model-reset-pulse.md). At the slowest codes every such pulse is longer than a lock pulse. No state reads the reset codes with DCO_EN high: band search, preset and manual modes each load their own codes before the DCO starts. In simulation the flops need an edge on rst_n, so a testbench must start with rst_n high and drive it low after time zero.

## Co-simulation wrappers

lawtick_ctrl_cosim (model/lawtick_ctrl_cosim.sv) runs the whole logic in ngspice through d_cosim with Icarus (simulation="ivlng"), with one input and one output vector, because vlnggen reorders ports. The shim maps the first node of a vector on the A-line to its most significant bit.

| Port | Width | Contents, most significant bit first |
|---|---|---|
| din | 19 | CKREF, rst_n, DIV, TDC[15] down to TDC[0] |
| dout | 23 | BIAS_EN, DCO_EN, DIV_RSTB, GATE_EN, DIV_N[3:0], BAND[4:0], FINE[9:0] |

| Plusarg | Contents |
|---|---|
| +script=PATH | one register write a line, `CYCLE ADDR DATA` in decimal (DATA may be 0x hex), CYCLE counted in rising edges of CKREF after rst_n rose, 1 for the first; cycles must rise from line to line; lines starting with # are comments |
| +trace=PATH | one line per rising edge after reset: `cycle time_ps state lock code fine band gate_en dco_en cal_failed`, after a # header; code is the decoded TDC code read on that edge, the others are the values after it |

A line that does not parse, an address above 7, a cycle that does not rise, or a file that cannot be opened prints a line starting with "Error:" and no write is made. Release rst_n between rising edges of CKREF, because the first write is set up on the release. Write each path with a slash (./script.txt or an absolute path), because ngspice reads a bare word such as script.txt after the equals sign as a parameter and stops with "Undefined parameter". Compile the wrapper with the modules listed, because rtl/lawtick_filter_cosim.sv would be a second top:

```
iverilog -g2012 -o lawtick_ctrl_cosim.vvp rtl/lawtick_divide.sv rtl/lawtick_filter.sv \
  rtl/lawtick_regs.sv rtl/lawtick_lock.sv rtl/lawtick_band.sv rtl/lawtick_gain.sv \
  rtl/lawtick_seq.sv rtl/lawtick_ctrl.sv model/lawtick_ctrl_cosim.sv
```

```
.model lawtick_ctrl d_cosim simulation="ivlng" delay=1p
+ sim_args=["lawtick_ctrl_cosim.vvp" "+script=./preset.txt" "+trace=./trace.txt"]
actrl [ckref_d rst_n_d div_d tdc15_d ... tdc0_d]
+ [bias_en_d dco_en_d div_rstb_d gate_en_d div_n3_d ... div_n0_d band4_d ... band0_d fine9_d ... fine0_d] lawtick_ctrl
```

lawtick_filter_cosim (rtl/lawtick_filter_cosim.sv) runs the filter alone, with din = {CKREF, rst_n, TDC[15:0]} and dout = FINE[9:0]. Its plusargs are +fine_preset (0 to 1023), +kp (0 to 2047, in 1/256) and +ki (0 to 4095, in 1/32768), and a missing or out-of-range one prints a line starting with "Error: lawtick_filter_cosim".

## Verification

tb/logic_bench.tcl compiles and runs every logic testbench in Icarus and prints the figures `failures` and `reset_unknowns`. It runs in about 22 s of CPU and exits with status 1 when a tool fails or a figure is missing. Logs go to $SIGNOFF_DIR, or build/work/logic_bench.

```
tclsh tb/logic_bench.tcl
```

tb/lawtick_ctrl_tb.sv closes the loop around a behavioural plant (tb/lawtick_plant.sv). Its oscillator follows f = fi / (1 + Td fi) with fi = unit × (base + band + lsb × fine), its TDC samples the phase of DIV at each rising edge with tau, offset, range, saturation and odd codes narrower than even ones, and its divider raises DIV when the oscillator's phase reaches N cycles and lowers it at N/2. DIV_RSTB is read 1 ps after each edge of CKREF. The plant's DIV stays low while it is low and rises one DCO cycle after it rises, the mean of the divider's 0.5 to 1.5 CK periods, so a release starts the loop from the phase that the divider gives it. The corner files tests/cases/logic_tt.txt, logic_ss.txt and logic_ff.txt name the source of each figure. The bench prints a PASS or FAIL line for each check and a MISS line for each case with a failed check.

| Case | Result (model, `tclsh tb/logic_bench.tcl` on commit a569d94) |
|---|---|
| register reset values, read-only fields, rejected ratio | pass |
| cold start at tt, N = 12, each of the six steps as its own case | pass, 12.3 us, preload 4 codes off, G +1.7 % |
| cold start at tt N = 6, ss N = 12, ff N = 12, ff N = 6 | pass, 12.2 to 14.5 us, G within 1.9 % |
| band search at ss, target 0.3 and 0.5 band above a mid-code, and a tie | pass, nearer band kept (either on the tie) |
| start 100 codes off mid-code (band 0, fine 412) at tt | pass, preload 4 codes off |
| G of 0.036, 0.3 and 0.6 | pass, read 1.2, 2.0 and 3.1 % off |
| G over 24 lock points across a band (tt, ss, ff; N = 6 and 12) | pass, worst 3.8 % |
| G with the nominal tau in LOOP at half and twice the true tau | pass, −0.6 and 0.0 % |
| calibration failure: no band reaches the target, G above 0.8 | pass, causes 1 and 2 in STATUS, gate never opened |
| ratio change 12 to 6 and back | pass, relock in 11.3 and 10.5 us, no bias wait, gate first |
| restart and disable while locked | pass, GATE_EN low 3 cycles before DCO_EN, BIAS_EN high throughout the restart |
| fine DAC step down of 6 codes next to the lock code | pass, no loss of lock in 2000 cycles |
| loss of lock on a 3 % step and on a fine code at its rail, and recovery | pass |
| manual mode, and disable from it with the gate open | pass |
| preset start from off with hold 8, GAIN written with CTRL, a preset restart with GAIN written late, preset mode written 50 cycles into a bias wait, loss in preset mode | pass, DCO_EN 250 cycles after BIAS_EN in each start from off, the restart's hold 11 cycles until Kp and Ki are ready |
| one cycle from TDC code to FINE | pass |
| preset ratio change 12 to 6 and 6 to 12, MANUAL written first | pass, lock at 1.5 and 3.0 GHz 336 and 370 cycles after the gate closed |
| preset ratio change 12 to 6 and 6 to 12 with MANUAL left at the old codes, and a preset start at N = 6 with the codes of 3.0 GHz | pass, never read as lock (DIV at 500 MHz with 942 and 782 of 1000 codes in 6 to 10, or at 125 MHz), failure with cause 3 about 8200 cycles after the write, then lock after new codes and a restart |
| automatic, preset and manual modes, each changed to each of the others while running (N from 6 to 12) | pass, each ends in lock at the new ratio or in manual at MANUAL's codes, BIAS_EN never low, gate first |
| ratio change, restart and disable in manual and preset modes | pass, DCO_EN low for one cycle on a preset restart |
| mode and ratio changes during band search, the preset hold, the measurement of G and the bias wait | pass |
| reset asserted at 8 points of the reference cycle, in each of states 1 to 6 and 9, then starts | pass, outputs and STATUS at their reset values, then lock |
| DIV_N against the codes and DIV_RSTB over the whole bench | pass, each of 29 changes on a running divider with DIV_RSTB low for exactly one reference cycle from it and none after the codes left the stop state; ahead of the codes 17 times from 12 to 6 and once from 6 to 12 in automatic mode, twice each way in preset mode |
| DIV_N against CKREF over the whole bench | pass, all 78 changes on the falling edge |

The smoke run tb/lawtick_ctrl_cosim_smoke.tcl runs the wrapper in ngspice through d_cosim (tb/lawtick_ctrl_cosim_smoke.sp, in build/work/logic_cosim) with tests/cases/logic_preset_script.txt, and checks FINE, BAND, DIV_N, the rise of DCO_EN at 1093 ns (cycle 271) and the trace (bias wait on cycles 21 to 270, hold on 271 to 278, locking from 279). It then runs the malformed script, which must stop ngspice. It takes about 14 s and exits with status 1 on any failure.

```
tclsh tb/lawtick_ctrl_cosim_smoke.tcl
```

tb/lawtick_preset_tb.sv runs the preset start through lawtick_ctrl_cosim, with tests/cases/logic_preset_script.txt and the behavioural plant at tt, and checks the bias wait, the hold, the first update, lock and GATE_EN. It also runs tests/cases/logic_bad_script.txt, whose six malformed lines must each print an Error line while its one good line is written. tb/lawtick_filter_tb.sv checks the filter alone against a fixed-point model, and tb/lawtick_reset_tb.sv looks for unknown or floating bits on every output and on bus_rdata at every address, in reset, after release and after a reset during band search (0 found).

The planted fault tests/faults/logic_tdc_second_register.patch adds a register on the filter's TDC input. The bench then reports 87 failures: G is read 13 to 41 % low in almost every cold start, some starts do not lock, and the one-cycle check fails.
