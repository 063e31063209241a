# TDC: odd codes narrower than even ones

## Symptom

The sampling latch of the TDC removed the paired switching of adjacent taps, but odd codes still read narrower than even ones. bench/tdc_codes_tb.tcl, which steps the lead of DIV over CKREF by 1 ps a reference cycle over codes 4 to 12, gave these widths on the cells of commit 99f050e (schematic netlists with wire load).

| Corner | Run | tau | Odd codes | Even codes | Widest and narrowest, share of tau |
|---|---|---|---|---|---|
| tt | `tclsh bench/tdc_codes_tb.tcl tt` | 6.44 ps | 5.0 ps | 7.0 to 8.0 ps | 124.1 and 77.6 % |
| ss | `signoff sim signoff/lawtick.toml tdc_codes --corner ss` | 8.89 ps | 6.0 to 7.0 ps | 11.0 ps | 123.8 and 67.4 % |

At ss the narrowest code is outside the 30 % of tau that the loop needs near the lock code.

## Cause

The line is even at the level that the samplers judge. A scratch deck of the whole TDC with one DIV edge at tt gave tap crossings of MID spaced 6.18 to 6.21 ps after a falling tap and 6.04 to 6.26 ps after a rising one, up to the sampling instant. MID sits at 0.337 V at tt and 0.326 V at ss, the switching point of the stage, so it does not tilt one direction against the other.

The residue comes from the order in which the two devices of each pass gate close. Each sampler made its own CKN from SAMPLE with a one-fin inverter, so the PMOS of the pass gate closed as SAMPLE rose and the NMOS one inverter delay later. While only the NMOS conducts, a falling input keeps its gate drive and goes on charging the held node, and a rising input loses it. Falling taps (odd bits) were thus sampled later than rising taps (even bits). Every odd code ends on an odd bit, so it lost that difference and each even code gained it.

A scratch deck of one sampler, with its tap driven through four line stages and SAMPLE from the driver of the TDC, found how early a tap must cross MID to be read as passed. The difference between a rising and a falling tap does not depend on which input the tap goes to, which rules out an offset of the latch.

| Sampler (ss unless noted) | Rising tap | Falling tap |
|---|---|---|
| as drawn, tt, tap on INP and on INN | 3.51 and 3.47 ps | 3.27 and 3.01 ps |
| as drawn, tap on INP and on INN | 4.57 and 4.53 ps | 3.25 and 3.13 ps |
| NMOS gate from SAMPLE_N, one stage early | 7.91 ps | 9.43 ps |
| NMOS only, gate from SAMPLE_N | 16.10 ps | 11.78 ps |
| PMOS gate through an always-on pass gate inside the sampler | 3.57 ps | 2.66 ps |
| sampler's CKN inverter of three fins | 5.06 ps | 3.90 ps |

Moving the NMOS gate one stage early reverses the sign, and an NMOS alone makes it three times larger. In the TDC the SAMPLE driver carries all 16 samplers against one here, and the difference there was larger (about 1.5 ps at tt from the code widths, against 0.35 ps here).

## Fix

The TDC now drives CKN of every sampler from SAMPLE_B, which falls as SAMPLE rises, and the sampler's own inverter is removed. SAMPLE_B comes from DELAY8 through an always-on pass gate of two fins and six parallel stages, so it passes the same number of stages as SAMPLE, whose path holds the two SAMPLE_N stages. The headers of the latch are on SAMPLE_B, so both clocks carry the same load.

Short sweeps over codes 7 to 9 at ss (scratch copies of the bench with the variant cells) compared the two ways of aligning the pass gates.

| Variant at ss | Codes 7, 8 and 9 |
|---|---|
| PMOS gate through an always-on pass gate inside each sampler | 6.0, 11.0 and 6.0 ps |
| SAMPLE_B from the TDC, as built | 8.0, 9.0 and 8.0 ps |

The pass gate inside each sampler only delays CK to a weak CKN, and it did not help. The results of the built cells at every corner are in the TDC design page.

## Relock at ff in the model

With this TDC the model bench at ff found no relock after the change to N = 6 (relock_time 21 us, the end of its run) in the sign-off run of commit f27cbd2, so the TDC was taken out in commit d865fa9. It came back in commit d85b5fa, and the failure came back with it: `signoff sim signoff/lawtick.toml model --corner ff` on commit d85b5fa read relock_time 21 us, and the model's TDC sweep read tau 4.24 ps with code 8 at a lead of -2.33 ps.

The TDC was not at fault. The sweep placed its DIV edges at leads of -22.5 to +22.5 ps at the sources and read the lead at the TDC pins. DIV comes through the divider's output stage, and at ff the refbuf is faster than the sweep allows for, so the leads at the pins ran from -42.0 to +3.0 ps. The window held codes 0 to 9 instead of being centred on code 8, and the line through codes 1 to 9 gave tau 4.24 ps, where the tdc_codes bench reads 4.78 ps over codes 4 to 12. The model's G at 3.0 GHz came out 14 % high (0.3765 against 0.3300), and the loop at N = 6, where G is largest, did not settle within the run.

The sweep now runs a coarse pass of four edges 15 ps apart first. A line through them gives the lead of code 8 and the skew from sources to pins, and the ten 5 ps steps are centred on that lead. The fit takes every code read inside the window, from both passes, because a line through one 5 ps grid alone read tau 7 % low at tt, where the grid beats with the 6.3 ps codes. The sweep fails if the fitted code 8 lies more than one step from the middle of its window. The points at ff, from a driver that calls model::measure_tdc in a scratch folder (lead in ps at the pins, then code):

| Sweep | Points |
|---|---|
| before, commit d85b5fa | -42.0 0, -37.0 0, -32.0 1, -27.0 2, -22.0 3, -17.0 5, -12.0 6, -7.0 7, -2.0 8, 3.0 9 |
| coarse pass, commit fe6cafc | -24.5 3, -9.6 6, 5.5 9, 20.5 12 |
| window, commit fe6cafc | -22.0 3, -17.0 5, -12.0 6, -7.0 7, -2.0 8, 3.0 9, 8.0 10, 13.0 11, 18.0 12, 23.1 13 |

With the centred window the model bench at ff (`signoff sim signoff/lawtick.toml model --corner ff`, commit fe6cafc) read tau 4.84 ps, G 0.3300 and relock_time 11.10 us, and every row of the bench was met at tt, ss and ff except jitter_stretch, a stretch goal missed at every corner as before. The figures by corner are in the TDC design page. The two passes take about 30 s more CPU than the single sweep at each corner (block_cpu_s 133.6 s against 99.4 s at ff).

## Limits

The widths are known to 1 ps, the step of the sweep, which is 21 % of tau at ff. The matching pass gate tracks the two SAMPLE_N stages over the three corners, and it was not checked under mismatch.

The whole loop at ss with SAMPLE_B (`signoff sim signoff/lawtick.toml tworun --corner ss`, commit e105891, 2070 s of bench CPU) met every lock row, but model_agreement read 21.94 % against its limit of 20 %. Most of that gap came from CKREF, which the loop decks left unloaded while the sweep loaded it (notes/model-agreement.md, attempt 5). The tworun figures on the present cells and sweep are in attempt 6 of that note.
