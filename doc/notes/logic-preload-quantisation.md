# Preload 11 codes off from the two-point count

In the first cold start of the logic bench at tt (N = 12), the integrator was preloaded with fine code 568 against 579.3. At N = 12 one count over 256 reference cycles is 11.7 MHz, and the slope between fine codes 320 and 704 was only about 29 counts, so one count in the low point moved the extrapolated code by 13 codes. The count was also read one cycle after its window closed, because the decision step used the live difference of the synchronised counter instead of the value at the window's end.

Every count is now latched at the end of its window. The preload comes from a line through three counts (fine 320, 512 and 704, the one at 512 being the kept band's count from band search), whose mean sits at mid-code with a third of the quantisation of one count, and the slope still comes from the two outer points. The preload at tt is now 576, 3 codes off, with no extra count.
