# DCO and bias

The DCO is a double-capacitor relaxation oscillator after Flynn and Lidholm (A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). One charging current from a current DAC passes a cascode and is steered in turn into one of two grounded timing capacitors, while the other capacitor is held at ground. A double-differential latching comparator (DDLC) compares each capacitor with VREF and flips the steering when the charging one reaches it. Because one current serves both capacitors, source mismatch cannot skew the duty cycle (section VII of the same paper). The DAC has coarse bands and a fine DAC at a small, fixed step, after Xu et al. (An Extended Frequency Range CMOS Voltage-Controlled Oscillator, section II.E), which keeps the fine gain low. The fine DAC spans about seven bands, so that after band search the loop keeps enough fine range on both sides to follow temperature and supply.

With the switching delay Td per cycle, the frequency is

f_actual = f_ideal / (1 + Td f_ideal), with f_ideal = I / (2 C VREF).

vref_bias forces VREF across Rb, and the DAC mirrors VREF/Rb. I is then a multiple of VREF/Rb, so f_ideal depends on the product of Rb and C and not on VDD or the thresholds, to first order.

## Ports

| Cell | Ports, in order |
|---|---|
| dco (spice/dco.sp) | BAND4 ... BAND0 FINE9 ... FINE0 DCO_EN VBP VREF CK VDD VSS |
| vref_bias | BIAS_EN VREF VBP VDD VSS |
| idac | BAND4 ... BAND0 FINE9 ... FINE0 VBP IOUT VDD VSS |
| dco_core | IOUT S R DCO_EN CK V1 V2 VDD VSS |
| ddlc | V1 V2 VREF S R EN VBP VDD VSS |

The code inputs and the enables are active high with full-swing levels. CK drives the divider and the output gate. BIAS_EN low turns off the ladder and the amplifier, pulls VBP to VDD and lets VREF rise to VDD. DCO_EN low discharges both capacitors, forces the latch so that C1 charges first, and holds CK low.

## Operation

In dco_core, the DAC current enters a PMOS cascode (NCAS) whose gate is at VSS and whose drain is the steering node. NMOS switches connect the steering node to C1 (gate R) or C2 (gate S). NMOS resets discharge C1 while S is high and C2 while R is high. Each timing capacitor is 60 fF times cap_factor. The DDLC inputs, switches and wiring add about 6 fF at tt, which the DCO bench measures as part of C.

In the ddlc, each capacitor has its own comparator: a PMOS pair against VREF with a 200 uA tail, an NMOS mirror load and a one-fin regeneration device. The comparator outputs (X1, X2) set and reset a cross-coupled latch directly. When V1 reaches VREF, X1 pulls QB low, so S rises and steers the current into C2 and resets C1. The latch holds the state once C1 is reset and X1 falls again. S and R are the latch nodes buffered by one inverter each.

The latch pulls one node low at once and the other rises about 5 ps later, so S stays high about 5 ps longer than R. The first inverter of the CK buffer has a long, weak NMOS that delays the rising CK edge by about the same time (doc/notes/dco-clock-duty.md).

The idac adds a base of 6 units, 5 binary band bits (1 to 16 units) and a 10-bit fine DAC of 1023 LSB, where one LSB is a 141st of a unit, so the fine range is about 7.2 units. A unit is one fin at VBP. Every band source has a series PMOS switch of the same size, and the base has an always-on one, so that every unit sees the same drop.

The fine DAC is segmented. FINE5 to FINE0 switch binary sources of 1 to 32 LSB, and FINE9 to FINE6 turn on 0 to 15 unary cells of 64 LSB in thermometer order. The decoder makes row signals from FINE9 and FINE8 and column signals from FINE7 and FINE6 (row j is on when FINE[9:8] is at least j), each as its complement by one static gate and then inverted. Unary cell 4r + c has its own gate, which pulls the cell's switch low when row r + 1 is on, or when row r and column c are. The cells of column 0 take the row complement directly.

