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

Every figure comes from the schematic netlists (with wire load) in bench/gate_tb.tcl tt.

| Figure | Value |
|---|---|
| pulses shorter than 40 % of the period, over 33 enable phases (gate.runts) | 0 |
| CKOUT edges while the gate is disabled (gate.edges_before_enable) | 0 |
| pulses missing inside the enabled windows | 0 |
| shortest CKOUT pulse, high or low | 49.6 % of the period |
| first CKOUT pulse after DCO_EN rises | seventh CK rising edge |
| CKOUT rise and fall time into 50 fF, 10 to 90 % | 10.3 and 10.4 ps |
| supply power at 3.0 GHz with the gate open | 122 uW |

## Results with the clock held

The stop run of the same bench holds CK for 1 us four times (see Testbench). Every figure comes from the schematic netlists (with wire load), each column from `tclsh bench/gate_tb.tcl CORNER` run by hand on commit ca1e796.

| Figure | tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| runts in the stop run (stop_runts) | 0 | 0 | 0 |
| CKOUT edges while the gate is disabled (stop_edges_before_enable) | 0 | 0 | 0 |
| pulses missing inside the enabled windows (stop_missing_pulses) | 0 | 0 | 0 |
| CKOUT edges while CK is held (stop_hold_edges) | 0 | 0 | 0 |
| CKOUT pulses in the stop run | 30 | 30 | 30 |
| CPU time of the stop run | 39 s | 42 s | 41 s |
| CPU time of the sweep | 212 s | 167 s | 196 s |

The CPU times were taken on a shared machine and moved by up to a quarter between runs of the same deck. The stop run adds about a fifth to the bench. `signoff sim signoff/lawtick.toml gate --corner ss` on commit c819334 gave the same counts under signoff's header and netlist, with 41 s for the stop run and 176 s for the sweep. At the crossing ff_hot (ff models at 125 C and 0.665 V, where the leakage is higher than at ss) the bench counted no runt, early edge, missing pulse or edge while held either (doc/crossings.md, `make crossings BENCHES=gate CROSSINGS=ff_hot`).

## Testbench

bench/gate_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). CK runs at 3.0 GHz from a pulse with 15 ps edges through a one-fin and a four-fin inverter, which stand for the DCO output buffer. GATE_EN and DCO_EN come from pulses through one-fin inverters, which stand for the logic's output buffers. CKOUT drives 50 fF.

The run starts from the operating point with CK low, DCO_EN low and GATE_EN high, which is the state after a stop of any length, and ignores the first 0.5 ns while the nodes settle from it. DCO_EN rises 300 ps before the clock starts. GATE_EN then falls, and 33 bursts each open the gate for 8 cycles and close it for 6. The opening phases cover the CK period in 24 steps, and 9 more straddle the sampling edge of the first flop within 9 ps. The closing phases are the same set in another order. A last burst stays open for 24 cycles, over which the edges and the supply current are measured.

A second deck, the stop run, starts from the same stopped state and holds CK four times for at least 1 us each, at the levels and in the states in which a user meets a stopped clock:

| Hold | CK | GATE_EN | DCO_EN | Stands for |
|---|---|---|---|---|
| 1 | high | high | high | an oscillator that stalls high with the gate open |
| 2 | low | high | high | an oscillator that stalls low with the gate open |
| 3 | low | low | low | a disable or restart, which closes the gate and then drops DCO_EN, and the bias wait of the restart that follows |
| 4 | high | low | high | an oscillator that stalls high with the gate closed |

DCO_EN rises 300 ps before the clock starts, and the gate passes 7 pulses before hold 1, the first on the seventh edge, and 6 between holds 1 and 2. GATE_EN falls 3.4 periods after the restart from hold 2, and DCO_EN falls 0.7 periods after CK's last falling edge. After hold 3 DCO_EN rises 300 ps before the clock restarts, and GATE_EN rises 8.3 periods after the restart and falls 5.3 periods later. After hold 4 GATE_EN rises 8.4 periods after the restart, and the run ends 18 periods after it. The kit's FinFETs need a step of at most 2 ps while they switch (notes/tdc-timestep.md), so the loop decks' step module (model/lawtick_step.va) holds the step at 2 ps from 0.5 ns before each restart to 0.5 ns after the longest segment of 18 periods, and lets it grow to 1 ns over the held clock, where about 1,000 points cover each hold. The 4 us of held clock at 2 ps would take 2 million points.

The bench counts a CKOUT edge as early when it falls outside the window from the third CK edge after GATE_EN rises to the third after it falls, or before the seventh edge after DCO_EN rises. It counts every high or low CKOUT pulse shorter than 40 % of the period as a runt. It also counts the pulses missing from the window from the fourth edge after GATE_EN rises to the second after it falls, so that a gate that never opens can't pass.

The stop run is counted with the same windows. GATE_EN is high from its start, so its first window opens on the seventh edge after DCO_EN rises. Its runts, early edges and missing pulses are added to the sweep's in runts, edges_before_enable and missing_pulses, which the rows read, and are also printed alone (stop_runts, stop_edges_before_enable, stop_missing_pulses). The bench also counts CKOUT edges from 0.5 ns after the last CK edge of a segment to the restart (stop_hold_edges), which must be 0 because CKOUT holds its level while CK is held. No row reads that figure.

The bench prints each figure as a line such as `runts = 0`, and sign-off adds the bench name (gate.runts). It also prints the CPU time of each run (sweep_cpu_s, stop_cpu_s). Its edge measurements are procs in bench/lib/measure.tcl, and tests/measure_test.tcl tests them (run `tclsh tests/measure_test.tcl`).
