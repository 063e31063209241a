# Output gate

The output gate passes CK to CKOUT while GATE_EN is asserted, and holds CKOUT low otherwise. GATE_EN passes two static flops (sync_flop) clocked by the rising edge of CK. The second flop feeds a clock gate (icg), whose latch is transparent while CK is low and whose NAND and inverter form CK AND the latched enable. A two-stage buffer (clkbuf) drives CKOUT.

The enable can only change while CK is low, so every pulse that starts is whole and no runt is formed. The last pulse before the gate closes and the first after it opens are full CK pulses.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK | in | clock from the DCO output buffer, rests low while the DCO is disabled |
| GATE_EN | in | enable from the logic, asynchronous to CK |
| RUN | in | run state of the DCO, which falls only after CK is parked low; the synchroniser is held in reset while it is low |
| CKOUT | out | gated clock, drives 50 fF |
| VDD, VSS | supply | |

## Operation

A chain of four sync_flops with D tied high counts CK rising edges after RUN rises. RUN resets the chain asynchronously, and the chain's output resets the two GATE_EN flops, so they are held while RUN is low and for 4 CK cycles after it rises. The first DCO cycles therefore never reach the synchroniser.

The latency from GATE_EN to CKOUT is given in CK rising edges after GATE_EN changes:

| Event | First or last CKOUT pulse |
|---|---|
| GATE_EN rises | first pulse on the third or fourth edge |
| GATE_EN falls | last pulse on the second or third edge |
| RUN rises with GATE_EN already high | first pulse on exactly the seventh edge |

The choice between two edges depends on where GATE_EN changes within the CK period. Metastability of the first flop can only move that choice, because the second flop resolves it before the clock gate.

While RUN is low CK rests low, the flops are held in reset and every node is driven, so the gate keeps its state for any length of stop. RUN falls only after the DCO has parked CK low (see Stopping), so the gate may stay open while DCO_EN falls.

An oscillator that stalls with RUN high leaves CK at either level. Every flop and the clock gate's latch are static, so the gate holds its state then as well. With the gate open CKOUT follows CK and holds its level, and with the gate closed CKOUT stays low. When CK restarts, the pulses continue whole from the first edge.

## Stopping

The DCO stops only with CK low. It takes the fall of DCO_EN in a flop clocked by CK's falling edge (dco_stop and a sync_flop inside dco), and the flop's output pulls RUN low, which stops the DCO core and comparator. RUN therefore falls just after a falling CK edge, once the high phase in progress has run its whole length, and CK stays low from then on. A fall of DCO_EN during a high phase ends the clock with that phase, and a fall during a low phase lets one more whole pulse through. A copy of DCO_EN delayed by about 3.4 ns forces RUN low when CK has no edges, so a stalled DCO is stopped as well.

The gate's hold chain is cleared from RUN, not from DCO_EN. The GATE_EN flops are therefore reset while CK is low, and the clock gate's latch takes the low enable before the next CK rise would come. A reset while locked, which drops DCO_EN and GATE_EN together, leaves every CKOUT pulse whole and CKOUT low after the last one, so you need not close the gate before you drop DCO_EN.

At tt RUN falls 36 ps after CK falls, both at VDD/2. CKN rises 8 ps after CK falls, the flop's output 19 ps later, and RUN, a NOR of the flop's output and the delayed copy, 10 ps after that. The gate's second GATE_EN flop is reset 71 ps after CK falls, about 95 ps before the next CK rise would have come. These times come from the bench's tt phase deck of commit fec7eb3 that stops the DCO 287 ps after S rises (see Testbench), run again with CKN, the flop's output and the gate's enables saved.

## Size

| Item | Value |
|---|---|
| Transistors | 164 (544 fins) |
| Cells | 6 sync_flop, 1 icg, 1 clkbuf |
| clkbuf last stage | 160 PMOS and 128 NMOS fins |

## Results at tt

Every figure comes from the schematic netlists (with wire load), from `signoff sim signoff/lawtick.toml gate --corner tt` on commit 2c1865c.

| Figure | Value |
|---|---|
| pulses shorter than 40 % of the period, over 33 enable phases (gate.runts) | 0 |
| CKOUT edges while the gate is disabled (gate.edges_before_enable) | 0 |
| pulses missing inside the enabled windows | 0 |
| shortest CKOUT pulse, high or low | 49.4 % of the period |
| first CKOUT pulse after RUN rises | seventh CK rising edge |
| CKOUT rise and fall time into 50 fF, 10 to 90 % | 10.1 and 10.3 ps |
| supply power at 3.0 GHz with the gate open | 124.1 uW |