Every fine source is one fin per LSB at 5.12 um, biased from its own diode (VBPF). That diode is a bank of 141 such fins, fed with one unit through an NMOS mirror (16 to 1, at 640 nm) from 16 units at VBP, so one fine fin carries a 141st of a unit (about 41 nA at tt) and the LSB follows the band unit over the corners. The long fins work near moderate inversion, where the stated threshold spread gives about 1.5 % current sigma a fin at tt, against 53 % for the single 40 nm fin of the first cut. Each fine source always conducts, and a pair of equal PMOS switches steers it to IOUT or to VSS: NFW and NFD for the binary bits, NUW and NUD for the unary cells, the dump switch's gate driven by the complement of the output switch's. In the dump state the switch, with its gate at VSS, holds the source's drain about a threshold above ground, near IOUT's own level, so the source stays saturated whatever the code, and a code change moves little charge into IOUT or onto VBPF (doc/notes/dac-switching-glitch.md). Every output switch carries 8 LSB for each fin of 20 nm (bit 5 4 fins, bit 4 2 fins and bit 3 one fin at 20 nm, bits 2 to 0 one fin at 40, 80 and 160 nm, a unary cell 8 fins at 20 nm), so every source sees the same drop, which matters at ss, where a source has only about 190 mV across it (doc/notes/dac-switch-drop.md). The dump switches have one fin, at 40 nm for bit 5 and doubled in length for each bit below, and two fins at 40 nm in a unary cell. An off output switch, with its source near IOUT's level, leaks under 1 fA at tt (a DC operating point at band 11 with IOUT held at 0.35 V; doc/notes/dac-switch-leakage.md tells of the earlier switch, which leaked from near VDD).

vref_bias divides VDD by 3/8 with a 70 kOhm ladder (10 uA) onto 2 pF. A PMOS-input amplifier drives VBP so that a 4-fin PMOS forces VREF across Rb (10.2 kOhm times res_factor). A 1 pF capacitor on VBP sets the dominant pole. The ratio 3/8 is kept because the comparator tails stay in saturation at ss, 0.665 V and -40 C (doc/notes/dco-tail-headroom.md).

## Band plan

All figures in this table are ideal frequencies at tt, from bench/dco_tb.tcl tt.

| Item | Value |
|---|---|
| Bands | 32, one unit apart |
| Band spacing | 0.158 GHz (mean over the 32 bands), 0.150 to 0.166 GHz |
| Fine range (fine 0 to 1023) | 1.26 GHz at band 0 to 1.80 GHz at band 31 |
| Fine range in band spacings | 7.6 at band 0 to 11.8 at band 31 |
| Fine LSB | a 141st of a unit, 40.8 nA with the drain at 0.45 V |
| Lowest band, fine 0 | 1.008 GHz |
| Top band, fine 1023 | 7.709 GHz |

The fine range is 7.2 units of current with the DAC's drain held at 0.45 V. In the DCO it spans more band spacings at the top, because the band units, single fins at the minimum length, lose current as the cascode's source rises with the total current, while the long fine fins hold theirs. The DCO bench measures every band at both fine ends. The overlap of adjacent bands is the specification's band_overlap row.

## Drift after lock

