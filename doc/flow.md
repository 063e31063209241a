# Logic flow

The control logic (lawtick_ctrl) is placed and routed by the stock OpenROAD flow of FLOW_HOME on its ASAP7 platform. flow/config.mk sets the design up for the flow and flow/lawtick_ctrl.sdc holds its constraints. `make flow` runs flow/run_flow.tcl, which checks the tools and the platform's time unit, runs the flow's own Makefile from a clean folder (build/flow, 2 threads) and reads the final reports. It prints the worst setup and hold slack over the slow and fast corners, the router's violations, the cell area and its own CPU time, and fails on a missing report, an unparsed line or a missing GDS. `make flow-plot` draws the routed block into doc/flow_layout.png with the klayout module of PYTHON_EXE.

## Setup

Synthesis maps at the slow corner (CORNER = WC). Placement, clock tree synthesis and routing repair both the slow and the fast corner (CORNERS = slow fast, with the platform's WC and BC NLDM lists), and the reports give the worse of the two. The adders are left to abc, because the platform's full-adder cells form ripple chains on the path from the TDC bits to the fine code. The repair margins (50 ps setup, 10 ps hold) cover the move from placed to routed parasitics, since the repair after global routing is skipped to save CPU.

| Constraint | Value | Source |
|---|---|---|
| CKREF | 4000 ps, 30 ps transition | 250 MHz reference, refbuf's edges into 30 fF at tt (doc/tdc.md) |
| DIV | 894 ps, asynchronous to CKREF | the top band at ff (6.71 GHz) divided by 6, twice what band search reaches (doc/dco.md) |
| derate | 0.95 early, 1.05 late | the specification's 5 % |
| TDC bits | 20 ps after CKREF's falling edge | the retime flops (doc/tdc.md) |
| bus and reset | 25 ps after CKREF's falling edge | the d_cosim wrapper and the power replay (doc/logic_power.md) |
| BAND, FINE and enables | within the reference cycle | one cycle of loop delay (doc/logic.md, Timing) |
| DIV_N | 1315.6 ps before the next falling edge | the divider's least setup margin (doc/divider.md) |
| output load | 2.3 fF | twice a bench's one-fin inverter with its bridge and wire |

## Results

| Run | Utilisation, density | Setup slack | Hold slack | Route violations | Cells, area | CPU |
|---|---|---|---|---|---|---|
| logic of commit 42fd973 | 55 %, 0.65 | +15.0 ps | +19.8 ps | 0 | 11,948, 1433 um2 | 2505 s |
| logic of commit a52d46f | 40 %, 0.55 | -103.4 ps | +25.3 ps | 0 | 12,350, 1465 um2 | 2330 s |
| logic of commit a52d46f | 55 %, 0.65 | -121.0 ps | +23.9 ps | 0 | 12,157, 1457 um2 | 2621 s |

Each row is one run of flow/run_flow.tcl on the tree of that commit, with the utilisation and density of its row. The logic of commit a52d46f holds the divider's reset across every ratio change and the slowest reset codes (doc/logic.md). Its worst path in both runs goes from a TDC bit to the filter's fine code (tdc[8] to filter.fine_q[7] at 55 %), the half-cycle path of the PI filter, and misses at the slow corner. The same path met with 15 ps to spare on the older logic, so the slack of this path moves by about 100 ps between runs of much the same netlist. Hold is met and the router leaves no violation in every run.

The rows flow_setup, flow_hold and flow_route read these figures, and they stand in signoff/pending. One run of the flow takes about 40 minutes of CPU (about 30 minutes of wall time on 2 threads, 20 of them in detailed routing), and a planted fault in the flow would take as much again. CI on a 2-core machine has no room for that (signoff/pending, ci_cpu_budget), so the flow runs outside CI and its planted fault is not built.

![Routed control logic, metal 1 to 7](flow_layout.png)
