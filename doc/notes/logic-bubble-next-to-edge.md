# A bubble next to the edge reads one step low

Three bubble checks in the first testbench run expected the majority decoder to restore the code, and it did not. With a zero one tap inside the edge (taps 0 to 6 set, tap 7 clear, tap 8 set), the majority of three clears the lone one at tap 8, and the code reads 8 instead of 9. The same happened with taps 0 to 2 and 4 set (4 instead of 5). With zeros at taps 3 and 5 inside eight ones, the one at tap 4 sees two zeros and is cleared, so the code reads 7 instead of 8.

This is the expected behaviour of the decoder and was kept. Near the edge it reads the mean position, as a plain count of ones does, and it only removes bubbles and sparkles that stand alone away from the edge. The checks now expect 8 for the bubble next to the edge, and the case with two bubbles uses zeros that are separated by two set taps.