bench/dco_drift_tb.tcl chooses the band at 25 C and 0.70 V for each process corner (with that corner's passives), locks the fine code to 3.0 GHz there and then finds the code that each temperature and supply extreme needs. Figures are from the schematic netlists.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock code at 25 C and 0.70 V | 11, 483 | 17, 523 | 6, 475 |
| Kdco at the lock code | 0.936 MHz | 0.709 MHz | 1.259 MHz |
| reach down, up | 483, 540 | 523, 500 | 475, 548 |
| codes needed at -40 C, 0.665 V | +48.5 | +33.1 | +45.5 |
| codes needed at -40 C, 0.735 V | -91.6 | -161.3 | -56.6 |
| codes needed at 125 C, 0.665 V | +78.4 | +189.4 | +31.4 |
| codes needed at 125 C, 0.735 V | -77.1 | -55.2 | -73.0 |
| swing between extremes | 169.9 | 350.7 | 118.5 |
| least margin to a rail | 391 | 311 | 402 |
| run | bench/dco_drift_tb.tcl tt | bench/dco_drift_tb.tcl ss | bench/dco_drift_tb.tcl ff |

Supply moves the frequency more than temperature, and the slow corner most (about 2.4 % a 70 mV step at 125 C). A lock made at one extreme and carried to the opposite one needs at most the swing, 351 codes at ss, while band search leaves the lock code within about 86 codes of mid-code, so at least 75 codes stay in hand at every corner.

## Lock range

Band search keeps the band whose mid-code (512) lies nearest the target. Adjacent bands are 87 to 135 codes apart in the DCO, so the target lands within about 68 codes of mid-code, plus the count's resolution (11.7 MHz, 18 codes at ss). Temperature and supply then move the code by up to the swing above in either direction, because lock can start at either extreme. Lock can therefore reach codes from about 512 - 86 - 351 = 75 to 949 at ss (256 to 768 at tt), and bench/dac_dnl_tb.tcl checks the step into every code from 64 to 960, which takes in every unary carry from 64 to 960.

## Sizes

Each device has its reason beside it in the schematic. The main ones are:

| Device | Size | Reason |
|---|---|---|
| Timing capacitors C1, C2 | 60 fF each, times cap_factor | top band near 200 uA at tt |
| Comparator tails NT1, NT2 | 200 fins, 200 uA | 1 uA a fin, weak inversion, so the tail saturates with about 0.1 V |
| Comparator inputs NI, NR | 96 fins | low source-gate voltage for tail headroom |
| Comparator loads NA, NS | 24 fins | keep the input device out of triode at ss, 125 C |
| Latch PMOS and NMOS | 4 and 2 fins | latch delay near 5 ps |
| Set and reset NSET, NRST | 12 fins | overpower the latch from X near 0.4 V |
| Switch drivers | 8 + 8 fins | 56 fins of switch gates |
| Cascode NCAS | 40 fins, gate at VSS | the DAC stays 0.25 V or more below VDD at the top band |
| Steering switches NST | 24 fins | about 60 mV drop at 200 uA |
| Reset switches ND | 32 fins | reset time constant under 20 ps at ss |
| DAC base, band bits | 6, 1 to 16 fins at VBP | one unit a band |
| DAC fine binary bits | 1 to 32 fins at VBPF, L = 5.12 um | one fin an LSB, about 1.5 % current sigma a fin |
| DAC fine unary cells | 15 cells of 64 fins at VBPF, L = 5.12 um | the DNL at a unary carry involves 127 fins |
| Fine bias diode NFB4 | 141 fins, L = 5.12 um | one unit into 141 fins, so an LSB is a 141st of a unit |
| Fine bias mirror NFB1, NFB2, NFB3 | 16 fins at VBP, NMOS 256 and 16 fins at 640 nm | keeps the spread of the fine range near 12 % over 32 seeds |
| Fine output switches | unary 8 fins, 20 nm; bit 5 to bit 0 4, 2, 1 fins at 20 nm, then 1 fin at 40, 80, 160 nm | 8 LSB a fin of 20 nm: the same drop for every source |
| Fine dump switches | unary 2 fins, 40 nm; bit 5 to bit 0 1 fin, 40 nm to 1.28 um | hold an off source near IOUT's level, in saturation |
| Ladder | 43.75 and 26.25 kOhm, 2 pF | 10 uA, 33 ns |
| Rb | 10.2 kOhm | band spacing of 0.16 GHz ideal at tt |

## Results at tt

Every figure comes from the schematic netlists with wire load, at tt.

| Figure | Value | Run |
|---|---|---|
| lowest band, fine 0 | 1.0010 GHz | bench/dco_tb.tcl tt |
| top band, fine 1023 | 5.5910 GHz | bench/dco_tb.tcl tt |
| least overlap of adjacent bands | 87.1 % of the narrower band | bench/dco_tb.tcl tt |
| band that holds 3.0 GHz nearest mid-code | 11, fine 493.2 (48 % of the range) | bench/dco_tb.tcl tt |
| Kdco near 3.0 GHz | 0.934 MHz a code | bench/dco_tb.tcl tt |
| Td fitted over all 67 runs | 41.8 ps | bench/dco_tb.tcl tt |
| Td at 3.0 GHz | 43.5 ps | bench/dco_tb.tcl tt |
| timing capacitance with parasitics | 64.7 fF | bench/dco_tb.tcl tt |
| CK duty at 3.0 GHz | 49.75 % | bench/dco_tb.tcl tt |
| CK duty over all bands | 49.51 to 49.96 % | bench/dco_tb.tcl tt |
| supply power of DCO and bias at 3.0 GHz | 0.572 mW | bench/dco_tb.tcl tt |
| CK with DCO_EN low for 1 ns | 0.0 mV | bench/dco_tb.tcl tt |
| comparator tail VSD at the switching point | 158 mV | bench/dco_tb.tcl tt |
| VREF | 264.5 mV (0.378 VDD) | bench/vref_tb.tcl tt |
| VBP | 317.3 mV | bench/vref_tb.tcl tt |
| unit current, drain at 0.45 V | 5.77 uA | bench/vref_tb.tcl tt |
| settling from BIAS_EN to 1 % | 0.18 us | bench/vref_tb.tcl tt |
| bias supply power | 28.4 uW | bench/vref_tb.tcl tt |

## Fine DAC under mismatch

Figures from bench/dac_dnl_tb.tcl, 32 seeds each, over the codes 64 to 960, with the LSB of each seed from its own end points (schematic netlists, idac at band 14, drain at 0.45 V), run by hand on the steered DAC with equal switch drops. The CI run's own figures are in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| most negative DNL (seed, code) | -0.550 LSB (17, 960) | -0.385 LSB (17, 960) | -0.721 LSB (17, 960) |
| most positive DNL (seed, code) | +0.609 LSB (21, 768) | +0.432 LSB (21, 768) | +0.740 LSB (21, 768) |
| fine LSB over the seeds | 36.8 to 46.5 nA | 29.2 to 34.4 nA | 45.5 to 61.2 nA |
| worst step with vt_mismatch = 0 | -0.004 LSB | -0.003 LSB | -0.003 LSB |

The DAC stays monotonic at every code that lock can reach, with about 0.28 LSB in hand at ff. The worst steps are all at unary carries, where a cell of 64 fins replaces 63 binary fins. The DNL is widest at ff (-40 C), where the fine fins have the highest gm/I. The LSB spreads by about 12 % either way over the seeds, mostly from the fine bias mirror, against 23 to 62 nA in the 8-bit cut. Before the output switches were sized for equal drops, the same seeds gave -0.780 LSB at ss from a systematic -0.22 LSB at every carry (doc/notes/dac-switch-drop.md).

## Other corners

| Figure | ss | ff | Run |
|---|---|---|---|
| lowest band, fine 0 | 0.790 GHz | 1.304 GHz | bench/dco_tb.tcl |
| top band, fine 1023 | 4.204 GHz | 7.352 GHz | bench/dco_tb.tcl |
| least overlap | 87.1 % | 87.0 % | bench/dco_tb.tcl |
| band and fine code for 3.0 GHz | 19, 488.6 | 5, 564.2 | bench/dco_tb.tcl |
| Kdco near 3.0 GHz | 0.653 MHz a code | 1.246 MHz a code | bench/dco_tb.tcl |
| Td fitted, and at 3.0 GHz | 57.9 and 62.4 ps | 30.4 and 27.1 ps | bench/dco_tb.tcl |
| CK duty at 3.0 GHz | 49.07 % | 50.15 % | bench/dco_tb.tcl |
| CK duty over all bands | 48.64 to 49.77 % | 50.05 to 50.27 % | bench/dco_tb.tcl |
| power at 3.0 GHz | 0.479 mW | 0.714 mW | bench/dco_tb.tcl |
| timing capacitance with parasitics | 69.4 fF | 59.5 fF | bench/dco_tb.tcl |
| comparator tail VSD at the switching point | 177 mV | 153 mV | bench/dco_tb.tcl |
| VREF, unit current | 251.7 mV, 4.56 uA | 277.5 mV, 7.22 uA | bench/vref_tb.tcl |
| settling to 1 % | 0.23 us | 0.14 us | bench/vref_tb.tcl |

The top band at ff runs at 7.35 GHz, so the divider must count there. At ss the top band reaches 4.20 GHz, 40 % above 3.0 GHz. The bench takes about 13 minutes of CPU at tt (12 at ss, 14 at ff), most of it in the idac's 172 transistors, which every time point evaluates although the code is static (doc/notes/dac-decoder-size.md).

## Testbenches

bench/dco_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). Each run starts from the operating point with the bias settled and DCO_EN low, and DCO_EN rises 50 ps later through a small inverter. The band and fine inputs also come from small inverters, and CK carries 3 fF and a minimum inverter. A run lasts about four periods after the first, with the largest step held at 2 ps. The frequency comes from the CK rising edges after the first period. The charging current is the cascode's drain current over those periods, and C is that current divided by the slope of V1 between 20 and 80 % of VREF. The bench measures both fine ends of all 32 bands, then the code nearest 3.0 GHz and 16 codes either side of it for Kdco. The top band runs with DCO_EN low for the first 1 ns to check that CK rests low. Td is the mean of 1/f_actual - 1/f_ideal over all runs, which is the least-squares fit of the relation above. A final operating point puts both comparator inputs at VREF and prints the tail's VSD and gds VSD / ID.

