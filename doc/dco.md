# DCO and bias

The DCO is a double-capacitor relaxation oscillator after Flynn and Lidholm (A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). One charging current from a current DAC passes a cascode and is steered in turn into one of two grounded timing capacitors, while the other capacitor is held at ground. A double-differential latching comparator (DDLC) compares each capacitor with VREF and flips the steering when the charging one reaches it. Because one current serves both capacitors, source mismatch cannot skew the duty cycle (section VII of the same paper). The DAC has coarse bands and a fine DAC that spans only one band, after Xu et al. (An Extended Frequency Range CMOS Voltage-Controlled Oscillator, section II.E), which keeps the fine gain low.

With the switching delay Td per cycle, the frequency is

f_actual = f_ideal / (1 + Td f_ideal), with f_ideal = I / (2 C VREF).

vref_bias forces VREF across Rb, and the DAC mirrors VREF/Rb. I is then a multiple of VREF/Rb, so f_ideal depends on the product of Rb and C and not on VDD or the thresholds, to first order.

## Ports

| Cell | Ports, in order |
|---|---|
| dco (spice/dco.sp) | BAND4 ... BAND0 FINE7 ... FINE0 DCO_EN VBP VREF CK VDD VSS |
| vref_bias | BIAS_EN VREF VBP VDD VSS |
| idac | BAND4 ... BAND0 FINE7 ... FINE0 VBP IOUT VDD VSS |
| dco_core | IOUT S R DCO_EN CK V1 V2 VDD VSS |
| ddlc | V1 V2 VREF S R EN VBP VDD VSS |

The code inputs and the enables are active high with full-swing levels. CK drives the divider and the output gate. BIAS_EN low turns off the ladder and the amplifier, pulls VBP to VDD and lets VREF rise to VDD. DCO_EN low discharges both capacitors, forces the latch so that C1 charges first, and holds CK low.

## Operation

In dco_core, the DAC current enters a PMOS cascode (NCAS) whose gate is at VSS and whose drain is the steering node. NMOS switches connect the steering node to C1 (gate R) or C2 (gate S). NMOS resets discharge C1 while S is high and C2 while R is high. Each timing capacitor is 60 fF times cap_factor. The DDLC inputs, switches and wiring add about 6 fF at tt, which the DCO bench measures as part of C.

In the ddlc, each capacitor has its own comparator: a PMOS pair against VREF with a 200 uA tail, an NMOS mirror load and a one-fin regeneration device. The comparator outputs (X1, X2) set and reset a cross-coupled latch directly. When V1 reaches VREF, X1 pulls QB low, so S rises and steers the current into C2 and resets C1. The latch holds the state once C1 is reset and X1 falls again. S and R are the latch nodes buffered by one inverter each.

The latch pulls one node low at once and the other rises about 5 ps later, so S stays high about 5 ps longer than R. The first inverter of the CK buffer has a long, weak NMOS that delays the rising CK edge by about the same time (doc/notes/dco-clock-duty.md).

The idac adds a base of 6 units, 5 binary band bits (1 to 16 units) and 8 binary fine bits. A unit is one fin at VBP. Every source has a series PMOS switch of the same size, and the base has an always-on one, so that every unit sees the same drop. The fine sources are single fins at twice the minimum length, biased from their own diode (VBPF). That diode takes one unit of current through an NMOS mirror and spreads it over 180 fins, so one fine fin carries about a 141st of a unit (40 nA at tt). A separate fine bias keeps every fine bit a whole number of identical fins, which series stacks of minimum devices would not do over the weak-to-moderate inversion range they pass through.

vref_bias divides VDD by 3/8 with a 70 kOhm ladder (10 uA) onto 2 pF. A PMOS-input amplifier drives VBP so that a 4-fin PMOS forces VREF across Rb (10.2 kOhm times res_factor). A 1 pF capacitor on VBP sets the dominant pole. The ratio 3/8 is kept because the comparator tails stay in saturation at ss, 0.665 V and -40 C (doc/notes/dco-tail-headroom.md).

