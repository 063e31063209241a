# DCO and bias

The DCO is a double-capacitor relaxation oscillator after Flynn and Lidholm (A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). One charging current from a current DAC passes a cascode and is steered in turn into one of two grounded timing capacitors, while the other capacitor is held at ground. A double-differential latching comparator (DDLC) compares each capacitor with VREF and flips the steering when the charging one reaches it. Because one current serves both capacitors, source mismatch cannot skew the duty cycle (section VII of the same paper). The DAC has coarse bands and a fine DAC at a small, fixed step, after Xu et al. (An Extended Frequency Range CMOS Voltage-Controlled Oscillator, section II.E), which keeps the fine gain low. The fine DAC spans about seven bands, so that after band search the loop keeps enough fine range on both sides to follow temperature and supply.

With the switching delay Td per cycle, the frequency is

f_actual = f_ideal / (1 + Td f_ideal), with f_ideal = I / (2 C VREF).

vref_bias forces VREF across Rb, and the DAC mirrors VREF/Rb. At DC and below the bias loop's bandwidth, I is then a multiple of VREF/Rb, so f_ideal depends on the product of Rb and C and not on VDD or the thresholds, to first order. A faster change of VREF does not reach I, so it is not cancelled.

## Ports

| Cell | Ports, in order |
|---|---|
| dco (spice/dco.sp) | BAND4 ... BAND0 FINE9 ... FINE0 DCO_EN VBP VREF CK RUN VDD VSS |
| vref_bias | BIAS_EN VREF VBP VDD VSS |
| idac | BAND4 ... BAND0 FINE9 ... FINE0 VBP IOUT VDD VSS |
| dco_core | IOUT S R DCO_EN CK V1 V2 VDD VSS |
| ddlc | V1 V2 VREF S R EN VBP VDD VSS |

The code inputs and the enables are active high with full-swing levels. CK drives the divider and the output gate. BIAS_EN low turns off the ladder and the amplifier, pulls VBP to VDD and lets VREF rise to VDD. DCO_EN low discharges both capacitors, sets the comparator so that C1 charges first, and holds CK low. RUN is high while the DCO runs, falls once CK is parked low, and holds the output gate's synchroniser in reset while low.

## Operation

In dco_core, the DAC current enters a PMOS cascode (NCAS) whose gate is at VSS and whose drain is the steering node. IOUT, the cascode's source, carries no capacitor of its own. A capacitor there would hold IOUT still through each flip, so the fine cells that are on would not trade charge with the ramp, but 0.25 to 1 pF moved the duty cycle out of its limits over the mismatch seeds, so the running DCO keeps its uneven fine steps (doc/notes/dco-iout-capacitor-duty.md). NMOS switches connect the steering node to C1 (gate R) or C2 (gate S). NMOS resets discharge C1 while S is high and C2 while R is high. Each timing capacitor is 60 fF times cap_factor. The DDLC inputs, switches and wiring add about 4 fF at tt, which the DCO bench measures as part of C.

The ddlc is the double-differential latching comparator of section IV of the oscillator paper: two single latching comparators whose own latching nodes are SL (for V1) and RL (for V2), and cross pull-downs that clear one node when the other latches. There is no separate set-reset latch. In the V1 half, a PMOS pair (NI1 on V1, NR1 on VREF) shares a 400 uA tail (NT1). The V1 side feeds a diode (NA1), and the mirror device NMS, whose gate is joined to the diode through the latch resistor RFS (0.25 kOhm), pulls SL low while V1 is below VREF. When V1 passes VREF, SL rises, the first inverter switches near 0.3 V and S rises. S turns on NFS, which pulls the mirror's gate low through RFS, so SL stays high after C1 has been reset and V1 is at ground. A 1-fin keeper (NKS) holds SL there. The V2 half is the same, with RL, R, NMR, RFR, NFR and NKR.

When SL latches, a three-transistor dynamic NAND clears RL: its stack (NCRA with gate SL, NCRB with gate R) pulls the NAND output low, and an inverter turns on NCR, which pulls RL low. The NAND takes R from after two inverters, so the pull-down stays on until R itself has fallen, and then NCRP precharges the NAND output again. NCSA, NCSB, NCSP and NCS clear SL the same way when RL latches. SL and RL each carry one NMOS gate of their first inverter (which has a static PMOS load) and one NMOS gate of the other side's NAND. The second inverters drive S and R, which carry the 56 fins of switch gates in dco_core.

The clearing thus takes its trigger from SL itself, and only IOUT's jump at the flip completes a slow latch (doc/notes/ddlc-decided-clearing.md). Decided triggers with an order latch of S and R removed that race, but moved the fine code's margin under drift to 0 codes at ss, and were taken out.

With EN low, NES clears SL, NEG turns NMR off and NER sets RL, and NCSE and NCRE precharge both NAND outputs, so S is low and R high. In the paper's figure 8, M5 takes its gate from the latching node. An earlier draw that did so latched about 11 mV below VREF at tt and 23 mV below at ss, so NFS and NFR take theirs from S and R instead, after the first inverter (doc/notes/ddlc-early-trip.md).

S rises two inverters after SL latches, but falls only after RL has latched and the NAND has cleared SL, so S is high longer than R, by an amount that changes with the ramp's slope (6.7 ps at 1.5 GHz and 14.8 ps at 3.0 GHz at ss). CK therefore does not follow S. A set-reset latch of two NAND gates in dco_core takes both inputs: its output Q rises when R falls and falls when S falls, so both of CK's edges come through the clearing path of one half or the other, and the difference of the two halves' paths drops out (doc/notes/duty-ck-from-s.md). The falling edge of Q takes one more gate than its rising edge; the first CK inverter's weak, long NMOS (NO1N, 3 fins at 40 nm) delays the rising edge of CK by about as much.

The idac adds a base of 6 units, 5 binary band bits (1 to 16 units) and a 10-bit fine DAC of 1023 LSB, where one LSB is a 141st of a unit, so the fine range is about 7.2 units. A unit is one fin at VBP. Every band source has a series PMOS switch of the same size, and the base has an always-on one, so that every unit sees the same drop.

The fine DAC is segmented. FINE5 to FINE0 switch binary sources of 1 to 32 LSB, and FINE9 to FINE6 turn on 0 to 15 unary cells of 64 LSB in thermometer order. The decoder makes row signals from FINE9 and FINE8 and column signals from FINE7 and FINE6 (row j is on when FINE[9:8] is at least j), each as its complement by one static gate and then inverted. Unary cell 4r + c has its own gate, which pulls the cell's switch low when row r + 1 is on, or when row r and column c are. The cells of column 0 take the row complement directly.

