# Reset low from time zero leaves the filter unknown

In the first testbench run, fine was unknown while rst_n was low, and both reset checks failed. The testbench declared rst_n with an initial value of 0, so the signal never changed and the flops, which wait for the falling edge of rst_n, never ran their reset branch. The run flag stayed unknown and so did the mux that puts the preset on fine.

The testbench now starts with rst_n high and drives it low 1 ps later. In d_cosim the Icarus shim drives every input from high impedance to 0 at the start of the run, which is a falling edge, so a deck that holds the reset low from time zero resets the filter (the smoke run reads the preset in reset). A wrapper or testbench of your own must give the reset an edge in the same way.
