v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current DAC: base, 5 band bits, 8 fine bits} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=BAND4}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=BAND3}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=BAND2}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=BAND1}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=BAND0}
C {ipin.sym} -300 0 0 0 {name=p6 lab=FINE7}
C {ipin.sym} -300 20 0 0 {name=p7 lab=FINE6}
C {ipin.sym} -300 40 0 0 {name=p8 lab=FINE5}
C {ipin.sym} -300 60 0 0 {name=p9 lab=FINE4}
C {ipin.sym} -300 80 0 0 {name=p10 lab=FINE3}
C {ipin.sym} -300 100 0 0 {name=p11 lab=FINE2}
C {ipin.sym} -300 120 0 0 {name=p12 lab=FINE1}
C {ipin.sym} -300 140 0 0 {name=p13 lab=FINE0}
C {ipin.sym} -300 160 0 0 {name=p14 lab=VBP}
C {opin.sym} -300 180 0 0 {name=p15 lab=IOUT}
C {iopin.sym} -300 200 0 0 {name=p16 lab=VDD}
C {iopin.sym} -300 220 0 0 {name=p17 lab=VSS}
T {base current} -40 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 0 0 0 0 {name=NBASE L=20n NFIN=6 NF=1}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=DBASE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VDD}
T {6 units: the bottom band} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NBASW L=20n NFIN=6 NF=1}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=IOUT}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=DBASE}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {always on, gives the base the same drop as the bands} 50 135 0 0 0.2 0.2 {}
T {band bit 0} 380 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 420 0 0 0 {name=NIB0N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 440 -30 2 1 {name=l9 lab=BB0}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=BAND0}
C {lab_pin.sym} 440 30 2 1 {name=l11 lab=VSS}
C {lab_pin.sym} 440 0 2 1 {name=l12 lab=VSS}
T {minimum inverter for the switch gate} 470 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 100 0 0 {name=NIB0P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 440 70 2 1 {name=l13 lab=BB0}
C {lab_pin.sym} 400 100 0 0 {name=l14 lab=BAND0}
C {lab_pin.sym} 440 130 2 1 {name=l15 lab=VDD}
C {lab_pin.sym} 440 100 2 1 {name=l16 lab=VDD}
T {minimum inverter for the switch gate} 470 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 200 0 0 {name=NCS0 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 440 170 2 1 {name=l17 lab=DC0}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 440 230 2 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 200 2 1 {name=l20 lab=VDD}
T {binary weight at VBP, 1 fin = one band step} 470 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 300 0 0 {name=NCW0 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 440 270 2 1 {name=l21 lab=IOUT}
C {lab_pin.sym} 400 300 0 0 {name=l22 lab=BB0}
C {lab_pin.sym} 440 330 2 1 {name=l23 lab=DC0}
C {lab_pin.sym} 440 300 2 1 {name=l24 lab=VDD}
T {switch sized with its source} 470 335 0 0 0.2 0.2 {}
T {band bit 1} 800 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 840 0 0 0 {name=NIB1N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 860 -30 2 1 {name=l25 lab=BB1}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=BAND1}
C {lab_pin.sym} 860 30 2 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 0 2 1 {name=l28 lab=VSS}
T {minimum inverter for the switch gate} 890 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 100 0 0 {name=NIB1P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 860 70 2 1 {name=l29 lab=BB1}
C {lab_pin.sym} 820 100 0 0 {name=l30 lab=BAND1}
C {lab_pin.sym} 860 130 2 1 {name=l31 lab=VDD}
C {lab_pin.sym} 860 100 2 1 {name=l32 lab=VDD}
T {minimum inverter for the switch gate} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NCS1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 860 170 2 1 {name=l33 lab=DC1}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 860 230 2 1 {name=l35 lab=VDD}
C {lab_pin.sym} 860 200 2 1 {name=l36 lab=VDD}
T {binary weight at VBP, 1 fin = one band step} 890 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 300 0 0 {name=NCW1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 860 270 2 1 {name=l37 lab=IOUT}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=BB1}
C {lab_pin.sym} 860 330 2 1 {name=l39 lab=DC1}
C {lab_pin.sym} 860 300 2 1 {name=l40 lab=VDD}
T {switch sized with its source} 890 335 0 0 0.2 0.2 {}
T {band bit 2} 1220 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=NIB2N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1280 -30 2 1 {name=l41 lab=BB2}
C {lab_pin.sym} 1240 0 0 0 {name=l42 lab=BAND2}
C {lab_pin.sym} 1280 30 2 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 0 2 1 {name=l44 lab=VSS}
T {minimum inverter for the switch gate} 1310 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 100 0 0 {name=NIB2P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1280 70 2 1 {name=l45 lab=BB2}
C {lab_pin.sym} 1240 100 0 0 {name=l46 lab=BAND2}
C {lab_pin.sym} 1280 130 2 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 100 2 1 {name=l48 lab=VDD}
T {minimum inverter for the switch gate} 1310 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 200 0 0 {name=NCS2 L=20n NFIN=4 NF=1}
C {lab_pin.sym} 1280 170 2 1 {name=l49 lab=DC2}
C {lab_pin.sym} 1240 200 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1280 230 2 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 200 2 1 {name=l52 lab=VDD}
T {binary weight at VBP, 1 fin = one band step} 1310 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 300 0 0 {name=NCW2 L=20n NFIN=4 NF=1}
C {lab_pin.sym} 1280 270 2 1 {name=l53 lab=IOUT}
C {lab_pin.sym} 1240 300 0 0 {name=l54 lab=BB2}
C {lab_pin.sym} 1280 330 2 1 {name=l55 lab=DC2}
C {lab_pin.sym} 1280 300 2 1 {name=l56 lab=VDD}
T {switch sized with its source} 1310 335 0 0 0.2 0.2 {}
T {band bit 3} 1640 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1680 0 0 0 {name=NIB3N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1700 -30 2 1 {name=l57 lab=BB3}
C {lab_pin.sym} 1660 0 0 0 {name=l58 lab=BAND3}
C {lab_pin.sym} 1700 30 2 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 0 2 1 {name=l60 lab=VSS}
T {minimum inverter for the switch gate} 1730 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 100 0 0 {name=NIB3P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1700 70 2 1 {name=l61 lab=BB3}
C {lab_pin.sym} 1660 100 0 0 {name=l62 lab=BAND3}
C {lab_pin.sym} 1700 130 2 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1700 100 2 1 {name=l64 lab=VDD}
T {minimum inverter for the switch gate} 1730 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 200 0 0 {name=NCS3 L=20n NFIN=8 NF=1}
C {lab_pin.sym} 1700 170 2 1 {name=l65 lab=DC3}
C {lab_pin.sym} 1660 200 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1700 230 2 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1700 200 2 1 {name=l68 lab=VDD}
T {binary weight at VBP, 1 fin = one band step} 1730 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 300 0 0 {name=NCW3 L=20n NFIN=8 NF=1}
C {lab_pin.sym} 1700 270 2 1 {name=l69 lab=IOUT}
C {lab_pin.sym} 1660 300 0 0 {name=l70 lab=BB3}
C {lab_pin.sym} 1700 330 2 1 {name=l71 lab=DC3}
C {lab_pin.sym} 1700 300 2 1 {name=l72 lab=VDD}
T {switch sized with its source} 1730 335 0 0 0.2 0.2 {}
T {band bit 4} 2060 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 2100 0 0 0 {name=NIB4N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 2120 -30 2 1 {name=l73 lab=BB4}
C {lab_pin.sym} 2080 0 0 0 {name=l74 lab=BAND4}
C {lab_pin.sym} 2120 30 2 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 0 2 1 {name=l76 lab=VSS}
T {minimum inverter for the switch gate} 2150 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=NIB4P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 2120 70 2 1 {name=l77 lab=BB4}
C {lab_pin.sym} 2080 100 0 0 {name=l78 lab=BAND4}
C {lab_pin.sym} 2120 130 2 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2120 100 2 1 {name=l80 lab=VDD}
T {minimum inverter for the switch gate} 2150 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 200 0 0 {name=NCS4 L=20n NFIN=16 NF=1}
C {lab_pin.sym} 2120 170 2 1 {name=l81 lab=DC4}
C {lab_pin.sym} 2080 200 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2120 230 2 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2120 200 2 1 {name=l84 lab=VDD}
T {binary weight at VBP, 1 fin = one band step} 2150 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 300 0 0 {name=NCW4 L=20n NFIN=16 NF=1}
C {lab_pin.sym} 2120 270 2 1 {name=l85 lab=IOUT}
C {lab_pin.sym} 2080 300 0 0 {name=l86 lab=BB4}
C {lab_pin.sym} 2120 330 2 1 {name=l87 lab=DC4}
C {lab_pin.sym} 2120 300 2 1 {name=l88 lab=VDD}
T {switch sized with its source} 2150 335 0 0 0.2 0.2 {}
T {fine bias} 2480 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 2520 0 0 0 {name=NFB1 L=20n NFIN=4 NF=1}
C {lab_pin.sym} 2540 -30 2 1 {name=l89 lab=FN}
C {lab_pin.sym} 2500 0 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 2540 30 2 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2540 0 2 1 {name=l92 lab=VDD}
T {4 units into the fine mirror} 2570 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2520 100 0 0 {name=NFB2 L=40n NFIN=16 NF=1}
C {lab_pin.sym} 2540 70 2 1 {name=l93 lab=FN}
C {lab_pin.sym} 2500 100 0 0 {name=l94 lab=FN}
C {lab_pin.sym} 2540 130 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2540 100 2 1 {name=l96 lab=VSS}
T {NMOS diode} 2570 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2520 200 0 0 {name=NFB3 L=40n NFIN=4 NF=1}
C {lab_pin.sym} 2540 170 2 1 {name=l97 lab=VBPF}
C {lab_pin.sym} 2500 200 0 0 {name=l98 lab=FN}
C {lab_pin.sym} 2540 230 2 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2540 200 2 1 {name=l100 lab=VSS}
T {1/4 of NFB2} 2570 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2520 300 0 0 {name=NFB4 L=40n NFIN=180 NF=1}
C {lab_pin.sym} 2540 270 2 1 {name=l101 lab=VBPF}
C {lab_pin.sym} 2500 300 0 0 {name=l102 lab=VBPF}
C {lab_pin.sym} 2540 330 2 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2540 300 2 1 {name=l104 lab=VDD}
T {180 fins: one fin is 1/141 of a band step} 2570 335 0 0 0.2 0.2 {}
C {capa.sym} 2520 400 0 0 {name=CFB value="\{0.2p*cap_factor\}" m=1}
C {lab_pin.sym} 2520 370 2 1 {name=l105 lab=VBPF}
C {lab_pin.sym} 2520 430 2 1 {name=l106 lab=VDD}
T {filters switch kicks on VBPF} 2550 435 0 0 0.2 0.2 {}
T {fine bit 0} 2900 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 2940 0 0 0 {name=NIF0N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 2960 -30 2 1 {name=l107 lab=FB0}
C {lab_pin.sym} 2920 0 0 0 {name=l108 lab=FINE0}
C {lab_pin.sym} 2960 30 2 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2960 0 2 1 {name=l110 lab=VSS}
T {minimum inverter for the switch gate} 2990 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2940 100 0 0 {name=NIF0P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 2960 70 2 1 {name=l111 lab=FB0}
C {lab_pin.sym} 2920 100 0 0 {name=l112 lab=FINE0}
C {lab_pin.sym} 2960 130 2 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2960 100 2 1 {name=l114 lab=VDD}
T {minimum inverter for the switch gate} 2990 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2940 200 0 0 {name=NFS0 L=40n NFIN=1 NF=1}
C {lab_pin.sym} 2960 170 2 1 {name=l115 lab=DF0}
C {lab_pin.sym} 2920 200 0 0 {name=l116 lab=VBPF}
C {lab_pin.sym} 2960 230 2 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2960 200 2 1 {name=l118 lab=VDD}
T {binary weight at VBPF, twice minimum length} 2990 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2940 300 0 0 {name=NFW0 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 2960 270 2 1 {name=l119 lab=IOUT}
C {lab_pin.sym} 2920 300 0 0 {name=l120 lab=FB0}
C {lab_pin.sym} 2960 330 2 1 {name=l121 lab=DF0}
C {lab_pin.sym} 2960 300 2 1 {name=l122 lab=VDD}
T {switch, a fin per 16 LSB} 2990 335 0 0 0.2 0.2 {}
T {fine bit 1} 3320 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 3360 0 0 0 {name=NIF1N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3380 -30 2 1 {name=l123 lab=FB1}
C {lab_pin.sym} 3340 0 0 0 {name=l124 lab=FINE1}
C {lab_pin.sym} 3380 30 2 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3380 0 2 1 {name=l126 lab=VSS}
T {minimum inverter for the switch gate} 3410 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3360 100 0 0 {name=NIF1P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3380 70 2 1 {name=l127 lab=FB1}
C {lab_pin.sym} 3340 100 0 0 {name=l128 lab=FINE1}
C {lab_pin.sym} 3380 130 2 1 {name=l129 lab=VDD}
C {lab_pin.sym} 3380 100 2 1 {name=l130 lab=VDD}
T {minimum inverter for the switch gate} 3410 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3360 200 0 0 {name=NFS1 L=40n NFIN=2 NF=1}
C {lab_pin.sym} 3380 170 2 1 {name=l131 lab=DF1}
C {lab_pin.sym} 3340 200 0 0 {name=l132 lab=VBPF}
C {lab_pin.sym} 3380 230 2 1 {name=l133 lab=VDD}
C {lab_pin.sym} 3380 200 2 1 {name=l134 lab=VDD}
T {binary weight at VBPF, twice minimum length} 3410 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3360 300 0 0 {name=NFW1 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3380 270 2 1 {name=l135 lab=IOUT}
C {lab_pin.sym} 3340 300 0 0 {name=l136 lab=FB1}
C {lab_pin.sym} 3380 330 2 1 {name=l137 lab=DF1}
C {lab_pin.sym} 3380 300 2 1 {name=l138 lab=VDD}
T {switch, a fin per 16 LSB} 3410 335 0 0 0.2 0.2 {}
T {fine bit 2} 3740 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 3780 0 0 0 {name=NIF2N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3800 -30 2 1 {name=l139 lab=FB2}
C {lab_pin.sym} 3760 0 0 0 {name=l140 lab=FINE2}
C {lab_pin.sym} 3800 30 2 1 {name=l141 lab=VSS}
C {lab_pin.sym} 3800 0 2 1 {name=l142 lab=VSS}
T {minimum inverter for the switch gate} 3830 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3780 100 0 0 {name=NIF2P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3800 70 2 1 {name=l143 lab=FB2}
C {lab_pin.sym} 3760 100 0 0 {name=l144 lab=FINE2}
C {lab_pin.sym} 3800 130 2 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3800 100 2 1 {name=l146 lab=VDD}
T {minimum inverter for the switch gate} 3830 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3780 200 0 0 {name=NFS2 L=40n NFIN=4 NF=1}
C {lab_pin.sym} 3800 170 2 1 {name=l147 lab=DF2}
C {lab_pin.sym} 3760 200 0 0 {name=l148 lab=VBPF}
C {lab_pin.sym} 3800 230 2 1 {name=l149 lab=VDD}
C {lab_pin.sym} 3800 200 2 1 {name=l150 lab=VDD}
T {binary weight at VBPF, twice minimum length} 3830 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 3780 300 0 0 {name=NFW2 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 3800 270 2 1 {name=l151 lab=IOUT}
C {lab_pin.sym} 3760 300 0 0 {name=l152 lab=FB2}
C {lab_pin.sym} 3800 330 2 1 {name=l153 lab=DF2}
C {lab_pin.sym} 3800 300 2 1 {name=l154 lab=VDD}
T {switch, a fin per 16 LSB} 3830 335 0 0 0.2 0.2 {}
T {fine bit 3} 4160 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 4200 0 0 0 {name=NIF3N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4220 -30 2 1 {name=l155 lab=FB3}
C {lab_pin.sym} 4180 0 0 0 {name=l156 lab=FINE3}
C {lab_pin.sym} 4220 30 2 1 {name=l157 lab=VSS}
C {lab_pin.sym} 4220 0 2 1 {name=l158 lab=VSS}
T {minimum inverter for the switch gate} 4250 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 100 0 0 {name=NIF3P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4220 70 2 1 {name=l159 lab=FB3}
C {lab_pin.sym} 4180 100 0 0 {name=l160 lab=FINE3}
C {lab_pin.sym} 4220 130 2 1 {name=l161 lab=VDD}
C {lab_pin.sym} 4220 100 2 1 {name=l162 lab=VDD}
T {minimum inverter for the switch gate} 4250 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 200 0 0 {name=NFS3 L=40n NFIN=8 NF=1}
C {lab_pin.sym} 4220 170 2 1 {name=l163 lab=DF3}
C {lab_pin.sym} 4180 200 0 0 {name=l164 lab=VBPF}
C {lab_pin.sym} 4220 230 2 1 {name=l165 lab=VDD}
C {lab_pin.sym} 4220 200 2 1 {name=l166 lab=VDD}
T {binary weight at VBPF, twice minimum length} 4250 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4200 300 0 0 {name=NFW3 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4220 270 2 1 {name=l167 lab=IOUT}
C {lab_pin.sym} 4180 300 0 0 {name=l168 lab=FB3}
C {lab_pin.sym} 4220 330 2 1 {name=l169 lab=DF3}
C {lab_pin.sym} 4220 300 2 1 {name=l170 lab=VDD}
T {switch, a fin per 16 LSB} 4250 335 0 0 0.2 0.2 {}
T {fine bit 4} 4580 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 4620 0 0 0 {name=NIF4N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4640 -30 2 1 {name=l171 lab=FB4}
C {lab_pin.sym} 4600 0 0 0 {name=l172 lab=FINE4}
C {lab_pin.sym} 4640 30 2 1 {name=l173 lab=VSS}
C {lab_pin.sym} 4640 0 2 1 {name=l174 lab=VSS}
T {minimum inverter for the switch gate} 4670 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4620 100 0 0 {name=NIF4P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4640 70 2 1 {name=l175 lab=FB4}
C {lab_pin.sym} 4600 100 0 0 {name=l176 lab=FINE4}
C {lab_pin.sym} 4640 130 2 1 {name=l177 lab=VDD}
C {lab_pin.sym} 4640 100 2 1 {name=l178 lab=VDD}
T {minimum inverter for the switch gate} 4670 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4620 200 0 0 {name=NFS4 L=40n NFIN=16 NF=1}
C {lab_pin.sym} 4640 170 2 1 {name=l179 lab=DF4}
C {lab_pin.sym} 4600 200 0 0 {name=l180 lab=VBPF}
C {lab_pin.sym} 4640 230 2 1 {name=l181 lab=VDD}
C {lab_pin.sym} 4640 200 2 1 {name=l182 lab=VDD}
T {binary weight at VBPF, twice minimum length} 4670 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 4620 300 0 0 {name=NFW4 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 4640 270 2 1 {name=l183 lab=IOUT}
C {lab_pin.sym} 4600 300 0 0 {name=l184 lab=FB4}
C {lab_pin.sym} 4640 330 2 1 {name=l185 lab=DF4}
C {lab_pin.sym} 4640 300 2 1 {name=l186 lab=VDD}
T {switch, a fin per 16 LSB} 4670 335 0 0 0.2 0.2 {}
T {fine bit 5} 5000 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 5040 0 0 0 {name=NIF5N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5060 -30 2 1 {name=l187 lab=FB5}
C {lab_pin.sym} 5020 0 0 0 {name=l188 lab=FINE5}
C {lab_pin.sym} 5060 30 2 1 {name=l189 lab=VSS}
C {lab_pin.sym} 5060 0 2 1 {name=l190 lab=VSS}
T {minimum inverter for the switch gate} 5090 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5040 100 0 0 {name=NIF5P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5060 70 2 1 {name=l191 lab=FB5}
C {lab_pin.sym} 5020 100 0 0 {name=l192 lab=FINE5}
C {lab_pin.sym} 5060 130 2 1 {name=l193 lab=VDD}
C {lab_pin.sym} 5060 100 2 1 {name=l194 lab=VDD}
T {minimum inverter for the switch gate} 5090 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5040 200 0 0 {name=NFS5 L=40n NFIN=32 NF=1}
C {lab_pin.sym} 5060 170 2 1 {name=l195 lab=DF5}
C {lab_pin.sym} 5020 200 0 0 {name=l196 lab=VBPF}
C {lab_pin.sym} 5060 230 2 1 {name=l197 lab=VDD}
C {lab_pin.sym} 5060 200 2 1 {name=l198 lab=VDD}
T {binary weight at VBPF, twice minimum length} 5090 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5040 300 0 0 {name=NFW5 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 5060 270 2 1 {name=l199 lab=IOUT}
C {lab_pin.sym} 5020 300 0 0 {name=l200 lab=FB5}
C {lab_pin.sym} 5060 330 2 1 {name=l201 lab=DF5}
C {lab_pin.sym} 5060 300 2 1 {name=l202 lab=VDD}
T {switch, a fin per 16 LSB} 5090 335 0 0 0.2 0.2 {}
T {fine bit 6} 5420 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 5460 0 0 0 {name=NIF6N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5480 -30 2 1 {name=l203 lab=FB6}
C {lab_pin.sym} 5440 0 0 0 {name=l204 lab=FINE6}
C {lab_pin.sym} 5480 30 2 1 {name=l205 lab=VSS}
C {lab_pin.sym} 5480 0 2 1 {name=l206 lab=VSS}
T {minimum inverter for the switch gate} 5510 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5460 100 0 0 {name=NIF6P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5480 70 2 1 {name=l207 lab=FB6}
C {lab_pin.sym} 5440 100 0 0 {name=l208 lab=FINE6}
C {lab_pin.sym} 5480 130 2 1 {name=l209 lab=VDD}
C {lab_pin.sym} 5480 100 2 1 {name=l210 lab=VDD}
T {minimum inverter for the switch gate} 5510 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5460 200 0 0 {name=NFS6 L=40n NFIN=64 NF=1}
C {lab_pin.sym} 5480 170 2 1 {name=l211 lab=DF6}
C {lab_pin.sym} 5440 200 0 0 {name=l212 lab=VBPF}
C {lab_pin.sym} 5480 230 2 1 {name=l213 lab=VDD}
C {lab_pin.sym} 5480 200 2 1 {name=l214 lab=VDD}
T {binary weight at VBPF, twice minimum length} 5510 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5460 300 0 0 {name=NFW6 L=20n NFIN=4 NF=1}
C {lab_pin.sym} 5480 270 2 1 {name=l215 lab=IOUT}
C {lab_pin.sym} 5440 300 0 0 {name=l216 lab=FB6}
C {lab_pin.sym} 5480 330 2 1 {name=l217 lab=DF6}
C {lab_pin.sym} 5480 300 2 1 {name=l218 lab=VDD}
T {switch, a fin per 16 LSB} 5510 335 0 0 0.2 0.2 {}
T {fine bit 7} 5840 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 5880 0 0 0 {name=NIF7N L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5900 -30 2 1 {name=l219 lab=FB7}
C {lab_pin.sym} 5860 0 0 0 {name=l220 lab=FINE7}
C {lab_pin.sym} 5900 30 2 1 {name=l221 lab=VSS}
C {lab_pin.sym} 5900 0 2 1 {name=l222 lab=VSS}
T {minimum inverter for the switch gate} 5930 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5880 100 0 0 {name=NIF7P L=20n NFIN=1 NF=1}
C {lab_pin.sym} 5900 70 2 1 {name=l223 lab=FB7}
C {lab_pin.sym} 5860 100 0 0 {name=l224 lab=FINE7}
C {lab_pin.sym} 5900 130 2 1 {name=l225 lab=VDD}
C {lab_pin.sym} 5900 100 2 1 {name=l226 lab=VDD}
T {minimum inverter for the switch gate} 5930 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5880 200 0 0 {name=NFS7 L=40n NFIN=128 NF=1}
C {lab_pin.sym} 5900 170 2 1 {name=l227 lab=DF7}
C {lab_pin.sym} 5860 200 0 0 {name=l228 lab=VBPF}
C {lab_pin.sym} 5900 230 2 1 {name=l229 lab=VDD}
C {lab_pin.sym} 5900 200 2 1 {name=l230 lab=VDD}
T {binary weight at VBPF, twice minimum length} 5930 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 5880 300 0 0 {name=NFW7 L=20n NFIN=8 NF=1}
C {lab_pin.sym} 5900 270 2 1 {name=l231 lab=IOUT}
C {lab_pin.sym} 5860 300 0 0 {name=l232 lab=FB7}
C {lab_pin.sym} 5900 330 2 1 {name=l233 lab=DF7}
C {lab_pin.sym} 5900 300 2 1 {name=l234 lab=VDD}
T {switch, a fin per 16 LSB} 5930 335 0 0 0.2 0.2 {}
