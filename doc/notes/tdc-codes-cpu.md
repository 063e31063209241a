# TDC code bench: CPU spent on idle reference cycles

## Symptom

The tdc_codes bench took 299 / 406 / 227 s of CPU at tt / ss / ff in the sign-off run of `.ci/run` on commit 87ff660, 932 s of CI's budget. Its sweep ran 78 / 106 / 60 reference cycles of 0.6 ns, 25,603 / 34,641 / 19,792 time points.

## Cause

Three things cost time that the figures do not need.

- The step is held at 2 ps, so the CPU goes with the simulated time, and most of each 0.6 ns cycle was idle. At ss the samplers have decided about 150 ps after CKREF rises, and the TDC is quiet again about 250 ps later.
- The lead window ran over 6 stages either way of zero (12 stages), because the bench did not know where code 8 sits. Codes 3 to 13, which the widths of codes 4 to 12 need, span 10 stages.
- Each deck found its operating point only after direct Newton, dynamic gmin stepping and true gmin stepping had failed, about 2,700 Newton iterations and 8 to 12 s a deck, before source stepping converged in about 200 (a rerun of the calibration deck at ss).

## Fix

The calibration deck now also measures the delay from CKREF to SAMPLE and the delays from DIV to the taps that decide codes 4 and 13 (LINE5 and LINE14). A tap is read as passed when it crosses about one stage before SAMPLE rises, so the window runs from the boundary of code 4 to that of code 13 with a third of a stage to spare at each end (bench/lib/tdc_codes.tcl, tdc_codes::window). These predictions came within 0.7 ps of the boundaries read at tt and ss, and within 1.5 ps at ff.

Each cycle is then as short as the TDC allows (tdc_codes::cycles). CKREF stays high for six stages past SAMPLE, so that the samplers resolve and the retime flops take the bits. The next DIV edge comes eight stages after SAMPLE falls, because the sampler pass gates kick the taps as they reopen. With 50 % duty cycles of 0.3 ns at ss, the DIV edges of the largest leads ran into that kick 14 ps after it, and the late taps crossed MID up to 0.9 ps early. The cycle before a lead is therefore the CKREF high time, the SAMPLE delay, eight stages and the lead, but never less than the high time plus the 100 ps REF_IN edge and 10 ps, which sets every cycle at ff. DIV falls two stages after SAMPLE rises, which gives the line the longest rest before its next edge.

Both decks set `.options noopiter gminsteps=0` and go straight to source stepping. The operating point is the same within 7 uV on every node at ss. The calibration ends 300 ps after its DIV edge and the deck starts its edges at 0.1 ns in place of 0.5 ns.

## Settling at ss

A scratch copy of the bench at ss that saved the internal nodes (the ss cycles of commit 71fcb38, leads -40 to 40 ps in 8 ps steps) gave these margins in every cycle.

| Figure | New cycles | 0.6 ns cycles |
|---|---|---|
| SAMPLE falling to the next DIV edge | 69 ps | 164 to 244 ps |
| sampler outputs within 10 % of the rail before RETIME_CK rises | 27 to 51 ps | 172 to 204 ps |
| TDC bits within 10 % of the rail before they are read | 92 to 172 ps | 267 to 330 ps |
| LINE17 quiet before SAMPLE rises | 150 ps or more | 240 ps or more |
| MID at SAMPLE rising, from its level at rest | 6.0 to 7.1 mV | 6.0 to 6.7 mV |

The taps near the sampling instant crossed MID 0.04 to 0.19 ps earlier than with 0.6 ns cycles, and SAMPLE moved by less than 0.03 ps. A scratch sweep of the lead in 0.2 ps steps at ss placed the boundary of code 4 between -37.9 and -37.7 ps with 0.6 ns cycles, and between -38.1 and -37.9 ps with the new cycles after a cycle that read code 3, as in the sweep. After a cycle that read code 4, the lead of -37.9 ps read code 3, so with the short cycles a decision also depends on the one before by up to about 0.2 ps, which the 0.6 ns cycles did not show. The boundaries therefore move by up to about 0.2 ps, which is well below the 1 ps step of the sweep but not below a tenth of it.

## Result

`signoff sim signoff/lawtick.toml tdc_codes --corner X` on commit 336b56f took 143 / 250 / 120 s of CPU at tt / ss / ff (513 s against 932 s) and 33,805 time points against 82,715, with other simulations on the machine. Both decks of every corner took source stepping at once. The figures by corner are in the TDC design page (section TDC code bench). A rerun of the old bench at tt beside these runs took 341 s against 143 s for the new one, and at the sign-off run's 3.4 ms a Newton iteration the new bench would take about 425 s over the three corners. The cycles cannot be made much shorter without moving the boundaries further (see above), and the step stays at 2 ps. Where a boundary lies within about 0.2 ps of a lead of the grid, that shift moves it across the lead and changes two widths by one step (1 ps). That happened at one boundary at ss and at two at tt, so width_max_pct and width_min_pct moved by more than 1 % of tau there, while every other width held within 0.12 ps.
