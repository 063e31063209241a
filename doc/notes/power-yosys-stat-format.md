# Yosys prints a large area in exponent form

The driver failed with "no cell count" on the first synthesis of lawtick_ctrl although the netlist was complete. Yosys's stat printed the line as `8819 1.11E+03 cells`, with the area of the module in exponent form once it passed 1000 um², and the pattern expected a plain decimal area.

The cell count is now read with any second field, and the area from the line "Chip area for module", which keeps its decimals.
