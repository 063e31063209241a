v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-differential latching comparator} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=V1}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=V2}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=VREF}
C {opin.sym} -300 -40 0 0 {name=p4 lab=S}
C {opin.sym} -300 -20 0 0 {name=p5 lab=R}
C {ipin.sym} -300 0 0 0 {name=p6 lab=EN}
C {ipin.sym} -300 20 0 0 {name=p7 lab=VBP}
C {iopin.sym} -300 40 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p9 lab=VSS}
T {enable inverter} -40 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 0 0 0 0 {name=NEN L=20n NFIN=1 NF=1}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {minimum, local load} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NEP L=20n NFIN=1 NF=1}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {minimum, local load} 50 135 0 0 0.2 0.2 {}
T {tail bias from VBP} 380 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 420 0 0 0 {name=NB1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 440 -30 2 1 {name=l9 lab=NB}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 440 30 2 1 {name=l11 lab=VDD}
C {lab_pin.sym} 440 0 2 1 {name=l12 lab=VDD}
T {2 units of VBP, 10 uA} 470 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 100 0 0 {name=NB2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 440 70 2 1 {name=l13 lab=NB}
C {lab_pin.sym} 400 100 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 440 130 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 100 2 1 {name=l16 lab=VSS}
T {diode for the NMOS mirror} 470 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 200 0 0 {name=NB3 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 440 170 2 1 {name=l17 lab=VBT}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 440 230 2 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 200 2 1 {name=l20 lab=VSS}
T {1:1 copy into the tail diode} 470 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 300 0 0 {name=NB4 L=20n NFIN=10 NF=1}
C {lab_pin.sym} 440 270 2 1 {name=l21 lab=VBT}
C {lab_pin.sym} 400 300 0 0 {name=l22 lab=VBT}
C {lab_pin.sym} 440 330 2 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 300 2 1 {name=l24 lab=VDD}
T {1 uA a fin: weak inversion, low tail knee} 470 335 0 0 0.2 0.2 {}
C {capa.sym} 420 400 0 0 {name=CBT value="\{20f*cap_factor\}" m=1}
C {lab_pin.sym} 420 370 2 1 {name=l25 lab=VBT}
C {lab_pin.sym} 420 430 2 1 {name=l26 lab=VDD}
T {holds VBT against tail kicks} 450 435 0 0 0.2 0.2 {}
T {comparator on V1} 800 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 840 0 0 0 {name=NT1 L=20n NFIN=200 NF=1}
C {lab_pin.sym} 860 -30 2 1 {name=l27 lab=T1}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VBT}
C {lab_pin.sym} 860 30 2 1 {name=l29 lab=VDD}
C {lab_pin.sym} 860 0 2 1 {name=l30 lab=VDD}
T {200 uA at 1 uA a fin, saturated with 0.1 V at ss, -40 C} 890 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 100 0 0 {name=NI1 L=20n NFIN=96 NF=1}
C {lab_pin.sym} 860 70 2 1 {name=l31 lab=A1}
C {lab_pin.sym} 820 100 0 0 {name=l32 lab=V1}
C {lab_pin.sym} 860 130 2 1 {name=l33 lab=T1}
C {lab_pin.sym} 860 100 2 1 {name=l34 lab=VDD}
T {1 uA a fin: low Vsg keeps the tail saturated} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NR1 L=20n NFIN=96 NF=1}
C {lab_pin.sym} 860 170 2 1 {name=l35 lab=X1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VREF}
C {lab_pin.sym} 860 230 2 1 {name=l37 lab=T1}
C {lab_pin.sym} 860 200 2 1 {name=l38 lab=VDD}
T {matches NI1} 890 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 300 0 0 {name=NA1 L=20n NFIN=24 NF=1}
C {lab_pin.sym} 860 270 2 1 {name=l39 lab=A1}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=A1}
C {lab_pin.sym} 860 330 2 1 {name=l41 lab=VSS}
C {lab_pin.sym} 860 300 2 1 {name=l42 lab=VSS}
T {4 uA a fin keeps A1 below T1 at ss, 125 C} 890 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 400 0 0 {name=NS1 L=20n NFIN=24 NF=1}
C {lab_pin.sym} 860 370 2 1 {name=l43 lab=X1}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=A1}
C {lab_pin.sym} 860 430 2 1 {name=l45 lab=VSS}
C {lab_pin.sym} 860 400 2 1 {name=l46 lab=VSS}
T {mirror of NA1} 890 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 500 0 0 {name=NL1 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 860 470 2 1 {name=l47 lab=A1}
C {lab_pin.sym} 820 500 0 0 {name=l48 lab=X1}
C {lab_pin.sym} 860 530 2 1 {name=l49 lab=VSS}
C {lab_pin.sym} 860 500 2 1 {name=l50 lab=VSS}
T {weak regeneration, releases once C1 is reset} 890 535 0 0 0.2 0.2 {}
T {comparator on V2} 1220 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 1260 0 0 0 {name=NT2 L=20n NFIN=200 NF=1}
C {lab_pin.sym} 1280 -30 2 1 {name=l51 lab=T2}
C {lab_pin.sym} 1240 0 0 0 {name=l52 lab=VBT}
C {lab_pin.sym} 1280 30 2 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 0 2 1 {name=l54 lab=VDD}
T {as NT1} 1310 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 100 0 0 {name=NI2 L=20n NFIN=96 NF=1}
C {lab_pin.sym} 1280 70 2 1 {name=l55 lab=A2}
C {lab_pin.sym} 1240 100 0 0 {name=l56 lab=V2}
C {lab_pin.sym} 1280 130 2 1 {name=l57 lab=T2}
C {lab_pin.sym} 1280 100 2 1 {name=l58 lab=VDD}
T {as NI1} 1310 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 200 0 0 {name=NR2 L=20n NFIN=96 NF=1}
C {lab_pin.sym} 1280 170 2 1 {name=l59 lab=X2}
C {lab_pin.sym} 1240 200 0 0 {name=l60 lab=VREF}
C {lab_pin.sym} 1280 230 2 1 {name=l61 lab=T2}
C {lab_pin.sym} 1280 200 2 1 {name=l62 lab=VDD}
T {as NR1} 1310 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 300 0 0 {name=NA2 L=20n NFIN=24 NF=1}
C {lab_pin.sym} 1280 270 2 1 {name=l63 lab=A2}
C {lab_pin.sym} 1240 300 0 0 {name=l64 lab=A2}
C {lab_pin.sym} 1280 330 2 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1280 300 2 1 {name=l66 lab=VSS}
T {as NA1} 1310 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 400 0 0 {name=NS2 L=20n NFIN=24 NF=1}
C {lab_pin.sym} 1280 370 2 1 {name=l67 lab=X2}
C {lab_pin.sym} 1240 400 0 0 {name=l68 lab=A2}
C {lab_pin.sym} 1280 430 2 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1280 400 2 1 {name=l70 lab=VSS}
T {as NS1} 1310 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 500 0 0 {name=NL2 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1280 470 2 1 {name=l71 lab=A2}
C {lab_pin.sym} 1240 500 0 0 {name=l72 lab=X2}
C {lab_pin.sym} 1280 530 2 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1280 500 2 1 {name=l74 lab=VSS}
T {as NL1} 1310 535 0 0 0.2 0.2 {}
T {set-reset latch} 1640 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1680 0 0 0 {name=NQN L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1700 -30 2 1 {name=l75 lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l76 lab=QB}
C {lab_pin.sym} 1700 30 2 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1700 0 2 1 {name=l78 lab=VSS}
T {latch hold} 1730 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 100 0 0 {name=NQP L=20n NFIN=4 NF=1}
C {lab_pin.sym} 1700 70 2 1 {name=l79 lab=Q}
C {lab_pin.sym} 1660 100 0 0 {name=l80 lab=QB}
C {lab_pin.sym} 1700 130 2 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1700 100 2 1 {name=l82 lab=VDD}
T {4 fins: indirect edge within 5 ps} 1730 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 200 0 0 {name=NQBN L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1700 170 2 1 {name=l83 lab=QB}
C {lab_pin.sym} 1660 200 0 0 {name=l84 lab=Q}
C {lab_pin.sym} 1700 230 2 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1700 200 2 1 {name=l86 lab=VSS}
T {latch hold} 1730 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 300 0 0 {name=NQBP L=20n NFIN=4 NF=1}
C {lab_pin.sym} 1700 270 2 1 {name=l87 lab=QB}
C {lab_pin.sym} 1660 300 0 0 {name=l88 lab=Q}
C {lab_pin.sym} 1700 330 2 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1700 300 2 1 {name=l90 lab=VDD}
T {as NQP} 1730 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 400 0 0 {name=NSET L=20n NFIN=12 NF=1}
C {lab_pin.sym} 1700 370 2 1 {name=l91 lab=QB}
C {lab_pin.sym} 1660 400 0 0 {name=l92 lab=X1}
C {lab_pin.sym} 1700 430 2 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1700 400 2 1 {name=l94 lab=VSS}
T {overpowers NQBP from X1 near 0.4 V} 1730 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 500 0 0 {name=NRST L=20n NFIN=12 NF=1}
C {lab_pin.sym} 1700 470 2 1 {name=l95 lab=Q}
C {lab_pin.sym} 1660 500 0 0 {name=l96 lab=X2}
C {lab_pin.sym} 1700 530 2 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1700 500 2 1 {name=l98 lab=VSS}
T {as NSET} 1730 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 600 0 0 {name=NEQ L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1700 570 2 1 {name=l99 lab=Q}
C {lab_pin.sym} 1660 600 0 0 {name=l100 lab=ENB}
C {lab_pin.sym} 1700 630 2 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1700 600 2 1 {name=l102 lab=VSS}
T {forces Q low while EN is low} 1730 635 0 0 0.2 0.2 {}
T {switch drivers} 2060 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 2100 0 0 0 {name=NDSN L=20n NFIN=8 NF=1}
C {lab_pin.sym} 2120 -30 2 1 {name=l103 lab=S}
C {lab_pin.sym} 2080 0 0 0 {name=l104 lab=QB}
C {lab_pin.sym} 2120 30 2 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2120 0 2 1 {name=l106 lab=VSS}
T {drives 56 fins of switch gates} 2150 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=NDSP L=20n NFIN=8 NF=1}
C {lab_pin.sym} 2120 70 2 1 {name=l107 lab=S}
C {lab_pin.sym} 2080 100 0 0 {name=l108 lab=QB}
C {lab_pin.sym} 2120 130 2 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2120 100 2 1 {name=l110 lab=VDD}
T {as NDSN} 2150 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 200 0 0 {name=NDRN L=20n NFIN=8 NF=1}
C {lab_pin.sym} 2120 170 2 1 {name=l111 lab=R}
C {lab_pin.sym} 2080 200 0 0 {name=l112 lab=Q}
C {lab_pin.sym} 2120 230 2 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2120 200 2 1 {name=l114 lab=VSS}
T {as NDSN} 2150 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 300 0 0 {name=NDRP L=20n NFIN=8 NF=1}
C {lab_pin.sym} 2120 270 2 1 {name=l115 lab=R}
C {lab_pin.sym} 2080 300 0 0 {name=l116 lab=Q}
C {lab_pin.sym} 2120 330 2 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2120 300 2 1 {name=l118 lab=VDD}
T {as NDSN} 2150 335 0 0 0.2 0.2 {}