## Results with the clock held

The stop run of the same bench holds CK for 1 us four times (see Testbench). Every figure comes from the schematic netlists (with wire load), each column from `signoff sim signoff/lawtick.toml gate --corner CORNER` on commit 2c1865c.

| Figure | tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| runts in the stop run (stop_runts) | 0 | 0 | 0 |
| CKOUT edges while the gate is disabled (stop_edges_before_enable) | 0 | 0 | 0 |
| pulses missing inside the enabled windows (stop_missing_pulses) | 0 | 0 | 0 |
| CKOUT edges while CK is held (stop_hold_edges) | 0 | 0 | 0 |
| CKOUT pulses in the stop run | 30 | 30 | 30 |

At the crossing ff_hot (ff models at 125 C and 0.665 V, where the leakage is higher than at ss) the bench counted no runt, early edge, missing pulse or edge while held either (doc/crossings.md, `make crossings BENCHES=gate CROSSINGS=ff_hot`).

## Results with the DCO stopped

A third part of the gate bench stops the transistor DCO with the gate open (see Testbench). Every figure comes from the schematic netlists (with wire load), from `signoff sim signoff/lawtick.toml gate --corner tt,ss,ff -j 2` on commit 23fcd40. The bench's first run of the case, `tclsh bench/gate_tb.tcl CORNER` on commit fec7eb3, gave the same figures.

| Figure | tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| code (band, fine) | 12, 462 | 21, 479 | 6, 478 |
| whole CKOUT high pulse of the start run (dco_stop_whole_ps) | 165.4 ps | 162.3 ps | 165.6 ps |
| S rising to CK rising (dco_stop_window_ps) | 39.2 ps | 49.6 ps | 30.6 ps |
| stop phases, 8 coarse and the window in 5 ps steps (dco_stop_phases) | 17 | 19 | 16 |
| runts (dco_stop_runts) | 0 | 0 | 0 |
| highest CKOUT level outside whole pulses after DCO_EN falls (dco_stop_glitch_mv) | 0.02 mV | 0.29 mV | 0.00 mV |
| shortest CKOUT high pulse that ends after DCO_EN falls (dco_stop_shortest_ps) | 165.4 ps | 162.5 ps | 165.3 ps |
| latest fall of RUN after CK's last fall, at VDD/2 (dco_stop_parked_ps) | 36.4 ps | 49.4 ps | 28.6 ps |

`make gate-stop` runs the window alone in 1 ps steps at tt, ss and ff, with one coarse phase ahead of it. The figures below come from the schematic netlists (with wire load), from `make gate-stop` started on commit a52d46f, whose logs are build/work/gate_stop/CORNER/gate_stop.log. The logs name the commits at which each corner began (a52d46f, aa3d186 and 385d0c1), which differ in documents and scripts alone. The same run on commit fec7eb3 gave the same figures, and a run with the comparator's decided clearing, since taken out, gave no runt either (doc/notes/ddlc-decided-clearing.md).

| Figure | tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| phases in the window, and DCO_EN's first and last fall after S rises | 41, 0.1 to 40.1 ps | 51, 0.0 to 50.0 ps | 32, 0.0 to 31.1 ps |
| runts | 0 | 0 | 0 |
| highest CKOUT level outside whole pulses after DCO_EN falls | 0.02 mV | 0.27 mV | 0.00 mV |
| shortest CKOUT high pulse that ends after DCO_EN falls, against the whole one | 165.4 against 165.4 ps | 162.5 against 162.3 ps | 165.3 against 165.6 ps |
| CPU time | 239 s | 270 s | 172 s |

## Testbench

bench/gate_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). CK runs at 3.0 GHz from a pulse with 15 ps edges through a one-fin and a four-fin inverter, which stand for the DCO output buffer. GATE_EN and RUN come from pulses through one-fin inverters, which stand for the logic's GATE_EN buffer and the DCO's RUN driver. CKOUT drives 50 fF.

The run starts from the operating point with CK low, RUN low and GATE_EN high, which is the state after a stop of any length, and ignores the first 0.5 ns while the nodes settle from it. RUN rises 300 ps before the clock starts. GATE_EN falls 10.3 periods after the clock starts, and 33 bursts each open the gate for 5 cycles and close it for 4. The opening phases cover the CK period in 24 steps, and 9 more straddle the sampling edge of the first flop within 9 ps. The closing phases are the same set in another order. Because the gate opens within 4 CK edges and closes within 3, every burst still holds at least 3 pulses that must pass and 3 CK edges at which CKOUT must stay low. A last burst stays open for 18 cycles. The edges and the supply current are measured over 12 cycles of it, from the sixth, two cycles after the latest first pulse, and the run ends 5.5 cycles after GATE_EN falls.