| Figure | Meaning |
|---|---|
| dco.f_min_ghz | band 0, fine 0 |
| dco.f_max_ghz | band 31, fine 1023 |
| dco.overlap_min_pct | least overlap of adjacent bands, share of the narrower band |
| dco.band_3ghz, dco.fine_3ghz, dco.position_3ghz_pct | band whose range holds 3.0 GHz nearest mid-code (512), and where |
| dco.kdco_mhz_per_code | fine gain near 3.0 GHz |
| dco.td_ps, dco.td_3ghz_ps | fitted Td, and Td at 3.0 GHz |
| dco.c_timing_ff | mean timing capacitance with parasitics |
| dco.duty_pct, dco.power_mw, dco.f_3ghz_ghz | at the code nearest 3.0 GHz |
| dco.ck_disabled_max_mv | highest CK level with DCO_EN low; the bench fails above 10 % of VDD |
| dco.tail_vsd_mv, dco.tail_gds_ratio | comparator tail headroom at the switching point |

bench/vref_tb.tcl loads vref_bias with the dco (held off) and with one DAC unit whose drain is at 0.45 V. BIAS_EN rises at 10 ns through 1 kOhm with a 0.5 ns edge. It prints VREF, VBP and the unit current at 0.6 us, the time from the BIAS_EN edge until VREF and the unit current stay within 1 % of their final values, the bias supply power, and VBP and the unit current before BIAS_EN rose. It takes about four minutes, most of it in the idac of the DCO that loads the bias.

