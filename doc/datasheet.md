# Lawtick datasheet

Lawtick is an all-digital integer-N PLL clock generator IP for ASAP7 systems on chip. It takes a 250 MHz reference and delivers N times that frequency, 1.5 to 3.0 GHz for N = 6 to 12, at CKOUT, with a loop bandwidth near 6 MHz. The IP has two parts that you connect to each other. The analog macro (spice/lawtick.sp) holds the reference buffer, a relaxation DCO with its bias, a 16-stage TDC, the feedback divider and the output gate, all transistor circuits on the kit's low-threshold FinFETs. The control logic (lawtick_ctrl, rtl/) is synthesisable SystemVerilog clocked by the reference. After reset you start the PLL with one register write, and the logic searches the band, measures the loop gain, closes the loop and opens the output gate once lock is declared.

## Features

- 1.5 to 3.0 GHz from a 250 MHz reference, integer ratio N from 6 to 12
- Double-capacitor relaxation DCO with 32 coarse bands and a segmented 10-bit fine DAC
- 16-stage TDC and a proportional-integral filter that updates the fine code once a reference cycle
- Automatic band search and loop-gain measurement at every start, with no trim
- Output gate that opens at lock and passes only whole pulses, also through a disable or a reset
- Lock and loss-of-lock detection, with a loss count and a failure cause in STATUS
- Six 32-bit registers on a simple synchronous bus, with manual and preset modes besides the automatic one
- Single 0.7 V supply

## Block diagram

```
                lawtick macro (spice/lawtick.sp)                  lawtick_ctrl (rtl/)
          ┌────────────────────────────────────────┐            ┌───────────────────┐
 REF_IN ──┼─► refbuf ──┬───────────────────────────┼── CKREF ──►│ ckref             │
          │            ▼                           │            │                   │
          │   ┌──► tdc (16 stages) ────────────────┼── TDC ────►│ tdc[15:0]         │
          │   │                                    │            │                   │
          │   ├────────────────────────────────────┼── DIV ────►│ div               │
          │   │ DIV                                │            │                   │
          │ divider ◄──────────────────────────────┼── DIV_N ───┤ div_n[3:0]        │
          │   ▲     ◄──────────────────────────────┼── DIV_RSTB ┤ div_rstb          │
          │   │ CK                                 │            │                   │
          │   │     vref_bias ◄────────────────────┼── BIAS_EN ─┤ bias_en           │
          │   │       │ VREF, VBP                  │            │                   │
          │   │       ▼                            │            │                   │
          │   ├───── dco ◄─────────────────────────┼── BAND ────┤ band[4:0]         │
          │   │          ◄─────────────────────────┼── FINE ────┤ fine[9:0]         │
          │   │          ◄─────────────────────────┼── DCO_EN ──┤ dco_en            │
          │   │       │ RUN                        │            │                   │
          │   │       ▼                            │            │                   │
          │   └──► outgate ◄───────────────────────┼── GATE_EN ─┤ gate_en           │
          │           │                            │            │                   │
          └───────────┼────────────────────────────┘            │                   │
                      ▼                               rst_n ───►│ rst_n             │
                CKOUT (50 fF)                     bus_write ───►│ bus_write         │
                                                   bus_addr ───►│ bus_addr[2:0]     │
                                                  bus_wdata ───►│ bus_wdata[31:0]   │
                                                  bus_rdata ◄───┤ bus_rdata[31:0]   │
                                                                └───────────────────┘
```

The dco contains the current DAC (idac), the timing capacitors and their switches (dco_core), the double-differential latching comparator (ddlc) and the stop flop (dco_stop). RUN stays inside the macro. Both parts run from the same VDD and VSS.

## Ports

### Pins of the IP