A second deck, the stop run, starts from the same stopped state and holds CK four times for at least 1 us each, at the levels and in the states in which a user meets a stopped clock:

| Hold | CK | GATE_EN | RUN | Stands for |
|---|---|---|---|---|
| 1 | high | high | high | an oscillator that stalls high with the gate open |
| 2 | low | high | high | an oscillator that stalls low with the gate open |
| 3 | low | low | low | a disable or restart, which closes the gate and then drops DCO_EN and so RUN, and the bias wait of the restart that follows |
| 4 | high | low | high | an oscillator that stalls high with the gate closed |

RUN rises 300 ps before the clock starts, and the gate passes 7 pulses before hold 1, the first on the seventh edge, and 6 between holds 1 and 2. GATE_EN falls 3.4 periods after the restart from hold 2, and RUN falls 0.7 periods after CK's last falling edge. After hold 3 RUN rises 300 ps before the clock restarts, and GATE_EN rises 8.3 periods after the restart and falls 5.3 periods later. After hold 4 GATE_EN rises 8.4 periods after the restart, and the run ends 18 periods after it. The kit's FinFETs need a step of at most 2 ps while they switch (notes/tdc-timestep.md). One instance of the loop decks' step module (model/lawtick_step.va) for each segment holds the step at 2 ps from 0.1 ns before the segment's first source change to 0.5 ns after its last, and lets it grow to 20 ns over the held clock, where 90 to 210 points cover each hold at tt. The bench fails if a source change lies outside these spans. The 4 us of held clock at 2 ps would take 2 million points.

The bench counts a CKOUT edge as early when it falls outside the window from the third CK edge after GATE_EN rises to the third after it falls, or before the seventh edge after RUN rises. It counts every high or low CKOUT pulse shorter than 40 % of the period as a runt. It also counts the pulses missing from the window from the fourth edge after GATE_EN rises to the second after it falls, so that a gate that never opens can't pass.

The stop run is counted with the same windows. GATE_EN is high from its start, so its first window opens on the seventh edge after RUN rises. Its runts, early edges and missing pulses are added to the sweep's in runts, edges_before_enable and missing_pulses, which the rows read, and are also printed alone (stop_runts, stop_edges_before_enable, stop_missing_pulses). The bench also counts CKOUT edges from 0.5 ns after the last CK edge of a segment to the restart (stop_hold_edges), which must be 0 because CKOUT holds its level while CK is held. No row reads that figure.

The third part, the DCO stop, drives the gate from the transistor DCO. Its deck holds vref_bias and dco at the code nearest 3.0 GHz of the process corner (from the DCO bench), with the code and DCO_EN driven through small inverters as in the DCO bench, 3 fF and a minimum inverter on CK for the divider's input, and the gate into 50 fF. GATE_EN is high throughout, so only RUN can close the gate, which is stricter than a reset that drops GATE_EN as well. A start run takes its operating point with BIAS_EN high and DCO_EN low, releases DCO_EN at 20 ps and runs 2.6 ns, by which the gate has passed its first pulse on the seventh CK edge. It saves its node voltages with `wrnodev`, and is made again once, a period longer, if no whole CKOUT pulse has passed. Each phase deck includes those voltages as .ic lines, so it continues the start run, and DCO_EN falls at its own instant.

The instants come from the start run's last CK period and its S and CK rising edges (S is the comparator's set output, xdco.s). Eight coarse phases cover one whole period from 60 ps after the end of the start run. The fine phases step by 5 ps from the first S rise after that to the CK rise that follows it, which they reach or pass by less than a step. This is the window in which a stop latch on S once formed runts (notes/dco-stop-latch.md). The first deck measures the delay of DCO_EN's inverter, and the later ones place their source so that DCO_EN crosses VDD/2 at the DCO at the planned instant. Each deck ends 1 ns after DCO_EN falls. The step module holds the step at 2 ps up to one period and 250 ps after the fall and lets it grow to 50 ps after that, when CK is parked and nothing switches. The bench fails if RUN falls less than 100 ps before the step may grow.

The bench also fails if DCO_EN does not fall exactly once, if RUN does not fall once after a CK fall, if CK rises after RUN falls or if CK is above VDD/10 at the end. CKOUT is judged from its first sample under VDD/10. A CKOUT high pulse that is shorter than the whole pulse by more than 3 ps counts as a runt, and so does a rise that no fall follows. The whole pulse is the median high pulse of the start run. After DCO_EN falls the bench also takes the highest CKOUT level outside the high pulses, from 30 ps after each falling crossing of VDD/2 to 30 ps before the next rising one, or to the end of the run. Nearer the crossing the bench would read the falling edge itself (notes/gate-stop-glitch-edge.md). The case's runts are added to runts, which gate_runts reads, and the project's row gate_stop_glitch holds the highest level under 70 mV, a tenth of the nominal supply. The bench prints:

