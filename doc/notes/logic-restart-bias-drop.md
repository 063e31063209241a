# BIAS_EN dropped for one cycle on a restart

A restart went from the stop state to the off state and left it on the next edge, because enable was still set. BIAS_EN, which is high in every state but off, fell for one reference cycle. In vref_bias at tt that drop took the timer node from 0.700 to 0.296 V, and the unit current was still 0.82 % high after the 1 us bias wait, so band search counted a drifting frequency. A new ratio written in calibration failure took the same path.

A restart, a change of mode while enabled, and a new ratio in calibration failure now go from the stop state (or from the failure) straight to the bias wait, and BIAS_EN stays high. The logic bench checks BIAS_EN on every restart and mode change. On a copy of the logic that still went through the off state, 12 of those checks failed.