bench/lib/dco.tcl also serves other benches. `dco::frequency DIR BAND FINE` runs one code at the current corner and returns the CK frequency in Hz. `dco::band_for FREQUENCY DIR` bisects the bands at mid-code 512 (6 or 7 runs) and returns the band whose mid-code frequency is nearest. tests/dco_test.tcl checks the measurements on signals with known answers.

bench/dco_drift_tb.tcl takes a process corner (tt, ss or ff) and keeps that corner's passives. At 25 C and 0.70 V it runs the band search for 3.0 GHz and finds the fine code of the target from mid-code and a code 128 away. It then runs that band and code at the four corners of -40 and 125 C and 0.665 and 0.735 V, and at each finds the code that would return to 3.0 GHz from a second code 128 away. It prints the codes needed against the reach on each side (the lock code down, 1023 less the code up), and fails when an extreme needs more than the reach. It is a make target rather than a sign-off bench, and takes about 18 runs.

bench/dac_dnl_tb.tcl measures the fine DAC's DNL under mismatch over 32 fixed seeds (1 to 32). Each seed is a deck of vref_bias and the idac at band 14 with IOUT held at 0.45 V, where the idac's devices draw their threshold shifts. Because the drain is held, the cells do not interact, so the bench takes operating points at codes 0 and 1023 only, reads every fine cell's output-switch current in both, and builds the output at each code from them (doc/notes/dac-dnl-operating-point.md). The LSB of each seed comes from its own end points, and the DNL is taken at every code from 64 to 960, the codes that lock can reach (see Lock range). It prints the lowest and highest DNL with the seed and code that gave them, and the spread of the LSB, and fails on a missing or garbled current or on cells that do not add up to the output. It takes about 35 s at tt.