| Pin | Part | Direction | Level | Timing |
|---|---|---|---|---|
| REF_IN | macro | in | 0 to VDD into a Schmitt trigger (thresholds 421 mV rising and 265 mV falling at tt, doc/tdc.md) | 250 MHz. The benches drive it with 100 ps edges behind 1 kOhm and 2 fF of route. Both edges are used. The TDC bits and DIV_N change on the falling edge, and the logic budgets half a reference period (2 ns) for each. |
| CKOUT | macro | out | 0 to VDD, drives 50 fF | N × 250 MHz. Low while the gate is closed. The first pulse comes on the third or fourth CK rising edge after GATE_EN rises, and the last on the second or third after it falls. Every pulse is whole. |
| VDD | both | supply | 0.7 V within 5 % (0.665 to 0.735 V), -40 to 125 C | |
| VSS | both | supply | 0 V | |
| rst_n | logic | in | active low | Asserted asynchronously. Release it away from the rising edge of CKREF (the flow's constraints present it 25 ps after the falling edge, as the bus inputs). |
| bus_write | logic | in | active high | Sampled on the rising edge of CKREF. |
| bus_addr[2:0] | logic | in | register address | Sampled with bus_write, and selects bus_rdata at any time. |
| bus_wdata[31:0] | logic | in | write data | Sampled with bus_write. |
| bus_rdata[31:0] | logic | out | register at bus_addr | Combinational. The flow's constraints leave your read path a quarter reference period (1 ns). |

The bus belongs to the CKREF clock domain, so drive it from CKREF or synchronise it to CKREF first. The bus and reset timing above comes from the flow's constraints (flow/lawtick_ctrl.sdc). The flow's timing is not signed off yet (see What is not covered).

### Connections between the macro and the logic

The macro's code and enable inputs expect full-swing levels at its own VDD, and every one is active high except DIV_RSTB. Each logic output is constrained into 2.3 fF, which stands for the block pin and its wire.

| Net | From | To | Width | Timing |
|---|---|---|---|---|
| CKREF | refbuf | ckref | 1 | REF_IN delayed by about 60 ps (58.3 ps rising and 61.3 ps falling at tt, doc/tdc.md). The rising edge clocks the logic. The benches load it with 28 fF for the logic's clock tree. |
| DIV | divider | div | 1 | CK divided by N. Clocks only the logic's Gray counter, which reads it through a two-flop synchroniser. Up to 550 MHz in band search. The flow times it at the top band at ff divided by 6, which manual mode can reach. |
| TDC[15:0] | tdc | tdc | 16 | Thermometer code, TDC[k] high when DIV's edge has passed tap k. Changes about 20 ps after the falling edge of CKREF and holds until the next one. Must reach the filter's flops directly, because a second register adds a cycle of loop delay. |
| BIAS_EN | logic | vref_bias | 1 | Rising edge of CKREF. High for 250 reference cycles (1 us) before DCO_EN in a cold start, and held high through a restart. |
| DCO_EN | logic | dco | 1 | Rising edge of CKREF. Falls at least two reference cycles after GATE_EN on a disable or restart, and at once on reset. |
| DIV_RSTB | logic | divider | 1 | AND of a rising-edge and a falling-edge flop, so it never glitches. Rises one cycle after DCO_EN, and is low for exactly one reference cycle at each DIV_N change while the divider runs. |
| DIV_N[3:0] | logic | divider | 4 | Falling edge of CKREF, half a reference period after the deciding rising edge. Must reach the divider's ratio latches within 1315.6 ps of that falling edge, their smallest setup margin (doc/divider.md). 12 in reset. |
| BAND[4:0] | logic | dco | 5 | Changes only at the rising edge of CKREF. 0 in reset. |
| FINE[9:0] | logic | dco | 10 | Changes only at the rising edge of CKREF, exactly one reference cycle after the TDC sample that set it. 0 in reset. |
| GATE_EN | logic | outgate | 1 | Rising edge of CKREF, asynchronous to CK. The gate synchronises it to CK. |

Every control output comes straight from a flop or from a multiplexer of flops, except DIV_RSTB (above). doc/logic.md gives the logic's own ports and timing, and doc/dco.md, doc/tdc.md, doc/divider.md and doc/outgate.md those of the blocks.

## Registers

A write takes effect on the rising edge of CKREF at which bus_write is high. Reads are combinational. Addresses 6 and 7 read 0, and writes to read-only fields are ignored.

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

Note that the BAND and FINE outputs (read in CODES) reset to 0, the slowest codes, while MANUAL resets to band 16 and fine 512. The slowest codes make every CK pulse that a reset lets finish longer than a lock pulse (see Disable, restart and reset). No state runs the DCO at the reset codes, because band search, manual and preset modes each load their own codes before DCO_EN rises.

The reset values of GAIN and LOOP suit the automatic mode, and calibration writes G itself, so a normal start needs no write other than CTRL. In manual mode BAND and FINE follow MANUAL in open loop, and in preset mode the loop closes from MANUAL's codes and GAIN's G with no calibration. A start from off in either mode runs the bias wait first, so DCO_EN rises 250 reference cycles after BIAS_EN, and MANUAL is read as the wait ends. doc/logic.md describes both modes and their scripts.

## Operation

### Start-up

Release rst_n once VDD is within its range and REF_IN runs. Every control output is then low except DIV_N (12), and the sequencer is off. To start, write CTRL with enable set and the ratio, for example 0x0000_10C1 for N = 12 or 0x0000_1061 for N = 6. The hold field keeps its reset value of 16, which only preset mode reads.

The sequencer then runs these steps without any further write:

1. Bias wait. BIAS_EN rises and DCO_EN stays low for 250 reference cycles (1 us), so CK rests low while the bias settles.
2. Band search. DCO_EN rises with FINE at 512 and DIV_N at 12 whatever the ratio. Binary steps of 64-cycle counts of DIV pick the band, and the two bands that bracket the target are then counted over 256 cycles each and the nearer is kept.
3. Two-point count. The kept band is counted at fine codes 320 and 704, which gives Kdco and the fine code for the target.
4. Acquire. DIV_N takes the ratio and the loop closes from that code with gains from an estimate of G.
5. Measure G. Open-loop sweeps of the fine code measure the loop gain.
6. Lock. Kp and Ki are scaled by the measured G. Lock is declared after 64 reference cycles in a row with TDC codes 6 to 10 and exactly one DIV edge a cycle, and GATE_EN rises on the same edge.

Poll STATUS until the lock bit (bit 4) is set, or until cal_failed (bit 5) is set. CKOUT starts on the third or fourth CK rising edge after GATE_EN rises, with a whole first pulse, and no CKOUT edge appears before lock. The time from the release of rst_n to lock is the cold start time of the electrical characteristics.

A calibration failure leaves GATE_EN and DCO_EN low and BIAS_EN high, with cal_failed set and the cause in STATUS bits 7:6 (1 no band reaches the target, 2 G outside 0.02 to 0.8, 3 time-out). To leave it, clear enable, write restart, or write a new ratio.

### Ratio change

Write CTRL with the new ratio while enable stays set, for example 0x0000_1061 to go from N = 12 to N = 6 and 0x0000_10C1 to come back. The logic closes the gate, freezes the codes for 3 cycles, and repeats band search, the two-point count, acquisition, the measurement of G and lock, with no bias wait. BIAS_EN and DCO_EN stay high throughout, and GATE_EN rises again at lock at the new ratio. CKOUT is therefore low from the last whole pulse at the old ratio until the first whole pulse at the new one. The time from the write to lock is the relock time of the electrical characteristics.

A write of a ratio outside 6 to 12 leaves the ratio unchanged. With the CTRL write taken on rising edge w of CKREF, the events are:

| Event | Edge |
|---|---|
| GATE_EN falls | rising edge w + 1 |
| codes frozen (stop) | rising edges w + 1 to w + 3 |
| DIV_N changes (12 for band search, the new ratio in preset mode) and DIV_RSTB falls | falling edge after rising edge w + 3 |
| new codes (band search, or MANUAL in preset mode) | rising edge w + 4 |
| DIV_RSTB rises | falling edge after rising edge w + 4 |

### Loss of lock

In lock the logic keeps watching the TDC codes, the fine code and the DIV count. Lock is lost when 4 of the last 16 codes are saturated (0 or 16), when FINE reaches 0 or 1023, or when a window of 64 reference cycles holds fewer than 63 or more than 65 DIV edges. GATE_EN then falls, the losses field of STATUS counts up, and the sequencer calibrates again from band search. CKOUT stays low until the gate reopens at the next lock.

### Disable, restart and reset

To disable, clear enable (for example write 0x0000_10C0). GATE_EN falls on the first edge, the codes stay frozen for 3 cycles, and only then do DCO_EN and BIAS_EN fall as the sequencer turns off. GATE_EN is low for at least two reference cycles before DCO_EN falls, so the last CK pulse is never cut at CKOUT.

To start again without leaving the enabled state, write restart (bit 3) with enable, for example 0x0000_10C9 for N = 12. The logic stops as for a disable and then runs the whole cold start, bias wait included, with BIAS_EN held high. A drop of BIAS_EN for a single cycle would disturb the bias for about a microsecond, which is why the restart keeps it high.

A reset (rst_n low) drops DCO_EN and GATE_EN together, puts BAND and FINE at 0 and DIV_N at 12, and returns every register to its reset value. The DCO stops only with CK low. It finishes the CK pulse in progress, lets one more whole pulse through if DCO_EN fell during a low phase, and then parks CK low (doc/outgate.md, Stopping). The output gate's hold chain is cleared from the DCO's run state and not from DCO_EN, so a reset while locked leaves every CKOUT pulse whole and CKOUT low after the last one. You need not close the gate before you assert rst_n. After the release the logic is off, and you start it again with a CTRL write.

In simulation the logic's flops need an edge on rst_n, so your testbench must start with rst_n high and drive it low after time zero.

## Electrical characteristics

The figures are judged at the three corners of the specification below. Every local net of the schematic netlists carries 0.15 fF of wire load to ground, and nothing is extracted, because the analog blocks have no drawn layout. In the Source column "schematic" marks a figure from the schematic netlists with wire load, and "model" a figure from the behavioural loop with block parameters that the same bench measured on those netlists at that corner (doc/model.md). Min and Max are the lowest and highest figure over tt, ss and ff, and Typ is the tt figure.

| Corner | Models | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 125 C | +15 % | +10 % |
| ff | ff | 0.735 V | -40 C | -15 % | -10 % |

The figures come from the CI run of commit 7d3f7c4 and, for the lock drift and spread, power and model agreement, from the CI run of commit 66a87af, the tworun bench's last run in CI, through `signoff run signoff/lawtick.toml` at the tt, ss and ff corners.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency (range_low, at most 1.5) | lowest band, fine 0 | 0.773 | 0.998 | 1.317 | GHz | bench/dco_tb.tcl, schematic |
| Highest output frequency (range_high, at least 3.0) | top band, fine 1023 | 3.944 | 5.205 | 6.697 | GHz | bench/dco_tb.tcl, schematic |
| Band overlap (band_overlap, at least 20) | least overlap of adjacent bands, as a share of the narrower band | 87.3 | 87.5 | 87.7 | % | bench/dco_tb.tcl, schematic |
| Lock drift (lock_drift, at most 8) | N = 12, after a phase step of 6 TDC steps, change of the mean DIV to CKREF edge time between the last two windows of 20 reference cycles | 0.012 | 0.012 | 4.304 | ps | tworun (`make tworun`, outside CI), settling run, model oscillator and divider with the schematic TDC, reference buffer and logic |
| Lock spread (lock_spread, at most 60) | the same run, peak-to-peak DIV to CKREF edge time over the last 20 reference cycles | 1.228 | 3.598 | 4.169 | ps | tworun (`make tworun`, outside CI), settling run, as above |
| Cold start time (cold_start, at most 20) | reset release to lock at N = 12, bias wait, band search and calibration included | 11.95 | 13.00 | 14.29 | us | model bench, model |
| Relock time (relock_time, at most 20) | ratio write to lock, the slower of 12 to 6 and 6 to 12 | 11.02 | 11.85 | 13.28 | us | model bench, model |
| Random jitter (jitter, at most 8) | 3.0 GHz after calibration, integrated from 10 kHz to 125 MHz | 6.29 | 7.44 | 7.83 | ps | model bench, model, an estimate from device noise and simulated sensitivities (doc/noise.md) |
| Random jitter, stretch target (jitter_stretch, at most 6, missed) | as above | 6.29 | 7.44 | 7.83 | ps | the same run, printed and not gating |
| Jitter-transfer peaking (peaking, at most 1) | N = 12, with the gains that calibration chose | 0.514 | 0.514 | 0.533 | dB | model bench, model |
| Lowest duty cycle (duty_low, at least 47) | CKOUT into 50 fF, 32 mismatch seeds at 3.0 and 1.5 GHz, no trim | 47.42 | 47.82 | 48.04 | % | bench/duty_tb.tcl, schematic (doc/duty.md) |
| Highest duty cycle (duty_high, at most 53, missed at ss) | as above | 51.93 | 52.37 | 53.26 | % | bench/duty_tb.tcl, schematic (doc/duty.md) |
| Power at 3.0 GHz (power, at most 12) | N = 12 near lock, macro and logic, the row judges tt alone | 1.351 | 1.599 | 1.982 | mW | tworun (`make tworun`, outside CI), transistor run (schematic) plus the logic from its synthesised netlist |
| Model agreement (model_agreement, at most 20, missed at ff) | RMS difference of the model's and the transistor run's edge errors over 12 reference cycles after the first correction, as a share of the step | 7.90 | 7.90 | 89.22 | % | tworun (`make tworun`, outside CI), model and transistor runs (schematic) |

The parentheses give the specification's row and its limit in the row's unit. The tworun bench's rows (lock drift and spread, power and model agreement, and the count and sign of lock in doc/loop.md) come from its last runs, in CI of commit 66a87af; the bench now runs outside CI for its CPU time, so those rows stand in signoff/pending. The 6 ps stretch target for the random jitter is missed at every corner, and the row gates nothing. doc/loop.md describes the two runs of the tworun bench, doc/model.md the model bench, and doc/noise.md the jitter estimate.

With every wire load doubled, every sign-off bench ran at tt, ss and ff and the whole transistor loop at tt (doc/wire_load.md, written by `make wireload`, with each doubled run's log in build/work/wireload and its commit named in its row). The page finds only the stretch row jitter_stretch at tt and ss and the row fine_carry_dnl at ss failing at double load, and the whole transistor loop at tt still locks with a drift of 7.256 ps against the 8 ps limit (build/work/wireload/tt/loop.log, `make wireload` on commit 58a3fa8).

## Plots

![DCO tuning curves](tuning.png)

doc/tuning.png shows the tuning curve of every band from fine 0 to fine 1023 at tt, ss and ff, with the 1.5 and 3.0 GHz ends of the range, drawn by `make plot-tuning` from the DCO bench logs of the sign-off run of commit bb079b0 (schematic).

![Lock transient](lock_transient.png)

doc/lock_transient.png shows the DIV to CKREF edge error and the fine code of the whole transistor loop at tt after the phase step, from `make loop` and `make plot` on commit 58a3fa8 (schematic).

![Phase noise](phase_noise.png)

doc/phase_noise.png shows the phase noise at 3.0 GHz by source and in total at ss, the corner with the most jitter, from the model bench's noise budget in the sign-off run of commit f0776e0 (model, an estimate from device noise and simulated sensitivities).

![Routed logic](flow_layout.png)

doc/flow_layout.png shows lawtick_ctrl placed and routed on the ASAP7 platform by the stock OpenROAD flow, drawn by `make flow-plot` from the GDS of a `make flow` run.

## What is not covered

The sign-off run ends SIGNOFF OPEN while any item stays in signoff/pending, and that is not a sign-off. These items are open:

| Item | State |
|---|---|
| flow_setup | Missed. The logic's last run through the OpenROAD flow read -121.0 ps of setup slack at the slow corner, on the path from a TDC bit to the fine code (doc/flow.md). The flow runs as `make flow`, outside CI. |
| flow_hold, flow_route | Met in that run (+23.9 ps of hold slack, no routing violation), but not judged in CI. |
| duty_high | Missed at ss (53.26 %, one seed at 1.5 GHz). The duty's spread over the 32 mismatch seeds reaches the limit (doc/notes/duty-mismatch-sample.md). |
| model_agreement | Missed at ff (89.22 %), where the transistor run starts from a fallback operating point. The cause is not traced yet. |
| fine_carry_dnl | Missed at every corner. The running DCO's frequency steps back wherever a step clears two or more trailing ones of the fine code, because every DAC cell that is on trades charge with the ramp through IOUT. A capacitor on IOUT that removes the steps moved the duty cycle out of its limits (doc/notes/dco-iout-capacitor-duty.md). |
| comparator_stall | The DCO stalls at ff, 125 C, 0.665 V when 0.5 or 1 pF is added on IOUT, because the comparator completes a slow latch only through IOUT's jump at the flip. The product has no such capacitor, and every case without it runs (doc/dco.md, Comparator stalls). |
| jitter_loop_inputs | The jitter figure's quantised loop still takes binary fine weights and TDC boundaries from a 5 ps sweep. |
| crossings_final_cells | The block benches at the crossings of the specification's ranges were not run again on the present cells (doc/crossings.md holds the earlier runs). |
| ci_cpu_budget | CI takes more CPU time than the 150 min that lets a 2-core machine land within 120 min. |
| fault_layout | The planted layout fault is not built, because the flow is not part of CI. |

The analog blocks have no drawn layout. The macro is a pre-layout design, judged on schematic netlists in which every local net carries a fixed wire load, and doc/wire_load.md shows how the margins move when that load is doubled. The macro has no Liberty view, and is judged by its own block benches, the whole-loop transistor runs and the behavioural model instead.

Rows listed as missed are missed. That holds for the stretch target jitter_stretch, which gates nothing, and for duty_high, model_agreement, fine_carry_dnl and flow_setup, which signoff/pending keeps open.