## Band plan

All figures in this table are ideal frequencies at tt, from bench/dco_tb.tcl tt.

| Item | Value |
|---|---|
| Bands | 32, one unit apart |
| Band spacing | 0.158 GHz (mean over the 32 bands) |
| Band width (fine 0 to 255) | 0.275 to 0.302 GHz |
| Lowest band, fine 0 | 1.008 GHz |
| Top band, fine 255 | 6.217 GHz |
| Spacing as a share of the narrower band | about 0.56 |

The DCO bench measures every band at both fine ends. The overlap of adjacent bands is the specification's band_overlap row.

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
| DAC fine bits | 1 to 128 fins at VBPF, L = 40 nm | 8 bits over about 1.8 units |
| Ladder | 43.75 and 26.25 kOhm, 2 pF | 10 uA, 33 ns |
| Rb | 10.2 kOhm | band spacing of 0.16 GHz ideal at tt |

## Results at tt

Every figure comes from the schematic netlists with wire load, at tt.

| Figure | Value | Run |
|---|---|---|
| lowest band, fine 0 | 1.0012 GHz | bench/dco_tb.tcl tt |
| top band, fine 255 | 4.9081 GHz | bench/dco_tb.tcl tt |
| least overlap of adjacent bands | 44.1 % of the narrower band | bench/dco_tb.tcl tt |
| band that holds 3.0 GHz | 14, fine 107.8 (42 % of the band) | bench/dco_tb.tcl tt |
| Kdco near 3.0 GHz | 0.861 MHz a code | bench/dco_tb.tcl tt |
| Td fitted over all 67 runs | 36.5 ps | bench/dco_tb.tcl tt |
| Td at 3.0 GHz | 38.8 ps | bench/dco_tb.tcl tt |
| timing capacitance with parasitics | 66.7 fF | bench/dco_tb.tcl tt |
| CK duty at 3.0 GHz | 49.75 % | bench/dco_tb.tcl tt |
| CK duty over all bands | 49.55 to 49.96 % | bench/dco_tb.tcl tt |
| supply power of DCO and bias at 3.0 GHz | 0.522 mW | bench/dco_tb.tcl tt |
| CK with DCO_EN low for 1 ns | 0.0 mV | bench/dco_tb.tcl tt |
| comparator tail VSD at the switching point | 158 mV | bench/dco_tb.tcl tt |
| VREF | 264.5 mV (0.378 VDD) | bench/vref_tb.tcl tt |
| VBP | 317.3 mV | bench/vref_tb.tcl tt |
| unit current, drain at 0.45 V | 5.77 uA | bench/vref_tb.tcl tt |
| settling from BIAS_EN to 1 % | 0.18 us | bench/vref_tb.tcl tt |
| bias supply power | 28.4 uW | bench/vref_tb.tcl tt |

## Other corners

| Figure | ss | ff | Run |
|---|---|---|---|
| lowest band, fine 0 | 0.791 GHz | 1.304 GHz | bench/dco_tb.tcl |
| top band, fine 255 | 3.707 GHz | 6.444 GHz | bench/dco_tb.tcl |
| least overlap | 48.5 % | 43.3 % | bench/dco_tb.tcl |
| band and fine code for 3.0 GHz | 22, 128 | 8, 163 | bench/dco_tb.tcl |
| Kdco near 3.0 GHz | 0.607 MHz a code | 1.244 MHz a code | bench/dco_tb.tcl |
| Td fitted, and at 3.0 GHz | 48.6 and 55.0 ps | 27.0 and 25.1 ps | bench/dco_tb.tcl |
| CK duty at 3.0 GHz | 49.06 % | 50.13 % | bench/dco_tb.tcl |
| CK duty over all bands | 48.83 to 49.77 % | 50.08 to 50.22 % | bench/dco_tb.tcl |
| power at 3.0 GHz | 0.440 mW | 0.648 mW | bench/dco_tb.tcl |
| timing capacitance with parasitics | 72.3 fF | 60.9 fF | bench/dco_tb.tcl |
| comparator tail VSD at the switching point | 177 mV | 153 mV | bench/dco_tb.tcl |
| VREF, unit current | 251.7 mV, 4.56 uA | 277.5 mV, 7.22 uA | bench/vref_tb.tcl |
| settling to 1 % | 0.23 us | 0.14 us | bench/vref_tb.tcl |

