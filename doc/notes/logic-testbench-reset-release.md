# Reset released before a rising edge with a stale code

The first random comparison against the fixed-point model found 8 mismatches of one code, one after each of the 8 resets. The testbench released reset a quarter period after a falling edge, so a rising edge came before the next driven code. The filter updated on that edge from the previous code while the model still started from the preset.

The testbench now pulses reset after a rising edge and releases it before the falling edge, so the first rising edge after release reads the first code that the test drives. A loop deck has the same hazard: the first rising edge after release uses the code retimed on the falling edge before it, so release reset only once the TDC code is valid.