Every fine source is one fin per LSB at 5.12 um, biased from its own diode (VBPF). That diode is a bank of 141 such fins, fed with one unit through an NMOS mirror (16 to 1, at 640 nm) from 16 units at VBP, so one fine fin carries a 141st of a unit (about 41 nA at tt) and the LSB follows the band unit over the corners. The long fins work near moderate inversion, where the stated threshold spread gives about 1.5 % current sigma a fin at tt, against 53 % for the single 40 nm fin of the first cut. Each fine source always conducts, and a pair of equal PMOS switches steers it to IOUT or to VSS: NFW and NFD for the binary bits, NUW and NUD for the unary cells, the dump switch's gate driven by the complement of the output switch's. In the dump state the switch, with its gate at VSS, holds the source's drain about a threshold above ground, near IOUT's own level, so the source stays saturated whatever the code, and a code change moves little charge into IOUT or onto VBPF (doc/notes/dac-switching-glitch.md). Every output switch carries 8 LSB for each fin of 20 nm (bit 5 4 fins, bit 4 2 fins and bit 3 one fin at 20 nm, bits 2 to 0 one fin at 40, 80 and 160 nm, a unary cell 8 fins at 20 nm), so every source sees the same drop, which matters at ss, where a source has only about 190 mV across it (doc/notes/dac-switch-drop.md). The dump switches have one fin, at 40 nm for bit 5 and doubled in length for each bit below, and two fins at 40 nm in a unary cell. An off output switch, with its source near IOUT's level, leaks under 1 fA at tt (a DC operating point at band 11 with IOUT held at 0.35 V; doc/notes/dac-switch-leakage.md tells of the earlier switch, which leaked from near VDD).

vref_bias divides VDD by 3/8 with a 70 kOhm ladder (10 uA) onto 2 pF. A PMOS-input amplifier drives an internal node VBPI, and VBP follows it through RF (5 MOhm times res_factor) onto CF (10 pF times cap_factor, to VDD). A 4-fin PMOS (NMB1) with its gate at VBP forces VREF across Rb (10.2 kOhm times res_factor), so the RC is the dominant pole of the bias loop and its bandwidth is about 0.2 MHz. The ratio 3/8 is kept because the comparator tails stay in saturation at ss, 0.665 V and -40 C (doc/notes/dco-tail-headroom.md).

The filter keeps the amplifier's, Rb's and NMB1's noise out of the charging current above about 0.2 MHz, far below the PLL's bandwidth of about 6 MHz, and the PLL's own high-pass removes what passes below it. That noise moves I alone. The ladder's noise cancels in f_ideal only below the bias loop's bandwidth, where the current follows VREF. Above it the current no longer follows, while VREF goes from the ladder (about 16.4 kOhm onto 2 pF and the comparator's input gates) straight to the comparator's reference inputs, so the threshold noise moves the frequency by itself, df/f = -(1 - Td f) dVREF/VREF. The jitter budget counts it with the charging current from one .noise deck (doc/noise.md, doc/notes/bias-noise.md). Because NMB1 sits behind RF, the bias loop also corrects any DC current into VBP, which through 5 MOhm would otherwise move VBP by millivolts (doc/notes/bias-filter-leakage.md).

A bypass across RF (an NMOS of 8 fins and a PMOS of 4) is on while BIAS_EN is low and at start-up. A timer inside the cell opens it: the timer node is cleared while BIAS_EN is low, and once the bias is on a PMOS of 640 nm at VBPI charges 0.4 pF with about 0.3 uA, so the bypass opens about 0.7 us after BIAS_EN, after VBP has settled and within the sequencer's bias wait of 250 reference cycles (1 us). The amplifier's tail has 4 fins (about 20 uA) so that it slews CF through the bypass in about 0.25 us. NOFF pulls VBPI to VDD while BIAS_EN is low, and the bypass takes VBP with it. Every device of vref_bias carries VTMC=vt_mismatch, and its netlist defines `.param vt_mismatch=0` as the idac's does.

BIAS_EN must stay high across a restart. A drop of a single reference cycle half-clears the timer, closes the bypass for a short time and lets VBP move, and the bias filter then takes about a microsecond to recover, so band search after the restart would count a drifting frequency. The vref bench's restart case shows this. It starts from the settled bias with BIAS_EN high, drops BIAS_EN for 4 ns, and reads the unit current at the end of the 1 us bias wait that follows.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit current error at the end of the bias wait (restart_unit_error_pct) | +0.885 % | -0.012 % | +0.001 % |
| largest unit current error after the drop (restart_unit_peak_pct) | +2.549 % | -0.112 % | -13.832 % |
| largest VREF change (restart_vref_mv) | +18.46 mV | +13.76 mV | +25.24 mV |
| timer node, settled and lowest (restart_timer_settled_mv, restart_timer_low_mv) | 699.9, 300.2 mV | 663.9, 408.5 mV | 735.0, 151.0 mV |
| time the bypass was closed (restart_bypass_closed_us) | 0.054 us | 0 (stayed open) | 0.193 us |

The figures come from `tclsh bench/vref_tb.tcl C` on commit 7482a7a, with the schematic netlists and wire load. At tt the drop leaves the unit current 0.9 % high when band search would start. At ss the timer stays above the bypass's threshold, so the bypass never closes and the current moves by only 0.1 %. At ff the bypass closes for 0.19 us and the current falls by 14 %, but the bypass also drives VBP back, so it has recovered by the end of the wait. Of the three corners the drop harms most at tt, where the bypass closes only briefly and the filter is left to recover on its own.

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

