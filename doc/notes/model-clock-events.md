# The divider's clock sets the model's run time

A model run with the clock into d_cosim took about 85 us of CPU a time point, against about 28 us for the oscillator and bridges alone, and the event outputs added about a third more time points. Every CK edge wakes the Icarus simulation in its own thread, which costs system time as well, so a cold start of 12 us took about 55 s.

The sequence of cold start and ratio changes keeps the clock at a twentieth of the DCO period, because the divider and gate need it there. Runs that read only the loop (the phase step and the drifts) leave the divider and gate without a clock and set the oscillator's steps to 0, which lifts its bound on the step. The lead and the TDC bits are exact at any step, because the phases are integrated exactly between code changes. A Verilator build of the divider and gate was tried and hung at the start of the run, so it was left.
