# Output gate

The output gate passes CK to CKOUT while GATE_EN is asserted, and holds CKOUT low otherwise. GATE_EN passes two static flops (sync_flop) clocked by the rising edge of CK. The second flop feeds a clock gate (icg), whose latch is transparent while CK is low and whose NAND and inverter form CK AND the latched enable. A two-stage buffer (clkbuf) drives CKOUT.

The enable can only change while CK is low, so every pulse that starts is whole and no runt is formed. The last pulse before the gate closes and the first after it opens are full CK pulses.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK | in | clock from the DCO output buffer, rests low while the DCO is disabled |
| GATE_EN | in | enable from the logic, asynchronous to CK |
| DCO_EN | in | DCO enable, the synchroniser is held in reset while it is low |
| CKOUT | out | gated clock, drives 50 fF |
| VDD, VSS | supply | |

## Operation

A chain of four sync_flops with D tied high counts CK rising edges after DCO_EN rises. DCO_EN resets the chain asynchronously, and the chain's output resets the two GATE_EN flops, so they are held while DCO_EN is low and for 4 CK cycles after it rises. The first DCO cycles therefore never reach the synchroniser.

The latency from GATE_EN to CKOUT is given in CK rising edges after GATE_EN changes:

| Event | First or last CKOUT pulse |
|---|---|
| GATE_EN rises | first pulse on the third or fourth edge |
| GATE_EN falls | last pulse on the second or third edge |
| DCO_EN rises with GATE_EN already high | first pulse on exactly the seventh edge |

The choice between two edges depends on where GATE_EN changes within the CK period. Metastability of the first flop can only move that choice, because the second flop resolves it before the clock gate.

While DCO_EN is low CK rests low, the flops are held in reset and every node is driven, so the gate keeps its state for any length of stop. Close the gate (GATE_EN low) before you drop DCO_EN, because a DCO that stops mid-cycle can shorten its last pulse and the gate will pass it.

An oscillator that stalls with DCO_EN high leaves CK at either level. Every flop and the clock gate's latch are static, so the gate holds its state then as well. With the gate open CKOUT follows CK and holds its level, and with the gate closed CKOUT stays low. When CK restarts, the pulses continue whole from the first edge.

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
| first CKOUT pulse after DCO_EN rises | seventh CK rising edge |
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

## Testbench

bench/gate_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). CK runs at 3.0 GHz from a pulse with 15 ps edges through a one-fin and a four-fin inverter, which stand for the DCO output buffer. GATE_EN and DCO_EN come from pulses through one-fin inverters, which stand for the logic's output buffers. CKOUT drives 50 fF.

The run starts from the operating point with CK low, DCO_EN low and GATE_EN high, which is the state after a stop of any length, and ignores the first 0.5 ns while the nodes settle from it. DCO_EN rises 300 ps before the clock starts. GATE_EN falls 10.3 periods after the clock starts, and 33 bursts each open the gate for 5 cycles and close it for 4. The opening phases cover the CK period in 24 steps, and 9 more straddle the sampling edge of the first flop within 9 ps. The closing phases are the same set in another order. Because the gate opens within 4 CK edges and closes within 3, every burst still holds at least 3 pulses that must pass and 3 CK edges at which CKOUT must stay low. A last burst stays open for 18 cycles. The edges and the supply current are measured over 12 cycles of it, from the sixth, two cycles after the latest first pulse, and the run ends 5.5 cycles after GATE_EN falls.

A second deck, the stop run, starts from the same stopped state and holds CK four times for at least 1 us each, at the levels and in the states in which a user meets a stopped clock:

| Hold | CK | GATE_EN | DCO_EN | Stands for |
|---|---|---|---|---|
| 1 | high | high | high | an oscillator that stalls high with the gate open |
| 2 | low | high | high | an oscillator that stalls low with the gate open |
| 3 | low | low | low | a disable or restart, which closes the gate and then drops DCO_EN, and the bias wait of the restart that follows |
| 4 | high | low | high | an oscillator that stalls high with the gate closed |

DCO_EN rises 300 ps before the clock starts, and the gate passes 7 pulses before hold 1, the first on the seventh edge, and 6 between holds 1 and 2. GATE_EN falls 3.4 periods after the restart from hold 2, and DCO_EN falls 0.7 periods after CK's last falling edge. After hold 3 DCO_EN rises 300 ps before the clock restarts, and GATE_EN rises 8.3 periods after the restart and falls 5.3 periods later. After hold 4 GATE_EN rises 8.4 periods after the restart, and the run ends 18 periods after it. The kit's FinFETs need a step of at most 2 ps while they switch (notes/tdc-timestep.md). One instance of the loop decks' step module (model/lawtick_step.va) for each segment holds the step at 2 ps from 0.1 ns before the segment's first source change to 0.5 ns after its last, and lets it grow to 20 ns over the held clock, where 90 to 210 points cover each hold at tt. The bench fails if a source change lies outside these spans. The 4 us of held clock at 2 ps would take 2 million points.

The bench counts a CKOUT edge as early when it falls outside the window from the third CK edge after GATE_EN rises to the third after it falls, or before the seventh edge after DCO_EN rises. It counts every high or low CKOUT pulse shorter than 40 % of the period as a runt. It also counts the pulses missing from the window from the fourth edge after GATE_EN rises to the second after it falls, so that a gate that never opens can't pass.

The stop run is counted with the same windows. GATE_EN is high from its start, so its first window opens on the seventh edge after DCO_EN rises. Its runts, early edges and missing pulses are added to the sweep's in runts, edges_before_enable and missing_pulses, which the rows read, and are also printed alone (stop_runts, stop_edges_before_enable, stop_missing_pulses). The bench also counts CKOUT edges from 0.5 ns after the last CK edge of a segment to the restart (stop_hold_edges), which must be 0 because CKOUT holds its level while CK is held. No row reads that figure.

The bench prints each figure as a line such as `runts = 0`, and sign-off adds the bench name (gate.runts). It also prints the CPU time of each run (sweep_cpu_s, stop_cpu_s). Its edge measurements are procs in bench/lib/measure.tcl, and tests/measure_test.tcl tests them (run `tclsh tests/measure_test.tcl`).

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