The top band at ff runs at 6.44 GHz, so the divider must count there. At ss the top band reaches 3.71 GHz, 24 % above 3.0 GHz.

## Testbenches

bench/dco_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). Each run starts from the operating point with the bias settled and DCO_EN low, and DCO_EN rises 50 ps later through a small inverter. The band and fine inputs also come from small inverters, and CK carries 3 fF and a minimum inverter. A run lasts about five periods after the first, with the largest step held at 2 ps. The frequency comes from the CK rising edges after the first period. The charging current is the cascode's drain current over those periods, and C is that current divided by the slope of V1 between 20 and 80 % of VREF. The bench measures both fine ends of all 32 bands, then the code nearest 3.0 GHz and 16 codes either side of it for Kdco. The top band runs with DCO_EN low for the first 1 ns to check that CK rests low. Td is the mean of 1/f_actual - 1/f_ideal over all runs, which is the least-squares fit of the relation above. A final operating point puts both comparator inputs at VREF and prints the tail's VSD and gds VSD / ID. The bench takes about 3.5 minutes of CPU at tt.

| Figure | Meaning |
|---|---|
| dco.f_min_ghz | band 0, fine 0 |
| dco.f_max_ghz | band 31, fine 255 |
| dco.overlap_min_pct | least overlap of adjacent bands, share of the narrower band |
| dco.band_3ghz, dco.fine_3ghz, dco.position_3ghz_pct | band whose range holds 3.0 GHz nearest its centre, and where |
| dco.kdco_mhz_per_code | fine gain near 3.0 GHz |
| dco.td_ps, dco.td_3ghz_ps | fitted Td, and Td at 3.0 GHz |
| dco.c_timing_ff | mean timing capacitance with parasitics |
| dco.duty_pct, dco.power_mw, dco.f_3ghz_ghz | at the code nearest 3.0 GHz |
| dco.ck_disabled_max_mv | highest CK level with DCO_EN low; the bench fails above 10 % of VDD |
| dco.tail_vsd_mv, dco.tail_gds_ratio | comparator tail headroom at the switching point |

bench/vref_tb.tcl loads vref_bias with the dco (held off) and with one DAC unit whose drain is at 0.45 V. BIAS_EN rises at 10 ns through 1 kOhm with a 0.5 ns edge. It prints VREF, VBP and the unit current at 0.6 us, the time from the BIAS_EN edge until VREF and the unit current stay within 1 % of their final values, the bias supply power, and VBP and the unit current before BIAS_EN rose. It takes about one minute.

bench/lib/dco.tcl also serves other benches. `dco::frequency DIR BAND FINE` runs one code at the current corner and returns the CK frequency in Hz. `dco::band_for FREQUENCY DIR` bisects the bands at fine 128 (6 or 7 runs) and returns the band whose centre is nearest. tests/dco_test.tcl checks the measurements on signals with known answers.

## Not done in this cut

The comparator's input-referred noise has not been simulated, so the target of about 0.3 mV rms is open. The comparator tails draw 0.4 mA (0.28 mW at tt), well under the 3 mW allowed for noise. No mismatch run has been made, and the fine bias mirror (NMOS of 16 and 4 fins in weak inversion) may spread the fine range by roughly 20 % one sigma.

The crossings were run once on scratch decks of the same netlists before they were drawn in xschem, and those decks were not kept. The top band gave 3.96 GHz at ss, -40 C and 0.665 V, and 5.90 GHz at ff, 125 C and 0.665 V. The bottom band gave 0.79 and 1.28 GHz there. Band 16 at fine 128 gave 3.24 GHz at tt and 125 C and 3.30 GHz at tt and -40 C. Passives at the opposite end from the transistors have not been run.
