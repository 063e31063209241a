# Divider

The divider divides CK by N = 6 to 12 and drives DIV into the TDC. It is a Johnson (twisted-ring) counter of six TSPC flops whose entry point moves with the ratio. The ring holds k = ceil(N/2) flops. The last two flops are always in the ring and form the feedback, which enters the ring at flop 7 - k through a transmission-gate mux. Flops ahead of the entry point load the feedback as well, so they always hold a copy of the first ring element. For an even N the feedback is the inverse of the last flop. For an odd N it is the NOR of the last two, which skips one state, so the ring counts 2k - 1.

DIV is the last flop through two inverters. It is high for N/2 CK cycles for an even N and (N - 1)/2 for an odd N, which keeps the TDC code saturated with the right sign up to half a reference period.

Each TSPC flop inverts, so odd positions of the ring hold the complement of the ring value. Every state the ring can reach has the form 1...10...0 or 0...01...1 over the ring, and a change of entry point or feedback maps such a state to another one. The ring therefore can't be caught in a false cycle, whenever the ratio changes.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK | in | clock from the DCO output buffer, rests low while the DCO is disabled |
| DIV_N3 ... DIV_N0 | in | ratio N in binary, MSB first |
| DIV_RSTB | in | reset, active low, asynchronous assertion |
| DIV | out | divided clock, rising edge at each count boundary |
| VDD, VSS | supply | |

## Ratio loading

A decoder turns DIV_N into the three entry selects and the odd bit, and four static latches hold them. The latches are transparent for one CK cycle, the terminal count, while the second-last flop is high and the last flop is low. That is the cycle just before DIV rises. In that cycle the ring state is the same for every ratio, so the period that starts at the next DIV rising edge has exactly the new ratio and the period before it the old one.

DIV_N must be stable from one CK cycle before a DIV rising edge until one CK cycle after it. The logic changes DIV_N on the falling edge of CKREF. In lock the TDC holds DIV's rising edge on CKREF's rising edge (code 8 is zero phase error), so DIV_N moves about half a reference period (2 ns) after a DIV rising edge. The loop's static phase offset (a TDC step or two) and the logic's clock-to-output delay (tens of picoseconds) move that instant by far less than the margins below. The new ratio is loaded in the terminal count cycle before the next DIV rising edge, so the period after it has the new ratio.

Whenever DIV_N changes while the divider runs, the logic also holds DIV_RSTB low for one reference cycle from the falling edge on which DIV_N moves. A ratio change out of lock moves DIV_N in the last cycle of the logic's stop state, and the band and fine codes move on the rising edge of CKREF in the middle of that reset. The latches are transparent in reset, so they take DIV_N whatever the phase of DIV, and no DIV period mixes the old codes with the new ratio or the new codes with the old one. The reset was chosen over moving DIV_N ahead of the codes alone, because out of lock (band search, acquisition, manual mode) DIV's phase is arbitrary and only the reset keeps a DIV_N change away from the latches closing. The cost is a new DIV phase after each change, which the loop pulls in (doc/logic.md, Timing).

Note that an earlier logic wrote DIV_N on CKREF's rising edge, which placed the change tens of picoseconds after a DIV rising edge, just after the ratio latches close. The divider bench still runs that instant, without the reset, to show its margin (see Ratio change timing below).

Codes outside 6 to 12 give a valid ratio: 0, 2 and 4 divide by 6, 1, 3 and 5 by 7, 13 and 15 by 11, and 14 by 12.

## Reset and release

While DIV_RSTB is low the flops are forced to the state one step before DIV rises (DIV low), and the ratio latches are transparent. Every node is then driven, so CK can rest low for any length of time. A static flop (sync_flop) clocked on the falling edge of CK releases the ring, and DIV rises on the next CK rising edge.

When DIV_RSTB rises while CK is low, as in a cold start, DIV rises on the second CK rising edge after it. When it rises while CK is high, DIV rises on the first CK rising edge after the next falling edge. The first period after release has the full ratio.

