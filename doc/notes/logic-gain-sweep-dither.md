# G read off when the sweeps start at the same point

In the first cold start of the logic bench at tt (N = 12), G was read as 0.194 against 0.186, 4.5 % high and close to the 5 % limit. The ten sweeps read almost the same four boundary codes every time (7, 5, 14, 12 and 8, 11, 3, 6). After re-centring, the loop leaves the phase at nearly the same place inside code 8, so each sweep repeated the same quantisation error and the sum did not average it away.

A first fix started each pair of sweeps after 0 to 3 cycles at half the sweep step. Once the plant's TDC had odd codes narrower than even ones (as the TDC bench's 1 ps sweeps show), 72 lock points across a band read G up to 6.5 % off at ss, and at ff with N = 6 one read 24 % low. There G is about 0.75, so each dither cycle moved the phase by 0.75 steps or more, the start went as far as 5 steps from the centre, and most sweeps saturated and were discarded.

At ss the estimate from the nominal tau is 1.4 times too high, so the sweeps there spanned only 4.6 steps. Sizing the sweeps again from the G of the first four kept sweeps still left G up to 4.9 % off over the 72 lock points, now a spread of quantisation over 224 steps. Each sweep now starts at one of eight points a quarter step apart, from −0.875 to +0.875 steps about the re-centred phase, reached by whole cycles at one fine code (at most 4 cycles a quarter step). Centring the dither leaves room for sweeps of 8 steps once resized, and the measurement gathers 288 steps. Over the same 72 lock points G is now read within 3.2 %, and the measurement takes 700 to 1300 cycles.