| Figure | Meaning |
|---|---|
| dac_dnl.dnl_min_lsb, dnl_min_seed, dnl_min_code | most negative DNL over the seeds and codes, and where |
| dac_dnl.dnl_max_lsb, dnl_max_seed, dnl_max_code | most positive DNL, and where |
| dac_dnl.lsb_min_na, lsb_max_na | spread of the fine LSB over the seeds |

## Mismatch

Every transistor symbol writes `delvtrand={VTMC * agauss(0, vt_sigma_mv * 1e-3 / sqrt(nfin * nf * L / 20n), 1)}`, the stated threshold spread. VTMC is 0 unless an instance sets it, so cells that do not use it are unchanged. The idac's devices set VTMC to vt_mismatch, and the idac netlist defines `.param vt_mismatch=0` ahead of its subcircuit, so every nominal run, under the project's header or the sign-off header, stays nominal. A mismatch run puts its own `.option seed=K` ahead of the header, because the first seed wins, and `.param vt_mismatch=1` after the netlists, because the last .param wins. Each instance then draws its own shift.

## Not done in this cut

The comparator's input-referred noise has not been simulated, so the target of about 0.3 mV rms is open. The comparator tails draw 0.4 mA (0.28 mW at tt), well under the 3 mW allowed for noise. The top band now draws about 245 uA at tt (band 31, fine 1023), against about 200 uA before the fine range grew, and the headroom of the cascode and the band units there has not been measured again, although every band runs. The worst DNL over 32 seeds is -0.72 LSB at ff. A DAC with 31 unary cells of 32 LSB reached -0.39 LSB at tt, but its decoder made every DCO run about three times slower (doc/notes/dac-decoder-size.md). Mismatch has been run on the idac alone (bench/dac_dnl_tb.tcl). The band units are single fins at the minimum length and keep about 30 % current sigma each, which the fine range of about seven bands absorbs but which no bench measures yet.

The crossings were run once on scratch decks of the same netlists before they were drawn in xschem, and those decks were not kept. The top band gave 3.96 GHz at ss, -40 C and 0.665 V, and 5.90 GHz at ff, 125 C and 0.665 V. The bottom band gave 0.79 and 1.28 GHz there. Band 16 at fine 128 of the 8-bit cut gave 3.24 GHz at tt and 125 C and 3.30 GHz at tt and -40 C. Passives at the opposite end from the transistors have not been run.