At a ratio change DIV_RSTB falls and rises while CK runs, and CK can change frequency while it is low. DIV stays low throughout, and the first period after the release has the new ratio (see CK stepped at the codes' edge below).

## Timing

The critical path runs from CK through the last flop, the feedback gate and a mux to the entry flop, inside a 132 ps period at 7.6 GHz. The TSPC output of the last flop dips by about 150 mV at each CK rising edge while it is high. The two inverters in front of DIV remove the dip, and DIV stays within 1 mV of the rails.

## Ratio change timing

The divider bench runs both ratio changes of the specification from lock, at the CK frequency of the old ratio, without the reset that the logic now adds, so these runs show the margins of the divider alone. Each write of the new ratio is placed half a reference period (2 ns) after the CK edge that makes DIV rise plus the CK to DIV delay that the 3.0 GHz run of the same bench measured. The old ratio is then written back 20 ps after the next DIV rising edge, the instant of the earlier logic, and the period after the one that follows must hold it again. The hold margin runs from the ratio latches closing (the fall of their enable TC) to the first change at a latch input, and the setup margin from that change to the latches opening again. Both are read at half the supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| wrong periods across the four changes (change_errors, also counted in count_errors) | 0 | 0 | 0 |
| 12 to 6 at 3.0 GHz, hold and setup (ps) | 2009.3, 1656.5 | 2015.1, 1649.0 | 2005.6, 1660.6 |
| 6 to 12 at 1.5 GHz, hold and setup (ps) | 2011.6, 1323.1 | 2017.6, 1315.6 | 2007.8, 1327.2 |
| written 20 ps after DIV, 6 to 12 at 3.0 GHz, hold (ps) | 30.0 | 35.9 | 26.9 |
| written 20 ps after DIV, 12 to 6 at 1.5 GHz, hold (ps) | 27.8 | 33.2 | 24.7 |
| CPU time of the two runs | 21 s | 22 s | 18 s |

Every figure comes from the schematic netlists with wire load, from `tclsh bench/divider_tb.tcl CORNER` on commit 12a844e, the same as on commit d0042fa except the CPU times. The bench prints the smallest of each kind as change_hold_ps, change_setup_ps and early_hold_ps. The CPU times were taken on a machine shared with other runs. A write 20 ps after DIV reached the latch inputs 25 to 36 ps after the latches closed, so the earlier instant counted right at every corner but kept only that much hold margin, against about 2 ns at the falling edge of CKREF. The whole bench took 520, 516 and 490 s of CPU at tt, ss and ff in the same runs, of which the stepped run below took 446, 442 and 415 s.

### CK stepped at the codes' edge

After a preset ratio change from N = 6 to 12 the DCO moves from 1.5 to 3.0 GHz on the codes' edge, and back for 12 to 6. The bench runs both in one deck at the logic's instants. It starts locked at N = 6 and 1.5 GHz and alternates the change up (6 to 12, 1.5 to 3.0 GHz) with the change down, 31 times each. In each change DIV_N and DIV_RSTB fall half a reference period after a DIV rising edge, the CK frequency steps at the codes' edge (one reference period after that DIV edge) plus a phase, and DIV_RSTB rises half a reference period after the codes' edge. The phase runs from −150 to +150 ps in 10 ps steps, the same phase for the change up and the change down that follows it. CK keeps its phase across the step, with 15 ps edges through the same two inverters as the other runs. The next change starts one whole period after the release, on a DIV rising edge as in lock.

The bench predicts every DIV rising edge from the CK edges, pairs each measured edge with a predicted one within 100 ps, and counts an edge with no partner (while held, or at a wrong time) and a predicted edge with none as errors. Each period that follows a release must hold exactly the new ratio of CK rising edges. The phase is read against the measured DIV edge, so it includes the error of the prediction.

| Figure | tt | ss | ff |
|---|---|---|---|
| wrong, missing or extra periods over 62 changes (step_errors, also counted in count_errors) | 0 | 0 | 0 |
| phase of the step read against DIV, 1.5 to 3.0 GHz (ps) | −151.4 to 148.6 | −151.9 to 148.1 | −150.9 to 149.1 |
| phase of the step read against DIV, 3.0 to 1.5 GHz (ps) | −151.4 to 148.6 | −151.8 to 148.2 | −150.9 to 149.1 |
| CPU time of the stepped run | 446 s | 442 s | 415 s |
| time points | 237,893 | 237,809 | 237,994 |

Every figure comes from the schematic netlists with wire load, from `tclsh bench/divider_tb.tcl CORNER` on commit 12a844e, run two at a time on a shared machine. The prediction puts DIV 1 to 2 ps early, so the sweep sits that much below the grid. The matching and counting procs are in bench/lib/ratio_timing.tcl and are tested by tests/ratio_timing_test.tcl.

## Size

| Item | Value |
|---|---|
| Transistors | 188 (259 fins) |
| Cells | 6 tspc_flop, 1 sync_flop, 4 gate_latch, 3 gate_mux2, 1 gate_decode, 1 gate_oai21, 1 gate_nor2, 6 gate_inv, 1 gate_inv_x4 |
| CK load | gates of 44 fins |

## Results at tt

Every figure comes from the schematic netlists (with wire load), from `signoff sim signoff/lawtick.toml divider --corner tt` on commit 2c1865c.

| Figure | Value |
|---|---|
| wrong output periods, N = 6 to 12 at 7.6 and 3.0 GHz (divider.count_errors) | 0 |
| DIV high time for N = 6, 7, 8, 9, 10, 11, 12 (CK cycles) | 2.97, 2.96, 3.96, 3.96, 4.96, 4.96, 5.96 |
| CK rising edges from DIV_RSTB rising (CK low) to DIV rising | 2 |
| CK to DIV delay, rising | 37.9 ps |
| supply power at 3.0 GHz, N = 12 | 6.0 uW |

The high time is measured at half the supply, so it reads a few hundredths of a cycle short of the whole number. The power counts the divider's own supply only, because the DCO buffer drives the CK load.

## Testbench

bench/divider_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). CK comes from a pulse with 15 ps edges through a one-fin and a four-fin inverter, which stand for the DCO output buffer. DIV_N and DIV_RSTB come from pulses through one-fin inverters, which stand for the logic's output buffers. DIV is loaded with 3 fF, which stands for the TDC input and its wire.

