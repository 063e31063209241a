# Cell pins need the VCD one level below the netlist

With the replay dumping only the netlist's own scope ($dumpvars(1, dut)), OpenSTA found no activity on 97 % of the pins of lawtick_ctrl, although every net of the flat netlist was in the VCD. read_vcd annotates the pins of each cell instance from the variables of that instance's scope, and the ports from the top scope, so the nets alone annotate only the ports.

The testbench dumps two levels ($dumpvars(2, dut)), which takes in the pins of every cell. The patch tests/faults/power_vcd_top_only.patch puts the single level back, and the driver must then fail for missing activity.
