# Jitter attempts

The jitter row reads `model.rj_ps`, against the specification's limit of 8 ps and its stretch of 6 ps. Every figure here is a model figure (an estimate from device noise and simulated sensitivities, each source measured on the schematic netlists with wire load at its corner), printed by the model bench. None comes from an extracted layout.

## Attempt 0, counted in full, before any circuit change

### What was counted

Two sources had been left out of the row. The charging current's line took dI/I alone, while VREF's own noise on the comparator's threshold appeared in no line, because the comparator runs hold VREF with an ideal source. The line now reads (1 - Td f) (dI/I - dVREF/VREF) from one .noise deck that loads VREF with the ddlc as the DCO does (doc/noise.md). The row also read the sum of independent terms, although the quantised loop's own simulation of the same sources came out higher at ss. rj_ps is now the larger of the sum and a whole-loop simulation with every source, in which the fine code is rounded as the filter rounds it and the reference, divider and gate edges act too.

The cells are those of commit 99f050e, unchanged. The bench code is that of commit e8b7eca. You can repeat the runs with the commands below, after `make netlists`. Two corners ran at once, so ss and ff were given their own output folders.

| Corner | Command |
|---|---|
| tt | `signoff sim signoff/lawtick.toml model --corner tt` |
| ss | `signoff sim signoff/lawtick.toml model --corner ss --out build/signoff/attempt0_ss` |
| ff | `signoff sim signoff/lawtick.toml model --corner ff --out build/signoff/attempt0_ff` |

### Results

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, the row's figure | 7.06 ps | 8.52 ps | 6.10 ps |
| rj_sum_ps, sum of independent terms | 7.06 ps | 8.07 ps | 6.10 ps |
| rj_loop_sim_ps, whole quantised loop with every source | 6.47 ps | 8.52 ps | 6.10 ps |
| rj_loop_dco_sim_ps, quantised loop with the DCO's sources alone | 6.36 ps | 8.49 ps | 5.89 ps |
| rj_seed | 1 | 1 | 1 |
| rj_comparator_ps, comparator | 4.99 ps | 6.22 ps | 3.36 ps |
| rj_bias_ps, charging current and threshold | 4.53 ps | 4.18 ps | 4.76 ps |
| rj_reset_ps, capacitor reset | 1.68 ps | 2.08 ps | 1.43 ps |
| rj_tdc_ps, TDC | 1.06 ps | 2.09 ps | 0.45 ps |
| rj_fine_ps, fine code | 0.71 ps | 0.51 ps | 0.97 ps |
| rj_reference_ps, reference buffer | 0.063 ps | 0.073 ps | 0.056 ps |
| rj_divider_ps, divider | 0.007 ps | 0.010 ps | 0.005 ps |
| rj_gate_ps, output gate | 0.006 ps | 0.011 ps | 0.004 ps |
| rj_dco_ps, comparator, current and reset together | 6.94 ps | 7.78 ps | 6.00 ps |
| lock code of the cold start | band 11, fine 580 | band 20, fine 508 | band 6, fine 474 |
| Td fitted, and 1 - Td f at the lock code | 59.7 ps, 0.821 | 92.5 ps, 0.723 | 36.1 ps, 0.891 |
| Vn of the comparator | 0.439 mV | 0.513 mV | 0.314 mV |
| tau | 6.25 ps | 8.34 ps | 5.00 ps |
| row | met | missed | met |

The row is missed at ss by 0.52 ps, and the stretch row is missed at every corner. At ss the whole-loop simulation sets the figure, 0.45 ps above the sum. The quantised loop with the DCO's sources alone already gives 8.49 ps there, so the rounded fine code and the edges add little, and the excess over the sum comes from the TDC's codes, whose centre code is wide at ss against a tau of 8.34 ps. At tt the sum is the larger, and at ff the two agree within 0.01 ps (6.095 and 6.103 ps). The charging current's line rose from 3.82 to 4.53 ps at tt, from 3.25 to 4.18 ps at ss and from 4.21 to 4.76 ps at ff against the sign-off run of commit 3463c8a, and leads at ff, with VREF's threshold noise counted and the delay factor (1 - Td f) applied to both dI/I and dVREF/VREF. Without that factor, which the earlier budget left out, the line would be 1/0.821, 1/0.723 and 1/0.891 times higher at tt, ss and ff.