| Figure | Meaning |
|---|---|
| dco_stop_runts | runts over every phase |
| dco_stop_glitch_mv | highest CKOUT level outside whole pulses after DCO_EN falls, over every phase |
| dco_stop_shortest_ps | shortest CKOUT high pulse that ends after DCO_EN falls |
| dco_stop_whole_ps | whole CKOUT high pulse of the start run |
| dco_stop_phases | phases run |
| dco_stop_window_ps | time from S rising to CK rising in the start run |
| dco_stop_parked_ps | latest fall of RUN after CK's last fall |

The bench prints each figure as a line such as `runts = 0`, and sign-off adds the bench name (gate.runts). It also prints the CPU time of each part (sweep_cpu_s, stop_cpu_s, dco_stop_cpu_s). Its edge measurements are procs in bench/lib/measure.tcl, and tests/measure_test.tcl tests them (run `tclsh tests/measure_test.tcl`). The DCO stop's deck, plan and measurements are in bench/lib/gate_stop.tcl, and tests/gate_stop_test.tcl tests them on the waveforms in tests/cases/gate_stop_*.txt, which tests/make_gate_stop_cases.tcl writes. Both tests run in `make test-unit`.

## Run time

Almost all of the bench's CPU time goes into the kit's FinFET model at each Newton iteration, so it follows the count of time points. The step is held at 2 ps wherever CK runs, so the sweep's cost is set by the 336 CK cycles that it simulates (516 before commit 2c1865c). A bound that let the step grow between CK edges saved less than a fifth of the points and rejected many of them (notes/gate-divider-cpu.md), so it is not used.

| Figure | tt | ss | ff |
|---|---|---|---|
| CPU time, CI's run of commit 87ff660 (sweep and stop run) | 237 s (189 and 48 s) | 247 s (202 and 45 s) | 231 s (192 and 39 s) |
| CPU time, commit 2c1865c (sweep and stop run) | 173 s (140 and 30 s) | 182 s (146 and 33 s) | 173 s (137 and 33 s) |
| sweep time points, before and after | 92,748 and 60,720 | 92,748 and 60,720 | 92,748 and 60,720 |
| stop run time points, before and after | 22,465 and 13,671 | 22,469 and 13,671 | 22,468 and 13,671 |
| Newton iterations after, sweep and stop run | 156,631 and 33,904 | 158,216 and 34,211 | 154,036 and 33,448 |

The times after come from `signoff sim signoff/lawtick.toml gate --corner CORNER`, run one corner after another on a shared machine at a load of 6 to 7 on 8 cores, against CI's run with nothing else on the machine, so they overstate the CPU time that CI will see. The counts do not depend on load. The decks before the change, run at tt with rusage added, took 237,540 and 51,389 Newton iterations, so the sweep now takes 66 % of its iterations and the stop run 66 %. Each transient deck prints its time points and iterations into its log (outgate.log, stops.log).

The DCO stop adds its start run and 16 to 19 phase decks a corner. Each phase deck holds the step at 2 ps until one period and 250 ps after DCO_EN falls and lets it grow to 50 ps over the rest of its 1 ns. In two scratch runs of the case's phases at tt before commit fec7eb3, with and without the growth, they took 66 and 84 s of CPU and gave the same pulse widths. The whole bench, run as `tclsh bench/gate_tb.tcl CORNER` two at a time on the shared machine, took the CPU times below (user and system time). Its sweep and stop run print the same figures on commit 23fcd40 as on commit 42fd973 at every corner. In the run of `signoff sim` on commit 23fcd40 the DCO stop took 62, 65 and 63 s at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| whole bench, commit 42fd973 (sweep and stop run) | 139 s (111 and 27 s) | 123 s (100 and 22 s) | 129 s (104 and 23 s) |
| whole bench, commit fec7eb3 (sweep, stop run and DCO stop) | 184 s (100, 21 and 62 s) | 221 s (113, 27 and 80 s) | 206 s (98, 22 and 84 s) |

No equal cut was found in the other two parts. Their decks already run only the cycles that their windows need (notes/gate-divider-cpu.md), and a shorter sweep or hold would drop an enable phase or a stopped state. The bench's CPU in CI therefore grows by about 60 to 85 s a corner.