bench/dco_drift_tb.tcl chooses the band at 25 C and 0.70 V for each process corner (with that corner's passives), locks the fine code to 3.0 GHz there and then finds the code that each temperature and supply extreme needs. Figures are from the schematic netlists. The tt column is from `make drift CORNER=tt` on commit 5ffb789 with the section IV comparator. The ss and ff columns were run with the previous comparator and not again.

| Figure | tt | ss (previous comparator) | ff (previous comparator) |
|---|---|---|---|
| band, lock code at 25 C and 0.70 V | 12, 460 | 17, 523 | 6, 475 |
| Kdco at the lock code | 0.890 MHz | 0.709 MHz | 1.259 MHz |
| reach down, up | 460, 563 | 523, 500 | 475, 548 |
| codes needed at -40 C, 0.665 V | +55.1 | +33.1 | +45.5 |
| codes needed at -40 C, 0.735 V | -87.7 | -161.3 | -56.6 |
| codes needed at 125 C, 0.665 V | +31.2 | +189.4 | +31.4 |
| codes needed at 125 C, 0.735 V | -103.6 | -55.2 | -73.0 |
| swing between extremes | 158.7 | 350.7 | 118.5 |
| least margin to a rail | 356 | 311 | 402 |
| run | bench/dco_drift_tb.tcl tt | bench/dco_drift_tb.tcl ss | bench/dco_drift_tb.tcl ff |

Supply moves the frequency more than temperature, and the slow corner most (about 2.4 % a 70 mV step at 125 C with the previous comparator). A lock made at one extreme and carried to the opposite one needs at most the swing, 351 codes at ss, while band search leaves the lock code within about 86 codes of mid-code, so at least 75 codes stay in hand at every corner.

## Lock range

Band search keeps the band whose mid-code (512) lies nearest the target. Adjacent bands are 87 to 135 codes apart in the DCO, so the target lands within about 68 codes of mid-code, plus the count's resolution (11.7 MHz, 18 codes at ss). Temperature and supply then move the code by up to the swing above in either direction, because lock can start at either extreme. Lock can therefore reach codes from about 512 - 86 - 351 = 75 to 949 at ss (256 to 768 at tt), and bench/dac_dnl_tb.tcl checks the step into every code from 64 to 960, which takes in every unary carry from 64 to 960.

## Sizes

Each device has its reason beside it in the schematic. The main ones are:

| Device | Size | Reason |
|---|---|---|
| Timing capacitors C1, C2 | 60 fF each, times cap_factor | top band near 200 uA at tt |
| Comparator tails NT1, NT2 | 400 fins, 400 uA | 1 uA a fin, weak inversion, so the tail saturates with about 0.14 V |
| Comparator inputs NI, NR | 128 fins | 2.2 mV threshold sigma a device, in weak inversion |
| Diodes and mirrors NA, NMS, NMR | 48 fins | 8 uA a fin at the full tail keeps the diode below the tail node (doc/notes/ddlc-diode-headroom.md) |
| Latch resistors RFS, RFR | 0.25 kOhm | low, because their noise reaches SL with the mirror's gm (doc/notes/ddlc-latch-resistor-noise.md) |
| Latch devices NFS, NFR | 48 fins, gate at S or R | hold the mirror off against the resistor |
| Keepers NKS, NKR | 1 fin | hold SL or RL while its capacitor is at ground |
| First inverters | NMOS 20 fins, PMOS 4 fins with gate at VSS | one NMOS load on SL or RL, switching near 0.3 V |
| Capacitors CSB, CRB on SB and RB | 2 fF, times cap_factor | band-limit the comparator's noise, about 4.5 ps of Td at tt a fF |
| Output inverters | NMOS 10 fins, PMOS 6 fins | 56 fins of switch gates; the slower rise evens the duty |
| Clearing NANDs and their inverters | 4 fins | one 4-fin gate on the other latching node |
| Pull-downs NCS, NCR | 12 fins | clear SL or RL against the keeper in a few ps |
| Enable devices NES, NEG, NER | 8, 16, 16 fins | set both latches outright, so the operating point converges (doc/notes/ddlc-enable-state.md) |
| Set-reset latch NL1 and NL2 (two NANDs of S, R and each other's output) | 4 fins each | 12.5 mV of offset sigma; S and R each carry one 4-fin pair, so both see the same load |
| CK buffer NO1N, NO1P, NO2N, NO2P | 3 fins at 40 nm, 8, 12 and 12 fins | NO1N delays the rising CK edge by the latch's extra stage; CK edges near 10 ps into the divider and output gate, sized for matching (doc/notes/duty-matching.md); the CK duty figures below predate the latch |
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
| Amplifier tail NTAIL, its switch NTS | 4 fins at 40 nm, 4 fins | about 20 uA, which slews CF through the bypass in about 0.3 us |
| Bias filter RF, CF | 5 MOhm, 10 pF | dominant pole of the bias loop, whose bandwidth falls to about 0.2 MHz |
| Bypass NBYP, NBYPP | 8 and 4 fins | a few kOhm on CF at start-up, and VBP to VDD while BIAS_EN is low |
| Timer NTC, CT | 1 fin at 640 nm, 0.4 pF | about 0.3 uA, so the bypass opens about 0.7 us after BIAS_EN |

## Results with the CK latch

`tclsh bench/dco_tb.tcl CORNER` on the netlists of commit 8aac8ec, with the set-reset latch that CK now comes from (schematic netlists with wire load, run by hand on a shared machine). The tables below it come from earlier commits, as each says.

| Figure | tt | ss | ff |
|---|---|---|---|
| lowest band, fine 0; top band, fine 1023 | 0.998, 5.203 GHz | 0.773, 3.941 GHz | 1.317, 6.696 GHz |
| least overlap | 87.5 % | 87.3 % | 87.6 % |
| band and fine code for 3.0 GHz, Kdco | 12, 462.5, 0.858 MHz a code | 21, 479.4, 0.620 MHz a code | 6, 477.7, 1.197 MHz a code |
| Td fitted, and at 3.0 GHz | 55.5 and 59.2 ps | 78.3 and 93.7 ps | 41.3 and 36.0 ps |
| timing capacitance with parasitics | 62.6 fF | 66.3 fF | 58.2 fF |
| CK duty at 3.0 GHz; over both fine ends of all bands | 49.73 %; 49.44 to 49.97 % | 49.29 %; 48.96 to 50.25 % | 49.97 %; 49.79 to 50.03 % |
| DCO and bias supply power at 3.0 GHz | 1.089 mW | 0.859 mW | 1.429 mW |
| CPU of the bench | 472 s | 443 s | 822 s |

The DCO bench loads CK with 3 fF and a minimum inverter, where the duty bench has the divider and output gate, so its CK duty differs a little from the duty bench's nominal figures.

## Results at tt

Every figure comes from the schematic netlists with wire load, at tt, from `signoff sim signoff/lawtick.toml dco --corner tt` (bench/dco_tb.tcl) on commit 9edead3 unless the row names another run.

| Figure | Value | Run |
|---|---|---|
| lowest band, fine 0 | 1.000 GHz | bench/dco_tb.tcl tt |
| top band, fine 1023 | 5.216 GHz | bench/dco_tb.tcl tt |
| least overlap of adjacent bands | 87.5 % of the narrower band | bench/dco_tb.tcl tt |
| band that holds 3.0 GHz nearest mid-code | 12, fine 454.1 (44 % of the range) | bench/dco_tb.tcl tt |
| Kdco near 3.0 GHz | 0.861 MHz a code | bench/dco_tb.tcl tt |
| Td fitted over all 67 runs | 54.4 ps | bench/dco_tb.tcl tt |
| Td at 3.0 GHz | 57.9 ps | bench/dco_tb.tcl tt |
| timing capacitance with parasitics | 62.7 fF | bench/dco_tb.tcl tt |
| CK duty at 3.0 GHz | 50.68 % | bench/dco_tb.tcl tt |
| CK duty over all bands | 49.62 to 50.47 % | bench/dco_tb.tcl tt, commit fd9e1c0 |
| supply power of DCO and bias at 3.0 GHz | 1.082 mW | bench/dco_tb.tcl tt |
| comparator alone at 3.0 GHz | 0.865 mW | `make ddlc CORNER=tt`, commit fc99f4a |
| CK with DCO_EN low for 1 ns | 0.0 mV | bench/dco_tb.tcl tt |
| comparator tail VSD at the switching point | 144.4 mV | bench/dco_tb.tcl tt |
| VREF | 264.5 mV (0.378 VDD) | bench/vref_tb.tcl tt, commit 7482a7a |
| VBP | 318.0 mV | bench/vref_tb.tcl tt, commit 7482a7a |
| unit current, drain at 0.45 V | 5.72 uA | bench/vref_tb.tcl tt, commit 7482a7a |
| settling from BIAS_EN to 1 % | 0.35 us | bench/vref_tb.tcl tt, commit 7482a7a |
| bias supply power | 35.2 uW | bench/vref_tb.tcl tt, commit 7482a7a |
| bias filter's bypass opens after BIAS_EN | 0.67 us | bench/vref_tb.tcl tt, commit 7482a7a |
| charging current's noise at band 11, fine 502, 1 MHz and 10 MHz | 6.9 and 3.8 pA/rtHz | bench/bias_noise_tb.tcl tt, cells of commit fbab8d9 |
| its jitter through the loop's high-pass, 10 kHz to 125 MHz | 3.81 ps | bench/bias_noise_tb.tcl tt, cells of commit fbab8d9 |

The VREF, VBP, settling, power and bypass figures come from the current cells. The noise figures come from the bias filter with the previous comparator (commit fbab8d9) and were not run again after the comparator was redrawn.

Before the bias filter the unit current settled to 1 % in 0.18 us and the bias drew 28.4 uW, the charging current's noise was 16.7 and 10.4 pA/rtHz at 1 and 10 MHz, and its jitter through the loop was 9.29 ps (doc/notes/bias-noise.md has the contributors).

## Fine DAC under mismatch

Figures from bench/dac_dnl_tb.tcl, 32 seeds each, over the codes 64 to 960, with the LSB of each seed from its own end points (schematic netlists with wire load, idac at band 14, drain at 0.45 V). The corners come from `signoff sim signoff/lawtick.toml dac_dnl --corner C`, which also runs the row fine_dac_dnl_temp at -40 and 125 C, and the crossings from `make crossings BENCHES=dac_dnl`, all on commit 264ef0c. The ss corner at -40 C is the ss_cold crossing, and gives the same figures. The devices of vref_bias draw their own threshold shifts in these decks too.

| Run | Most negative DNL (seed, code) | Most positive DNL (seed, code) | Fine LSB over the seeds | CPU |
|---|---|---|---|---|
| tt | -0.500 LSB (20, 832) | +0.561 LSB (12, 576) | 29.5 to 51.6 nA | 3 s |
| tt, -40 C | -0.617 LSB (20, 832) | +0.691 LSB (17, 448) | 27.5 to 52.9 nA | 5 s |
| tt, 125 C | -0.383 LSB (20, 832) | +0.436 LSB (12, 576) | 31.9 to 49.7 nA | 3 s |
| ss (125 C) | -0.356 LSB (20, 832) | +0.415 LSB (12, 576) | 24.6 to 37.6 nA | 3 s |
| ss, -40 C | -0.584 LSB (20, 832) | +0.670 LSB (17, 448) | 22.1 to 41.7 nA | 4 s |
| ff (-40 C) | -0.657 LSB (20, 832) | +0.716 LSB (12, 576) | 34.8 to 67.8 nA | 7 s |
| ff, 125 C | -0.411 LSB (20, 832) | +0.460 LSB (12, 576) | 41.4 to 65.3 nA | 4 s |
| ff_hot | -0.420 LSB (20, 832) | +0.469 LSB (12, 576) | 34.2 to 54.8 nA | 3 s |
| ss_rc_low | -0.320 LSB (20, 832) | +0.360 LSB (12, 576) | 32.1 to 45.7 nA | 3 s |
| ff_rc_high | -0.732 LSB (20, 832) | +0.824 LSB (17, 448) | 24.5 to 52.6 nA | 5 s |

The DAC stays monotonic at every code that lock can reach. The least margin against the row's -0.75 LSB is 0.019 LSB, at ff_rc_high, and the margin on the corners that CI runs is 0.093 LSB, at ff. The worst steps are at unary carries, where a cell of 64 fins replaces 63 binary fins, and seed 20 at code 832 gives the worst step in every run. The DNL is widest cold and with the smallest unit current. Both put the fine fins nearer weak inversion, where a given threshold shift moves the current most. The LSB spreads by about 27 % either way over the seeds, because the reference PMOS NMB1 of vref_bias (4 fins at 20 nm, about 12 mV of threshold sigma) sets VBP for every DAC source and its shift scales all of them alike.

Each seed starts Newton from the nominal operating point at its code, through .nodeset. Until commit 264ef0c the seeds' points came through source or gmin stepping, which stopped within reltol of the solution and moved a seed's DNL by up to 0.41 LSB at ff. Those runs gave -0.703 LSB at ff and -0.792 LSB at ff_rc_high (doc/notes/dac-dnl-crossing.md). Doubling the fine length halves the DNL in every run and holds the range, the overlap and the power, but it lowers Kdco by 19 % at ss, and the drift margin and the duty under mismatch were not run with it, so the cell keeps 5.12 um. With vt_mismatch = 0 the bench gave -0.004 LSB at tt on an earlier cell. Before the output switches were sized for equal drops, a systematic -0.22 LSB appeared at every carry (doc/notes/dac-switch-drop.md).

## Fine steps in the running DCO

The DAC bench holds IOUT at a fixed voltage, and there the fine DAC is monotonic. In the running DCO, IOUT swings by about 56 mV every half period, and every cell that is on trades charge with the ramp through its switch node, so each bit weighs more than its share. At tt near 3.0 GHz FINE0 gave 1.9 LSB, and the carry from 447 to 448 stepped the frequency down by about 2 LSB (40-period runs at band 12, doc/notes/dco-fine-steps-in-situ.md).

The DCO bench judges every step of the 16 codes up to the 16-code carry nearest the 3.0 GHz code, and the steps across the unary carry nearest it, in LSB of DNL against the mean step of the 32 codes of its Kdco (dco.carry16_code, dco.carry_code, dco.carry_dnl_min_lsb, dco.carry_dnl_max_lsb). An on cell's share of a step repeats with the code's trailing ones, so these steps take every pattern up to four trailing ones, and six at the unary carry. The row fine_carry_dnl of the project's own asks for at least -0.75 LSB and is not met (README.md, Results). A capacitor on IOUT holds IOUT still and removes the steps, but it first stalled the oscillator at band 0 through the comparator's clearing path (doc/notes/dco-fine-steps-in-situ.md), and then, with a comparator that clears from decided nodes, moved the duty cycle out of its limits (doc/notes/dco-iout-capacitor-duty.md). The loop benches give the model the weights that the running DCO has at the preset (doc/model.md), so the model follows these steps.

## Comparator stalls

The comparator completes a slow latch only through IOUT's jump at the flip (doc/notes/ddlc-decided-clearing.md). `make stall` (bench/dco_stall_tb.tcl) starts and runs the DCO at bands 0 to 2 with fine 0, 512 and 1023, with 0, 0.5 and 1 pF added on IOUT, and 32 mismatch seeds at band 0, fine 0, and counts a run as a stall when CK gives fewer than 5 rising edges or its last edge lies more than two of its own periods before the end. On commit a52d46f (schematic, logs build/work/dco_stall/CORNER.log):

| Crossing | Cases | Stalls | CPU |
|---|---|---|---|
| ss_cold (ss, -40 C, 0.665 V) | 59 | 0 | 2207 s |
| ff_hot (ff, 125 C, 0.665 V) | 59 | 14 | 2167 s |

Every stall at ff_hot has 0.5 or 1 pF added on IOUT, and every case without added capacitance, the 32 seeds included, runs. The DCO as built has no capacitor on IOUT, so these stalls show the missing margin rather than a failure of the product, and they stand in signoff/pending as comparator_stall.

## Other corners

From `signoff sim signoff/lawtick.toml dco --corner ss` and `--corner ff` (bench/dco_tb.tcl) on commit 9edead3, except the rows that name commit 7eb58e2.

| Figure | ss | ff | Run |
|---|---|---|---|
| lowest band, fine 0 | 0.773 GHz | 1.319 GHz | bench/dco_tb.tcl |
| top band, fine 1023 | 3.955 GHz | 6.710 GHz | bench/dco_tb.tcl |
| least overlap | 87.3 % | 87.6 % | bench/dco_tb.tcl |
| band and fine code for 3.0 GHz | 21, 465.2 | 6, 474.0 | bench/dco_tb.tcl |
| Kdco near 3.0 GHz | 0.627 MHz a code | 1.206 MHz a code | bench/dco_tb.tcl |
| Td fitted, and at 3.0 GHz | 76.9 and 92.3 ps | 40.3 and 35.0 ps | bench/dco_tb.tcl |
| CK duty at 3.0 GHz | 49.35 % | 50.88 % | bench/dco_tb.tcl |
| CK duty over all bands | 48.55 to 49.42 % | 49.94 to 51.48 % | bench/dco_tb.tcl, commit 7eb58e2 |
| power at 3.0 GHz | 0.853 mW | 1.421 mW | bench/dco_tb.tcl |
| timing capacitance with parasitics | 66.4 fF | 58.4 fF | bench/dco_tb.tcl |
| comparator tail VSD at the switching point | 160.7 mV | 143.3 mV | bench/dco_tb.tcl |
| VREF, unit current | 251.8 mV, 4.47 uA | 277.5 mV, 7.18 uA | bench/vref_tb.tcl, commit 7482a7a |
| settling to 1 % | 0.64 us | 0.21 us | bench/vref_tb.tcl, commit 7482a7a |
| bias filter's bypass opening | 0.88 us | 0.48 us | bench/vref_tb.tcl, commit 7482a7a |
The DCO and noise rows come from the cells with the bias filter (`signoff sim signoff/lawtick.toml dco --corner C` on commit fbab8d9, and bench/bias_noise_tb.tcl). The rows marked "before the bias filter" come from an earlier run of the cells without it.
| charging current's jitter through the loop at the 3.0 GHz code | 3.46 ps | 4.42 ps | bench/bias_noise_tb.tcl |

The top band at ff runs at 6.71 GHz, so the divider must count there. At ss the top band reaches 3.96 GHz, 32 % above 3.0 GHz. On commit 9edead3 the bench took 6.5 minutes of CPU at tt, 6.6 at ss and 10.7 at ff (each run shared the machine with other runs), most of it in the idac's 172 transistors, which every time point evaluates although the code is static (doc/notes/dac-decoder-size.md). With the previous comparator it took 6.9 minutes at tt.

At ss with the bias filter the bias settles to 0.1 % by 0.80 us and the bypass opens at 0.88 us, 0.12 us inside the bias wait. That is the least margin of the start-up, because the amplifier's tail and the timer's current both fall at ss.

## Start-up

DCO_EN low discharges both timing capacitors, forces the comparator's latches and holds CK low. When DCO_EN rises, C1 ramps from ground to VREF, so the first CK rising edge comes about half a period after DCO_EN, and every period after it is a settled one. bench/dco_start_tb.tcl shows this at both ends of the range, band 0 at fine 0 (the least charging current) and band 31 at fine 1023 (the most). Each run starts from the operating point with the bias settled and DCO_EN low, raises DCO_EN 50 ps later through a small inverter, and runs 4.5 periods of the tt band plan's frequency, less 20 %, past it. A run that ends before the last two periods agree within 1 % is made again two periods longer, and the bench fails if that run falls short too. The deck is the DCO bench's, with DCO_EN written out beside CK.

CK counts as started at the first rising edge from which every period is within 1 % of the mean of the last two. The time is taken from DCO_EN's own rising edge at VDD/2.

| Figure | Meaning |
|---|---|
| dco_start.start_ns, start_band | latest start over the two codes, from DCO_EN to the first edge of the settled run, and the band that gave it |
| dco_start.f_low_ghz | CK frequency over the settled periods at band 0, fine 0 |
| dco_start.f_high_ghz | the same at band 31, fine 1023 |
| dco_start.ck_disabled_max_mv | highest CK level before DCO_EN rose; the bench fails above 10 % of VDD |

The measurement is dco_start::measure in bench/lib/dco_start.tcl, and dco_start::latest picks the latest start. tests/dco_start_test.tcl (in `make test-unit`) checks them on clocks of known start and frequency, on a long first period, on a 1.5 GHz clock that must not read as 3.0 GHz, on starts in both orders, and on empty, garbled, unequal, stalled and unsettled input, each of which must fail.

The project's rows start_time (at most 2 ns, two periods of the lowest band), start_range_low (at most 1.5 GHz) and start_range_high (at least 3.0 GHz) judge it at -40 and 125 C with 0.665 V on each corner, so the slow models run cold and the fast ones hot. `signoff sim signoff/lawtick.toml dco_start -j 2` on commit fb54576 (schematic netlists with wire load) gave:

| Corner | Temperature | start_ns | f_low_ghz | f_high_ghz | CPU |
|---|---|---|---|---|---|
| tt | -40 C | 0.569 | 0.996 | 5.158 | 38 s |
| tt | 125 C | 0.562 | 0.976 | 4.974 | 22 s |
| ss | -40 C | 0.698 | 0.795 | 4.177 | 42 s |
| ss | 125 C | 0.693 | 0.773 | 3.951 | 30 s |
| ff | -40 C | 0.456 | 1.277 | 6.438 | 33 s |
| ff | 125 C | 0.450 | 1.256 | 6.301 | 27 s |

Every row is met, and the six runs take 192 s of CPU. At every point the latest start is band 0's first edge, and the top band settles by its second or third period. At ss and -40 C the deck at band 0 finds its operating point only with the fourth setting of dco::run_deck. Where every setting fails, the DCO and start-up benches start the deck from its own circuit solved with 100 MOhm shunts (op::rough_fallback in bench/lib/op.tcl, doc/notes/crossing-cold-operating-point.md), which the DCO bench needs at ss_cold for band 27, fine 0.

The passives' spread against the process cannot be set in a row, so `make crossings` runs the start-up bench at the four crossings of doc/crossings.md. On commit b47295a (`make crossings BENCHES=dco_start`) the latest start was 0.698 ns at ss_cold, 0.450 ns at ff_hot, 0.488 ns at ss_rc_low (the top band's third edge) and 0.675 ns at ff_rc_high, band 0 ran at 0.795 to 1.256 GHz and band 31 at 4.176 to 6.301 GHz, in 27 to 53 s of CPU a crossing. The DCO bench ran to its end at ss_cold on commit fb54576 (`make crossings BENCHES=dco CROSSINGS=ss_cold`, 815 s of CPU), with the top band at 4.173 GHz, band 19 at fine 518 for 3.0 GHz and 87.0 % of least overlap. There the comparator tail's VSD at the switching point reads 98.3 mV, against 160.7 mV at ss, and the carry DNL reads -3.44 LSB, against the -3.02 LSB at tt that keeps fine_carry_dnl open.

### Start from off with the logic

bench/preset_start_tb.tcl starts the DCO from off the way the logic does it. The deck holds vref_bias, the DCO, the divider and the output gate as spice/lawtick.sp wires them, with lawtick_ctrl driving every enable and code through its bridges and logic_buf outputs. BIAS_EN comes from the logic alone, so the bias starts from off. The logic is clocked by the reference through 1 kOhm, without the reference buffer, whose edges would hold the step near 2 ps through the bias wait. DIV is loaded by one tdc_stage, CKOUT by 50 fF, and every net by its wire load. The TDC bits into the logic are held at code 8. The register script writes GAIN, then MANUAL with the band and fine code nearest 3.0 GHz (model::measure_dco and model::fine_for), then CTRL = 0x08C5 (enable, preset, N = 12, a hold of 8 cycles) on the 16th reference edge. The first 17 edges come every 0.25 ns and the rest every 4 ns, as in the loop decks.

The run ends 6 reference cycles after the edge on which DCO_EN rises once the bias wait is taken, at 1029 ns. A second argument in ns ends it earlier, for a logic whose DCO_EN rises long before that. The bench prints these figures:

| Figure | Meaning |
|---|---|
| preset_start.preset_start_error_pct | CK frequency over the last 20 ns against the same code run by dco::measure_code on a settled bias; -100 when CK has fewer than two rising edges there or its last one lies more than two periods before the end |
| preset_start.ck_rises_end | CK rising edges in the last 20 ns |
| preset_start.vbp_end_v, vbp_move_mv | VBP over the last 10 ns, and its mean there less its mean 100 ns before the end |
| preset_start.dco_en_after_bias_ns | time from BIAS_EN's rise to DCO_EN's rise |
| preset_start.cpu_s | CPU of the whole bench |

A CK that stops is a figure, and the project's row preset_start_ck (within 2 %) judges it. A failed run, a missing or garbled waveform, an enable that does not rise exactly once, or a run that ends with VBP still moving by more than 5 mV (after the figures are printed) fails the bench. The step bound of the run is model/lawtick_start_step.va (notes/preset-start-timestep.md). tests/preset_start_test.tcl (in `make test-unit`) checks the measurement on waveforms of known answer, on a CK at half and twice the reference, on a CK that stops after one edge or 8 ns before the end, on swapped enables, and on missing, short and garbled input.

Runs by hand of `tclsh bench/preset_start_tb.tcl CORNER` on the sources of commit 4fe2311, schematic netlists with wire load, the three corners at once on an otherwise idle machine:

| Corner | Code | Reference | Error | Rises | VBP | VBP move | DCO_EN after BIAS_EN | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 / 449 | 3.00124 GHz | -0.010 % | 60 | 0.3180 V | -0.010 mV | 1000.001 ns | 17,284 | 677 s |
| ss | 19 / 626 | 3.00020 GHz | -0.237 % | 60 | 0.3006 V | -0.016 mV | 999.999 ns | 17,278 | 641 s |
| ff | 6 / 474 | 3.01334 GHz | +0.018 % | 60 | 0.3441 V | -0.005 mV | 1000.002 ns | 17,284 | 713 s |

BIAS_EN rose at 5.0 ns and DCO_EN at 1005.0 ns at every corner, and CK's first edge came 0.26 to 0.31 ns after DCO_EN. On the sequencer that raised DCO_EN with BIAS_EN (commit f044b1e), runs to 350 ns read -100 % at ss, with one CK edge and the bias still settling, and -4.39 % at ff (doc/notes/preset-start-bias-wait.md).

## Testbenches

bench/dco_tb.tcl takes the corner as its argument or from SIGNOFF_CORNER (tt by default). Each run starts from the operating point with the bias settled and DCO_EN low, and DCO_EN rises 50 ps later through a small inverter. The band and fine inputs also come from small inverters, and CK carries 3 fF and a minimum inverter. A run ends 0.1 ns plus 5.5 periods of a rough guess of the frequency (the tt band plan, less 25 %) after DCO_EN rises, with the largest step held at 2 ps. That gives three to eight whole periods after the first, fewer at ss and more at ff. The frequency comes from every CK rising edge after the first, up to the end of the run. The charging current is the cascode's drain current over those periods, and C is that current divided by the slope of V1 between 20 and 80 % of VREF. The bench measures both fine ends of all 32 bands, then the code nearest 3.0 GHz and 16 codes either side of it for Kdco. It then runs every code from 16 below the 16-code carry nearest the 3.0 GHz code up to that carry, and the four codes around the nearest unary carry (dco::judged_codes). An on cell's share of the step would repeat with the number of trailing ones that a step clears, so these 20 steps take every pattern up to four trailing ones, and six at the unary carry. The top band runs with DCO_EN low for the first 1 ns to check that CK rests low. Td is the mean of 1/f_actual - 1/f_ideal over all runs, which is the least-squares fit of the relation above. A final operating point puts both comparator inputs at VREF and prints the tail's VSD and gds VSD / ID. Another (dco::stopped_from_guess) takes the code nearest 3.0 GHz with DCO_EN low, from a guess of a DCO running in a high phase: RUN, S and CK at VDD, R and the stop flop's output at 0 V. With DCO_EN low the delayed copy holds RUN low whatever the flop holds, so the stopped state is the one DC solution, and the bench fails if CK or RUN lands above 10 % of VDD. ngspice keeps a nodeset only for its first Newton iterations, so where those fail, source stepping finds the solution from zero and the guess no longer steers it; the log says which.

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
| dco.guess_ck_mv, dco.guess_run_mv | CK and RUN of the operating point with DCO_EN low from a running guess; the bench fails above 10 % of VDD |
| dco.carry16_code, dco.carry_code | 16-code carry and unary carry nearest the 3.0 GHz code |
| dco.carry_dnl_min_lsb, dco.carry_dnl_min_code, dco.carry_dnl_max_lsb, dco.carry_dnl_max_code | least and most DNL over the judged steps, against Kdco, and the code each step goes into |

bench/vref_tb.tcl loads vref_bias with the dco (held off) and with one DAC unit whose drain is at 0.45 V. BIAS_EN rises at 10 ns through 1 kOhm with a 0.5 ns edge. It prints VREF, VBP and the unit current at 1.2 us, the time from the BIAS_EN edge until VREF and the unit current stay within 1 % of their final values, the time at which the bias filter's bypass opens (bypass_open_us), the bias supply power, and VBP and the unit current before BIAS_EN rose. The run ends past the bias wait, so that the bypass's opening falls inside it, and fails if the bypass never opens. A second run, the restart case, starts from the operating point with BIAS_EN high, drops BIAS_EN for 4 ns at 20 ns and ends 10 ns after the bias wait. It fails if its settled unit current differs from the first run's final one by more than 1 %, or if the bypass closes and never opens again. The two runs took 8 and 10 minutes at tt on a shared machine, most of it in the idac of the DCO that loads the bias.

bench/bias_noise_tb.tcl (`make bias_noise CORNER=tt`) measures the DCO's frequency noise from its charging current and VREF together, with .noise on the default solver. Its deck is vref_bias feeding the idac at the code nearest 3.0 GHz (band 12, fine 462 at tt, 21, 479 at ss and 6, 478 at ff, from the DCO bench with the CK latch), with IOUT held at 0.45 V, and the ddlc with dco_core on S and R loading VREF as in the DCO. A noiseless B source forms (1 - Td f) (dI/I - dVREF/VREF) from the operating point, with Td at 3.0 GHz from the same DCO bench table (59.2, 93.7 and 36.0 ps). The bench prints the current, VREF, the current's own density and the relative frequency noise at 10 kHz, 100 kHz, 1, 10 and 100 MHz, the latter split by contributor group (the bias filter, the amplifier, Rb, the reference PMOS NMB1, the ladder, the fine bias mirror, the DAC's other devices, the comparator's load on VREF), the flicker corner, and the rms jitter through the loop's high-pass from 10 kHz to 125 MHz, in total and for each group.

bench/lib/noise.tcl holds its measurement, which other benches can call at their own corner:

| Procedure | Returns |
|---|---|
| `noise::charging_current DIR CORNER BAND FINE FREQUENCIES` | {f1 d1 f2 d2 ...}, the idac's output noise current at IOUT in A/rtHz, with vref_bias feeding it, at each frequency asked |
| `noise::charging_spectrum DIR CORNER BAND FINE ?START STOP POINTS?` | a dict of frequency, total, flicker, white, the groups' densities and the DC current, over a sweep |
| `noise::frequency_noise DIR CORNER BAND FINE FACTOR FREQUENCIES` | {f1 d1 f2 d2 ...}, the relative frequency noise FACTOR (dI/I - dVREF/VREF) in 1/rtHz, with VREF loaded by the ddlc, at each frequency asked |
| `noise::frequency_spectrum DIR CORNER BAND FINE FACTOR ?START STOP POINTS?` | as charging_spectrum, for the relative frequency noise, with VREF's level added |
| `noise::flicker_corner FREQUENCY FLICKER WHITE` | the highest frequency at which flicker reaches the white share, or nothing |
| `noise::loop_jitter PAIRS CURRENT KP KI FREF DELAY START STOP` | rms time jitter in s of a DCO whose frequency follows the current, through a sampled PI loop with that delay in cycles |

A noise run fails on an ngspice error, on a noise plot that was not written or has the wrong frequency, and when the devices' densities do not add up to the total within 1 %. tests/noise_test.tcl checks them against the thermal noise of a resistor alone (sqrt(4kT/R), and 5 kOhm told apart from 10 kOhm), a deck without the held output, an analysis that aborts, a garbled table, a flicker corner with a known answer and its inputs swapped, and the jitter of white noise without a loop against its closed form.

bench/lib/dco.tcl also serves other benches. `dco::frequency DIR BAND FINE` runs one code at the current corner and returns the CK frequency in Hz. `dco::band_for FREQUENCY DIR` bisects the bands at mid-code 512 (6 or 7 runs) and returns the band whose mid-code frequency is nearest. `dco::runs_dnl RUNS FREQUENCIES KDCO` gives the least and most DNL over runs of consecutive codes and the code of each, and `dco::read_frequencies FILE` reads a table of code and frequency. tests/dco_test.tcl checks the measurements on signals with known answers. For the judged steps it uses three tables in tests/cases: a DCO whose every on cell adds half an LSB, which must read -2.5 LSB into 448 and +0.5 LSB into 449; even steps with one step into 457 that falls by 0.2 LSB, which must read -1.2 LSB there and no other step; and a garbled frequency, which must fail.

bench/dco_sweep_tb.tcl (`make sweep CORNER=C`) runs every fine code within 220 of the 3.0 GHz code of the band that band search keeps, writes the table frequencies.txt into its run folder as it goes, and prints the least and most DNL against the mean step of the span, with the number of steps that fall. It takes about 450 runs, about an hour of CPU a corner.

bench/dco_drift_tb.tcl takes a process corner (tt, ss or ff) and keeps that corner's passives. At 25 C and 0.70 V it runs the band search for 3.0 GHz and finds the fine code of the target from mid-code and a code 128 away. It then runs that band and code at the four corners of -40 and 125 C and 0.665 and 0.735 V, and at each finds the code that would return to 3.0 GHz from a second code 128 away. It prints the codes needed against the reach on each side (the lock code down, 1023 less the code up), and fails when an extreme needs more than the reach. It is a make target rather than a sign-off bench, and takes about 18 runs.

bench/ddlc_tb.tcl (`make ddlc CORNER=tt`) measures the comparator. Its trip decks hold V2 above VREF for the first 1.5 ns, so that R is set and S clear, then ramp V1 from 0.15 to 0.40 V at 10 mV/ns with V2 low, and then V2 with V1 at ground. The trip levels are V1 and V2 where S and R cross VDD/2, against VREF. Vn is taken with V1 2 mV below the nominal trip and V2 at ground: the output noise on the latching node (SL), integrated from 1 MHz to 1 THz by .noise with the default solver, over the gain from V1 to that node at 1 MHz. The cell holds more than one state below the trip, so a 20 ns transient first takes it from the state with EN low along the cycle's path (EN rises with V2 above VREF, V2 falls to ground, V1 rises to its level in 4 ns), and every node at its last point goes into a .nodeset for the .noise run's operating point. The bench fails if S is above 10 % of VDD there, and it prints R's level, which is low because the R half is cleared as SL nears its trip (doc/notes/ddlc-noise-state-from-transient.md). The bench then repeats the trip deck over 12 fixed seeds with `vt_mismatch=1`, finds the codes nearest 3.0 and 1.5 GHz with `dco::band_for` and a line through fine codes 256 and 768, and runs the DCO there, once as usual and once with the comparator on its own supply. An optional second argument names the latching node, for a cell whose node is not SL. It takes about 9 minutes of CPU at tt, and is a make target, not a sign-off bench. tests/ddlc_test.tcl checks its noise, spread, node and nodeset helpers and the reading of the .noise log.

| Figure | Meaning |
|---|---|
| ddlc trip_v1_mv, trip_v2_mv | nominal trip of each half against VREF |
| ddlc vn_mv, noise_gain | input-referred noise just below the trip, and the gain there |
| ddlc offset_sigma_mv, offset_mean_mv | spread and mean of the V1 half's trip less the V2 half's over 12 seeds |
| ddlc f_3ghz_ghz, td_3ghz_ps, duty_3ghz_pct, power_3ghz_mw | the DCO at the code nearest 3.0 GHz, and the comparator's own supply power |
| ddlc f_1p5ghz_ghz, td_1p5ghz_ps, duty_1p5ghz_pct, power_1p5ghz_mw | the same at the code nearest 1.5 GHz |

The comparator's figures below come from `make ddlc CORNER=C`, with the schematic netlists and wire load, on commit fc99f4a at tt and on commit fbcb154 at ss and ff, where the band search first ran at the bench's own corner (doc/notes/ddlc-bench-corner.md). CPU is user time of the whole bench on a machine shared with other runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| trip of V1 and V2 against VREF | +1.62, +1.74 mV | -0.70, -0.66 mV | +2.26, +2.43 mV |
| Vn just below the trip, gain to SL | 1.589 mV, 3.99 | 1.727 mV, 3.80 | 1.383 mV, 4.17 |
| R at the noise point | 0.000 V | 0.000 V | 0.000 V |
| half-to-half offset over 12 seeds, sigma and mean | 5.22, 2.00 mV | 5.66, 2.09 mV | 5.00, 1.93 mV |
| DCO near 3.0 GHz: frequency, Td, duty | 3.0036 GHz, 58.65 ps, 49.72 % | 3.0103 GHz, 94.13 ps, 49.30 % | 3.0065 GHz, 35.75 ps, 49.97 % |
| comparator power at 3.0 and 1.5 GHz | 0.865, 0.852 mW | 0.663, 0.653 mW | 1.167, 1.148 mW |
| CPU | 538 s | 646 s | 604 s |

At ff the code nearest 1.5 GHz is band 0, fine 116 (1.4881 GHz), and its Td reads -14.26 ps. That Td comes from the ideal frequency of the DAC's current at a code so near the bottom of the lowest band, and it has not been traced.

bench/dac_dnl_tb.tcl measures the fine DAC's DNL under mismatch over 32 fixed seeds (1 to 32). Each seed is a deck of vref_bias and the idac at band 14 with IOUT held at 0.45 V, where the idac's devices draw their threshold shifts. Because the drain is held, the cells do not interact, so the bench takes operating points at codes 0 and 1023 only, reads every fine cell's output-switch current in both, and builds the output at each code from them (doc/notes/dac-dnl-operating-point.md). The LSB of each seed comes from its own end points, and the DNL is taken at every code from 64 to 960, the codes that lock can reach (see Lock range). It prints the lowest and highest DNL with the seed and code that gave them, and the spread of the LSB, and fails on a missing or garbled current or on cells that do not add up to the output. It takes about 15 s of CPU at tt and ss and about 40 s at ff (see CPU of the benches).

| Figure | Meaning |
|---|---|
| dac_dnl.dnl_min_lsb, dnl_min_seed, dnl_min_code | most negative DNL over the seeds and codes, and where |
| dac_dnl.dnl_max_lsb, dnl_max_seed, dnl_max_code | most positive DNL, and where |
| dac_dnl.lsb_min_na, lsb_max_na | spread of the fine LSB over the seeds |

## CPU of the benches

The table compares the CI run of commit 87ff660, which had the machine to itself, with `signoff sim signoff/lawtick.toml BENCH --corner C` on commit 88f5bf3 (the DCO bench at tt on b5115e6, which differs only in a comment; schematic netlists with wire load), run one corner after another on a machine shared with about seven other simulations. The load alone raised the CPU of the same work by about 10 % (tt and ss, below). Time points and Newton iterations are summed over the DCO decks' transient runs, from `rusage` in each deck's log, and for the CI run from the rows of its waveform files. A failed setting is one operating-point setting of dco::run_deck that failed before the next one was tried.

| Bench | Corner | CPU before | CPU after | Decks before, after | Failed settings | Time points before, after | Newton iterations after |
|---|---|---|---|---|---|---|---|
| dco | tt | 535 s | 594 s | 71, 70 | 0 | 97,547, 96,223 | 315,261 |
| dco | ss | 503 s | 555 s | 71, 71 | 0 | 95,335, 95,335 | 301,438 |
| dco | ff | 871 s | 835 s | 71, 71 | 53 | 100,410, 100,410 | 388,852 |
| dac_dnl | tt | 15 s | 19 s | 32, 32 | 0 | | |
| dac_dnl | ss | 14 s | 21 s | 32, 32 | 0 | | |
| dac_dnl | ff | 167 s | 39 s | 32, 32 | 5 | | |

Two changes were made. ngspice's transient operating point is turned off in both benches' decks, so a failed setting at ff gives up after about 1.4 s instead of up to 40 s (doc/notes/dco-transient-op-fallback.md). The DCO bench runs each code once, which saves one deck at tt, where the Kdco code below the 3.0 GHz code is also a carry code. Every deck converges with the same setting as before, and every DCO waveform file is byte-identical to the CI run's at all three corners, as are the DAC DNL bench's per-seed lines. The figures are therefore unchanged, except that dco.fine_3ghz and dco.position_3ghz_pct now give the interpolated code (462.5, 479.4 and 477.7 at tt, ss and ff). Before, the carry loop overwrote that code, and both figures gave the top carry code, 449, at every corner.

At ff most of the remaining excess over tt is in the 15 decks that converge with gmin stepping (about 51,000 more operating-point iterations than at tt) and in 4 % more time points, because the runs are sized from the tt frequencies.

The DCO bench measures every CK rising edge after the first up to the end of the run, so the run does not go on past what is measured by more than the last part of a period. That part is 3.9 % of the simulated time at tt, 4.9 % at ss and 3.4 % at ff, from the CI run's waveforms. Ending a run from the .control block with `stop` and `resume` does not keep the waveform, because ngspice restarts with a small step after the stop. Measuring four whole periods after the first, at every corner, would cut the simulated time by 25 % at tt and 42 % at ff. On the CI run's waveforms it moves the frequency by up to 1.0e-4 at tt and 3.4e-4 at ff, the duty by up to 6.5e-4 and the power by up to 8.2e-4, and the carry DNL with the frequency (a shift of 1e-4 at 3.0 GHz is about 0.35 LSB at tt). That change has not been made.

## Mismatch

Every transistor symbol writes `delvtrand={VTMC * agauss(0, vt_sigma_mv * 1e-3 / sqrt(nfin * nf * L / 20n), 1)}`, the stated threshold spread. VTMC is 0 unless an instance sets it, so cells that do not use it are unchanged. The idac's and the ddlc's devices set VTMC to vt_mismatch, and both netlists define `.param vt_mismatch=0` ahead of their subcircuits, so every nominal run, under the project's header or the sign-off header, stays nominal. A mismatch run puts its own `.option seed=K` ahead of the header, because the first seed wins, and `.param vt_mismatch=1` after the netlists, because the last .param wins. Each instance then draws its own shift.

## Not done in this cut

The comparator's half-to-half offset is 5.2 mV sigma over seeds 1 to 12 at tt on commit 9edead3 (the trip decks of bench/lib/ddlc.tcl, run from a script outside the bench), against the plan's 5 mV. The jitter bench's Vn, taken 5 mV below the trip, is 0.44 mV at tt and 0.51 mV at ss (doc/notes/ddlc-section-iv.md). Mismatch has been run on the comparator alone at tt, not in the DCO, so the duty rows stay open. The top band now draws about 245 uA at tt (band 31, fine 1023), against about 200 uA before the fine range grew, and the headroom of the cascode and the band units there has not been measured again, although every band runs. The worst DNL over 32 seeds is -0.72 LSB at ff. A DAC with 31 unary cells of 32 LSB reached -0.39 LSB at tt, but its decoder made every DCO run about three times slower (doc/notes/dac-decoder-size.md). Mismatch has been run on the idac (bench/dac_dnl_tb.tcl) and on the comparator (bench/ddlc_tb.tcl), each alone. The band units are single fins at the minimum length and keep about 30 % current sigma each, which the fine range of about seven bands absorbs but which no bench measures yet. After the bias filter, the charging current's noise is led by the DAC's own devices (3.19 ps through the loop at tt, mostly the band sources at 20 nm) and the fine bias mirror (1.48 ps), which has no filter because the fine gates' leakage rules out a large resistor on VBPF (doc/notes/bias-noise.md).

The crossings of temperature and supply against the process, and of the passives against the process, are covered by the start-up bench and by `make crossings` (see Start-up and doc/crossings.md).
