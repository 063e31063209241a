# Icarus runs once in an ngspice process

The first model deck had two d_cosim instances on Icarus, one for lawtick_ctrl and one for the divider and gate. The second printed "This VVP simulation has already run and can not be reused" and ngspice crashed with a segmentation fault. The Icarus shim loads one simulation per process.

model/lawtick_model_cosim.sv now holds the logic's wrapper and the divider and gate as one module with one input and one output vector, and the divider's DIV clocks the logic's counter inside it.
