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
C {nmos_lvt.sym} 0 0 0 0 {name=NEN L=20n NFIN=1 NF=1}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {minimum, local load} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NEP L=20n NFIN=1 NF=1}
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
C {nmos_lvt.sym} 420 200 0 0 {name=NLS L=20n NFIN=16 NF=1}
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
C {pmos_lvt.sym} 840 0 0 0 {name=NTS L=20n NFIN=2 NF=1}
C {lab_pin.sym} 860 -30 2 1 {name=l19 lab=TS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 860 30 2 1 {name=l21 lab=VDD}
C {lab_pin.sym} 860 0 2 1 {name=l22 lab=VDD}
T {cuts the amplifier when BIAS_EN is low} 890 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 100 0 0 {name=NTAIL L=40n NFIN=1 NF=1}
C {lab_pin.sym} 860 70 2 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 860 130 2 1 {name=l25 lab=TS}
C {lab_pin.sym} 860 100 2 1 {name=l26 lab=VDD}
T {gate at VREF: about 5 uA} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NIA L=40n NFIN=8 NF=1}
C {lab_pin.sym} 860 170 2 1 {name=l27 lab=OA}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=X}
C {lab_pin.sym} 860 230 2 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 860 200 2 1 {name=l30 lab=VDD}
T {PMOS inputs near 0.26 V} 890 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 300 0 0 {name=NIB L=40n NFIN=8 NF=1}
C {lab_pin.sym} 860 270 2 1 {name=l31 lab=VBP}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 860 330 2 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 860 300 2 1 {name=l34 lab=VDD}
T {matches NIA} 890 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 400 0 0 {name=NMA L=40n NFIN=2 NF=1}
C {lab_pin.sym} 860 370 2 1 {name=l35 lab=OA}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=OA}
C {lab_pin.sym} 860 430 2 1 {name=l37 lab=VSS}
C {lab_pin.sym} 860 400 2 1 {name=l38 lab=VSS}
T {mirror load} 890 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 500 0 0 {name=NMB L=40n NFIN=2 NF=1}
C {lab_pin.sym} 860 470 2 1 {name=l39 lab=VBP}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=OA}
C {lab_pin.sym} 860 530 2 1 {name=l41 lab=VSS}
C {lab_pin.sym} 860 500 2 1 {name=l42 lab=VSS}
T {mirror load} 890 535 0 0 0.2 0.2 {}
C {capa.sym} 840 600 0 0 {name=CC value="\{1p*cap_factor\}" m=1}
C {lab_pin.sym} 840 570 2 1 {name=l43 lab=VBP}
C {lab_pin.sym} 840 630 2 1 {name=l44 lab=VDD}
T {dominant pole, about 80 MHz of loop gain} 870 635 0 0 0.2 0.2 {}
T {reference current} 1220 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 1260 0 0 0 {name=NMB1 L=20n NFIN=4 NF=1}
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
C {pmos_lvt.sym} 1680 0 0 0 {name=NOFF L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1700 -30 2 1 {name=l51 lab=VBP}
C {lab_pin.sym} 1660 0 0 0 {name=l52 lab=BIAS_EN}
C {lab_pin.sym} 1700 30 2 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1700 0 2 1 {name=l54 lab=VDD}
T {VBP to VDD when BIAS_EN is low} 1730 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 100 0 0 {name=NOFA L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1700 70 2 1 {name=l55 lab=OA}
C {lab_pin.sym} 1660 100 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 1700 130 2 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1700 100 2 1 {name=l58 lab=VSS}
T {amplifier output low when off} 1730 135 0 0 0.2 0.2 {}