Each run starts from the operating point with CK low and DIV_RSTB low, which is the state after a stop of any length, and ignores the first 0.5 ns while the nodes settle from it. Both runs hold the same sources at time 0, so one deck finds that operating point for both. DIV_RSTB rises 300 ps before the clock starts. The bench then steps the ratio from 6 to 12 and writes each new ratio half a period after a DIV rising edge. Each ratio runs two periods: the first follows its load and the second holds the write of the next ratio. N = 6 runs a third period, because the first period after the release is high 1.3 ps longer at tt and 7.6 GHz and the high time is averaged over all three. N = 12 runs a third period for the power. The bench counts the CK rising edges between DIV rising edges and compares each period with the ratio in force. A DIV edge while reset is held, or a missing or extra period, counts as an error. The run ends one period after the last DIV rising edge. It is made at 7.6 GHz, above the DCO's top band at every corner (7.35 GHz at ff, from bench/dco_tb.tcl), and again at 3.0 GHz, where the supply current is averaged over the three N = 12 periods.

Two more runs change the ratio from lock at the instants of the logic without its reset, as described under Ratio change timing. They start from the same stopped state, load their first ratio while DIV_RSTB is low, and add about 20 s of CPU at each corner. The stepped run then changes the ratio 62 times with the reset and the CK step (see CK stepped at the codes' edge). It runs only with the 3.0 GHz run, whose CK buffer delay it uses, so the wire-load margin sweep (`--runs fast`) leaves it out.

The bench prints each figure as a line such as `count_errors = 0`, and sign-off adds the bench name (divider.count_errors). Its edge measurements are procs in bench/lib/measure.tcl, and tests/measure_test.tcl tests them (run `tclsh tests/measure_test.tcl`). The latch margins are procs in bench/lib/ratio_timing.tcl, tested by tests/ratio_timing_test.tcl.

## Run time

Almost all of the bench's CPU time goes into the kit's FinFET model at each Newton iteration, so it follows the count of time points, with the step held at 3 ps. Commit 2c1865c runs the operating-point deck once instead of twice, ends each run one period after the last DIV edge instead of four, and runs two periods of N = 7 to 11 instead of three (notes/gate-divider-cpu.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| CPU time, CI's run of commit 87ff660 | 109 s | 112 s | 100 s |
| CPU time, commit 2c1865c | 88 s | 99 s | 85 s |
| time points at 7.6 and 3.0 GHz, before | 11,285 and 24,477 | 11,285 and 24,477 | 11,285 and 24,477 |
| time points at 7.6 and 3.0 GHz, after | 8,597 and 18,525 | 8,597 and 18,525 | 8,597 and 18,525 |
| Newton iterations at 7.6 and 3.0 GHz, after | 29,575 and 50,869 | 28,900 and 52,374 | 29,204 and 49,424 |

The times after come from `signoff sim signoff/lawtick.toml divider --corner CORNER`, run one corner after another on a shared machine at a load of 6 to 7 on 8 cores, against CI's run with nothing else on the machine, so they overstate the CPU time that CI will see. The counts do not depend on load. The decks before the change, run at tt with rusage added, took 38,959 and 67,153 Newton iterations, so the two runs now take 76 % of theirs. Each transient deck prints its time points and iterations into its log (divider.log).

The stepped run of commit 12a844e adds 415 to 446 s of CPU a corner to the 74 to 75 s that the rest of the bench took in the same runs, so the bench went from about 75 s to 490 to 520 s a corner (figures under Ratio change timing). Each of its 62 changes simulates about 10.5 ns (half a reference period before the reset, the reset's whole reference period, up to 1.5 CK periods to the first DIV edge, and the whole period that checks the new ratio) in about 3,840 time points, and each of those parts carries a check. One deck saves the operating point and the release that a deck per phase would repeat. The rest of the bench is a sixth of the added time, so no equal cut is possible inside it, and none of its runs was taken out, because each covers a case that the stepped run does not (every ratio at 7.6 and 3.0 GHz, and the latch margins without the reset).
