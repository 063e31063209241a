# Divider with doubled wire load: the clock it must count

## Symptom

With every wire load doubled, the divider bench at ss counted 1 wrong period at its fast clock of 7.6 GHz and none at 3.0 GHz (make wireload, commit 0852181). The row divider_count then failed at ss in the wire-load report.

## Cause

The divider bench clocks its fast run at a fixed 7.6 GHz, which stands above the DCO's top band at every corner. The row asks for every ratio to count right when the divider is clocked by the DCO in its top band with the fine DAC at full scale. At ss the doubled-load DCO run measures that top band at 3.8445 GHz (f_max_ghz, `make wireload CORNERS=ss BENCHES=dco LOOP=no REPORT=no`, commit 51531f6, from the schematic), so 7.6 GHz is about twice the clock that the divider must count there. The miss at 7.6 GHz is a margin beyond the need, not a failure of the row.

## Fix

The wire-load runs now take the divider's fast clock from the doubled DCO run at the same corner (scripts/wireload_runs.tcl passes `--fast` with f_max_ghz of CORNER/dco.log). The run fails when that log is missing, unfinished, failed or has no top band. The sign-off bench keeps its fixed 7.6 GHz and refuses the option under signoff.

At ss with doubled load and the fast clock at 3.8445 GHz, the divider counted every ratio right at both clocks (count_errors = 0, `make wireload CORNERS=ss BENCHES=divider LOOP=no REPORT=no`, commit d3cad2b, schematic, 124 s of CPU).

## Margin above the top band

`tclsh scripts/wireload_divider.tcl ss GHZ ...` runs the fast clock alone with doubled load. On commit 93c89e4 at ss:

| Clock | Above the top band | Wrong periods |
|---|---|---|
| 4.4 GHz | +14 % | 0 |
| 5.2 GHz | +35 % | 0 |
| 6.0 GHz | +56 % | 0 |
| 6.4 GHz | +66 % | 0 |
| 6.8 GHz | +77 % | 0 |
| 7.0 GHz | +82 % | 2 |
| 7.2 GHz | +87 % | 2 |
| 7.6 GHz | +98 % | 2 |

The divider counts right up to 6.8 GHz at ss with doubled load, 77 % above its top band there. Each clock took 33 to 66 s of CPU. The wire-load report shows the same table from these logs.
