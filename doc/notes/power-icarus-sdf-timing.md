# Icarus cannot run the netlist with SDF delays

A timed gate-level run was tried so that glitches inside a reference cycle would count as activity. OpenSTA wrote the SDF with write_sdf from the typical-corner libraries, and the netlist was compiled with iverilog -gspecify and annotated with $sdf_annotate. Icarus 13 rejected the file as written: it needs -ginterconnect for the INTERCONNECT entries, has no value for the min::max VOLTAGE and TEMPERATURE lines, cannot parse COND on IOPATH, and stops at a CELL block whose ABSOLUTE is empty. After those entries were removed or rewritten, the outputs of the netlist were unknown on every cycle, even with the flip-flops left out of the SDF. The same compile without $sdf_annotate matched the RTL.

The power run therefore simulates the cell models without delays. Activity counts the settled value of each net once per cycle, and glitch power in the adders and multipliers is not included.
