v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder and DAC bias} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=BIAS_EN}
C {opin.sym} -300 -80 0 0 {name=p2 lab=VREF}
C {opin.sym} -300 -60 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
T {enable inverter} -40 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 0 0 0 0 {name=NEN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {minimum, local load} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NEP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=BIAS_EN}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {minimum, local load} 50 135 0 0 0.2 0.2 {}
T {reference ladder} 380 -140 0 0 0.4 0.4 {}
C {res.sym} 420 0 0 0 {name=RTOP value="\{43.75k*res_factor\}" m=1}
C {lab_pin.sym} 420 -30 2 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 2 1 {name=l10 lab=VREF}
T {5/8 of 70 kOhm, 10 uA ladder} 450 35 0 0 0.2 0.2 {}
C {res.sym} 420 100 0 0 {name=RBOT value="\{26.25k*res_factor\}" m=1}
C {lab_pin.sym} 420 70 2 1 {name=l11 lab=VREF}
C {lab_pin.sym} 420 130 2 1 {name=l12 lab=LB}
T {3/8 of 70 kOhm} 450 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 200 0 0 {name=NLS L=20n NFIN=16 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 170 2 1 {name=l13 lab=LB}
C {lab_pin.sym} 400 200 0 0 {name=l14 lab=BIAS_EN}
C {lab_pin.sym} 440 230 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 200 2 1 {name=l16 lab=VSS}
T {16 fins: 3 mV drop, ladder off when BIAS_EN is low} 470 235 0 0 0.2 0.2 {}
C {capa.sym} 420 300 0 0 {name=CREF value="\{2p*cap_factor\}" m=1}
C {lab_pin.sym} 420 270 2 1 {name=l17 lab=VREF}
C {lab_pin.sym} 420 330 2 1 {name=l18 lab=VSS}
T {2 pF, 33 ns with the ladder} 450 335 0 0 0.2 0.2 {}
T {error amplifier} 800 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 840 0 0 0 {name=NTS L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 -30 2 1 {name=l19 lab=TS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 860 30 2 1 {name=l21 lab=VDD}
C {lab_pin.sym} 860 0 2 1 {name=l22 lab=VDD}
T {cuts the amplifier when BIAS_EN is low, 4 fins for the 20 uA tail} 890 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 100 0 0 {name=NTAIL L=40n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 70 2 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 860 130 2 1 {name=l25 lab=TS}
C {lab_pin.sym} 860 100 2 1 {name=l26 lab=VDD}
T {4 fins, gate at VREF: about 20 uA, slews CF through the bypass in about 0.2 us} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NIA L=40n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 170 2 1 {name=l27 lab=OA}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=X}
C {lab_pin.sym} 860 230 2 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 860 200 2 1 {name=l30 lab=VDD}
T {PMOS inputs near 0.26 V} 890 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 300 0 0 {name=NIB L=40n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 270 2 1 {name=l31 lab=VBPI}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 860 330 2 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 860 300 2 1 {name=l34 lab=VDD}
T {matches NIA} 890 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 400 0 0 {name=NMA L=40n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 370 2 1 {name=l35 lab=OA}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=OA}
C {lab_pin.sym} 860 430 2 1 {name=l37 lab=VSS}
C {lab_pin.sym} 860 400 2 1 {name=l38 lab=VSS}
T {mirror load} 890 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 500 0 0 {name=NMB L=40n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 470 2 1 {name=l39 lab=VBPI}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=OA}
C {lab_pin.sym} 860 530 2 1 {name=l41 lab=VSS}
C {lab_pin.sym} 860 500 2 1 {name=l42 lab=VSS}
T {mirror load} 890 535 0 0 0.2 0.2 {}
T {reference current} 1220 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 1260 0 0 0 {name=NMB1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 -30 2 1 {name=l45 lab=X}
C {lab_pin.sym} 1240 0 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1280 30 2 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 0 2 1 {name=l48 lab=VDD}
T {4 fins at VBP, 5 units} 1310 35 0 0 0.2 0.2 {}
C {res.sym} 1260 100 0 0 {name=RB value="\{10.2k*res_factor\}" m=1}
C {lab_pin.sym} 1260 70 2 1 {name=l49 lab=X}
C {lab_pin.sym} 1260 130 2 1 {name=l50 lab=VSS}
T {sets the unit: f = m/(2 Rb C) with m in units of 1/4} 1290 135 0 0 0.2 0.2 {}
T {power down} 1640 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 1680 0 0 0 {name=NOFF L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 -30 2 1 {name=l51 lab=VBPI}
C {lab_pin.sym} 1660 0 0 0 {name=l52 lab=BIAS_EN}
C {lab_pin.sym} 1700 30 2 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1700 0 2 1 {name=l54 lab=VDD}
T {VBPI to VDD when BIAS_EN is low, and VBP with it through the bypass} 1730 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 100 0 0 {name=NOFA L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 70 2 1 {name=l55 lab=OA}
C {lab_pin.sym} 1660 100 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 1700 130 2 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1700 100 2 1 {name=l58 lab=VSS}
T {amplifier output low when off} 1730 135 0 0 0.2 0.2 {}
C {code_shown.sym} -300 200 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 280 0 0 0.2 0.2 {}
T {bias filter} 2060 -140 0 0 0.4 0.4 {}
C {res.sym} 2100 0 0 0 {name=RF value="\{5meg*res_factor\}" m=1}
C {lab_pin.sym} 2100 -30 2 1 {name=l59 lab=VBPI}
C {lab_pin.sym} 2100 30 2 1 {name=l60 lab=VBP}
T {5 MOhm on 10 pF inside the bias loop, whose bandwidth falls to about 0.2 MHz, far below the PLL's 6 MHz; NMB1 sits behind it, so the loop corrects leakage into VBP} 2130 35 0 0 0.2 0.2 {}
C {capa.sym} 2100 100 0 0 {name=CF value="\{10p*cap_factor\}" m=1}
C {lab_pin.sym} 2100 70 2 1 {name=l61 lab=VBP}
C {lab_pin.sym} 2100 130 2 1 {name=l62 lab=VDD}
T {dominant pole of the bias loop, to VDD so that VBP follows the supply} 2130 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 200 0 0 {name=NBYP L=20n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 170 2 1 {name=l63 lab=VBP}
C {lab_pin.sym} 2080 200 0 0 {name=l64 lab=BYP}
C {lab_pin.sym} 2120 230 2 1 {name=l65 lab=VBPI}
C {lab_pin.sym} 2120 200 2 1 {name=l66 lab=VSS}
T {shorts RF at start-up: 8 fins, a few kOhm on CF} 2150 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 300 0 0 {name=NBYPP L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 270 2 1 {name=l67 lab=VBP}
C {lab_pin.sym} 2080 300 0 0 {name=l68 lab=TB}
C {lab_pin.sym} 2120 330 2 1 {name=l69 lab=VBPI}
C {lab_pin.sym} 2120 300 2 1 {name=l70 lab=VDD}
T {PMOS half of the bypass: takes VBP up to VDD while BIAS_EN is low} 2150 335 0 0 0.2 0.2 {}
T {start-up timer} 2480 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 2520 0 0 0 {name=NTR L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2540 -30 2 1 {name=l71 lab=TB}
C {lab_pin.sym} 2500 0 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 2540 30 2 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2540 0 2 1 {name=l74 lab=VSS}
T {clears the timer while BIAS_EN is low} 2570 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2520 100 0 0 {name=NTC L=640n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2540 70 2 1 {name=l75 lab=TB}
C {lab_pin.sym} 2500 100 0 0 {name=l76 lab=VBPI}
C {lab_pin.sym} 2540 130 2 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2540 100 2 1 {name=l78 lab=VDD}
T {about 0.3 uA once VBPI has fallen, so the timer starts with the bias} 2570 135 0 0 0.2 0.2 {}
C {capa.sym} 2520 200 0 0 {name=CT value="\{0.4p*cap_factor\}" m=1}
C {lab_pin.sym} 2520 170 2 1 {name=l79 lab=TB}
C {lab_pin.sym} 2520 230 2 1 {name=l80 lab=VSS}
T {about 0.5 us to the inverter's threshold} 2550 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2520 300 0 0 {name=NBIN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2540 270 2 1 {name=l81 lab=BYP}
C {lab_pin.sym} 2500 300 0 0 {name=l82 lab=TB}
C {lab_pin.sym} 2540 330 2 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2540 300 2 1 {name=l84 lab=VSS}
T {minimum inverter: bypass on while TB is low} 2570 335 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2520 400 0 0 {name=NBIP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2540 370 2 1 {name=l85 lab=BYP}
C {lab_pin.sym} 2500 400 0 0 {name=l86 lab=TB}
C {lab_pin.sym} 2540 430 2 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2540 400 2 1 {name=l88 lab=VDD}
T {minimum inverter: bypass on while TB is low} 2570 435 0 0 0.2 0.2 {}
