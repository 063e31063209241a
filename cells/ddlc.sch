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
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
T {enable} -40 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 0 0 0 0 {name=NEN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {static input, minimum} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NEP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {static input, minimum} 50 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 200 0 0 {name=NES L=20n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 170 2 1 {name=l9 lab=SL}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 230 2 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 2 1 {name=l12 lab=VSS}
T {clears SL against its keeper} 50 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 300 0 0 {name=NEG L=20n NFIN=16 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 270 2 1 {name=l13 lab=GR}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 330 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 2 1 {name=l16 lab=VSS}
T {turns NMR off against RFR, so RL can latch} 50 335 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NER L=20n NFIN=16 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 370 2 1 {name=l17 lab=RL}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 430 2 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 400 2 1 {name=l20 lab=VDD}
T {sets RL; C1 charges first} 50 435 0 0 0.2 0.2 {}
T {tail bias from VBP} 380 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 420 0 0 0 {name=NB1 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 -30 2 1 {name=l21 lab=NB}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 440 30 2 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 0 2 1 {name=l24 lab=VDD}
T {2 units of VBP, 10 uA} 470 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 100 0 0 {name=NB2 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 70 2 1 {name=l25 lab=NB}
C {lab_pin.sym} 400 100 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 440 130 2 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 100 2 1 {name=l28 lab=VSS}
T {diode for the NMOS mirror} 470 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 200 0 0 {name=NB3 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 170 2 1 {name=l29 lab=VBT}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 440 230 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 200 2 1 {name=l32 lab=VSS}
T {1:1 copy into the tail diode} 470 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 300 0 0 {name=NB4 L=20n NFIN=10 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 270 2 1 {name=l33 lab=VBT}
C {lab_pin.sym} 400 300 0 0 {name=l34 lab=VBT}
C {lab_pin.sym} 440 330 2 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 300 2 1 {name=l36 lab=VDD}
T {1 uA a fin: weak inversion, low tail knee} 470 335 0 0 0.2 0.2 {}
C {capa.sym} 420 400 0 0 {name=CBT value="\{20f*cap_factor\}" m=1}
C {lab_pin.sym} 420 370 2 1 {name=l37 lab=VBT}
C {lab_pin.sym} 420 430 2 1 {name=l38 lab=VDD}
T {holds VBT against tail kicks} 450 435 0 0 0.2 0.2 {}
T {latching comparator on V1, node SL} 800 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 840 0 0 0 {name=NT1 L=20n NFIN=400 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 -30 2 1 {name=l39 lab=T1}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=VBT}
C {lab_pin.sym} 860 30 2 1 {name=l41 lab=VDD}
C {lab_pin.sym} 860 0 2 1 {name=l42 lab=VDD}
T {400 uA at 1 uA a fin, saturated with about 0.14 V} 890 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 100 0 0 {name=NI1 L=20n NFIN=128 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 70 2 1 {name=l43 lab=D1}
C {lab_pin.sym} 820 100 0 0 {name=l44 lab=V1}
C {lab_pin.sym} 860 130 2 1 {name=l45 lab=T1}
C {lab_pin.sym} 860 100 2 1 {name=l46 lab=VDD}
T {2.2 mV threshold sigma, weak inversion} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NR1 L=20n NFIN=128 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 170 2 1 {name=l47 lab=SL}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=VREF}
C {lab_pin.sym} 860 230 2 1 {name=l49 lab=T1}
C {lab_pin.sym} 860 200 2 1 {name=l50 lab=VDD}
T {matches NI1; its drain is most of the load on SL} 890 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 300 0 0 {name=NA1 L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 270 2 1 {name=l51 lab=D1}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=D1}
C {lab_pin.sym} 860 330 2 1 {name=l53 lab=VSS}
C {lab_pin.sym} 860 300 2 1 {name=l54 lab=VSS}
T {diode (M4): 8 uA a fin at the full tail keeps D below T} 890 335 0 0 0.2 0.2 {}
C {res.sym} 840 400 0 0 {name=RFS value="\{0.25k*res_factor\}" m=1}
C {lab_pin.sym} 840 370 2 1 {name=l55 lab=D1}
C {lab_pin.sym} 840 430 2 1 {name=l56 lab=GS}
T {R of the latch: low, its noise reaches SL through NMS} 870 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 500 0 0 {name=NMS L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 470 2 1 {name=l57 lab=SL}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=GS}
C {lab_pin.sym} 860 530 2 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 500 2 1 {name=l60 lab=VSS}
T {mirror (M6), 1:1 with NA1} 890 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 600 0 0 {name=NFS L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 570 2 1 {name=l61 lab=GS}
C {lab_pin.sym} 820 600 0 0 {name=l62 lab=S}
C {lab_pin.sym} 860 630 2 1 {name=l63 lab=VSS}
C {lab_pin.sym} 860 600 2 1 {name=l64 lab=VSS}
T {M5 from the buffered node: no early latch; holds GS low against 0.25k} 890 635 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 700 0 0 {name=NKS L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 670 2 1 {name=l65 lab=SL}
C {lab_pin.sym} 820 700 0 0 {name=l66 lab=SB}
C {lab_pin.sym} 860 730 2 1 {name=l67 lab=VDD}
C {lab_pin.sym} 860 700 2 1 {name=l68 lab=VDD}
T {keeper: holds SL while V1 sits at ground} 890 735 0 0 0.2 0.2 {}
T {buffers and clearing of SL} 1220 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=NIS1N L=20n NFIN=20 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 -30 2 1 {name=l69 lab=SB}
C {lab_pin.sym} 1240 0 0 0 {name=l70 lab=SL}
C {lab_pin.sym} 1280 30 2 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 0 2 1 {name=l72 lab=VSS}
T {first inverter: one NMOS load on SL} 1310 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 100 0 0 {name=NIS1P L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 70 2 1 {name=l73 lab=SB}
C {lab_pin.sym} 1240 100 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1280 130 2 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1280 100 2 1 {name=l76 lab=VDD}
T {static load, low trip near 0.3 V} 1310 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 200 0 0 {name=NIS2N L=20n NFIN=10 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 170 2 1 {name=l77 lab=S}
C {lab_pin.sym} 1240 200 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1280 230 2 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 200 2 1 {name=l80 lab=VSS}
T {drives 56 fins of switch gates} 1310 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 300 0 0 {name=NIS2P L=20n NFIN=6 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 270 2 1 {name=l81 lab=S}
C {lab_pin.sym} 1240 300 0 0 {name=l82 lab=SB}
C {lab_pin.sym} 1280 330 2 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1280 300 2 1 {name=l84 lab=VDD}
T {slower rise than fall evens the CK duty} 1310 335 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 400 0 0 {name=NCSP L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 370 2 1 {name=l85 lab=YS}
C {lab_pin.sym} 1240 400 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1280 430 2 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1280 400 2 1 {name=l88 lab=VDD}
T {NAND precharge while S is low} 1310 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 500 0 0 {name=NCSA L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 470 2 1 {name=l89 lab=YS}
C {lab_pin.sym} 1240 500 0 0 {name=l90 lab=RL}
C {lab_pin.sym} 1280 530 2 1 {name=l91 lab=ZS}
C {lab_pin.sym} 1280 500 2 1 {name=l92 lab=VSS}
T {one gate on RL} 1310 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 600 0 0 {name=NCSB L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 570 2 1 {name=l93 lab=ZS}
C {lab_pin.sym} 1240 600 0 0 {name=l94 lab=S}
C {lab_pin.sym} 1280 630 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1280 600 2 1 {name=l96 lab=VSS}
T {S is two stages late: clears SL fully} 1310 635 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 700 0 0 {name=NCSE L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 670 2 1 {name=l97 lab=YS}
C {lab_pin.sym} 1240 700 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 1280 730 2 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1280 700 2 1 {name=l100 lab=VDD}
T {precharge with EN low} 1310 735 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 800 0 0 {name=NCSIN L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 770 2 1 {name=l101 lab=PS}
C {lab_pin.sym} 1240 800 0 0 {name=l102 lab=YS}
C {lab_pin.sym} 1280 830 2 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1280 800 2 1 {name=l104 lab=VSS}
T {pull-down driver} 1310 835 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 900 0 0 {name=NCSIP L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 870 2 1 {name=l105 lab=PS}
C {lab_pin.sym} 1240 900 0 0 {name=l106 lab=YS}
C {lab_pin.sym} 1280 930 2 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1280 900 2 1 {name=l108 lab=VDD}
T {pull-down driver} 1310 935 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 1000 0 0 {name=NCS L=20n NFIN=12 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 970 2 1 {name=l109 lab=SL}
C {lab_pin.sym} 1240 1000 0 0 {name=l110 lab=PS}
C {lab_pin.sym} 1280 1030 2 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1000 2 1 {name=l112 lab=VSS}
T {clears SL against NKS and NR1} 1310 1035 0 0 0.2 0.2 {}
T {latching comparator on V2, node RL} 1640 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 1680 0 0 0 {name=NT2 L=20n NFIN=400 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 -30 2 1 {name=l113 lab=T2}
C {lab_pin.sym} 1660 0 0 0 {name=l114 lab=VBT}
C {lab_pin.sym} 1700 30 2 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1700 0 2 1 {name=l116 lab=VDD}
T {as NT1} 1730 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 100 0 0 {name=NI2 L=20n NFIN=128 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 70 2 1 {name=l117 lab=D2}
C {lab_pin.sym} 1660 100 0 0 {name=l118 lab=V2}
C {lab_pin.sym} 1700 130 2 1 {name=l119 lab=T2}
C {lab_pin.sym} 1700 100 2 1 {name=l120 lab=VDD}
T {as NI1} 1730 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 200 0 0 {name=NR2 L=20n NFIN=128 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 170 2 1 {name=l121 lab=RL}
C {lab_pin.sym} 1660 200 0 0 {name=l122 lab=VREF}
C {lab_pin.sym} 1700 230 2 1 {name=l123 lab=T2}
C {lab_pin.sym} 1700 200 2 1 {name=l124 lab=VDD}
T {as NR1} 1730 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 300 0 0 {name=NA2 L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 270 2 1 {name=l125 lab=D2}
C {lab_pin.sym} 1660 300 0 0 {name=l126 lab=D2}
C {lab_pin.sym} 1700 330 2 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 300 2 1 {name=l128 lab=VSS}
T {as NA1} 1730 335 0 0 0.2 0.2 {}
C {res.sym} 1680 400 0 0 {name=RFR value="\{0.25k*res_factor\}" m=1}
C {lab_pin.sym} 1680 370 2 1 {name=l129 lab=D2}
C {lab_pin.sym} 1680 430 2 1 {name=l130 lab=GR}
T {as RFS} 1710 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 500 0 0 {name=NMR L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 470 2 1 {name=l131 lab=RL}
C {lab_pin.sym} 1660 500 0 0 {name=l132 lab=GR}
C {lab_pin.sym} 1700 530 2 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1700 500 2 1 {name=l134 lab=VSS}
T {as NMS} 1730 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 600 0 0 {name=NFR L=20n NFIN=48 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 570 2 1 {name=l135 lab=GR}
C {lab_pin.sym} 1660 600 0 0 {name=l136 lab=R}
C {lab_pin.sym} 1700 630 2 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1700 600 2 1 {name=l138 lab=VSS}
T {as NFS} 1730 635 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 700 0 0 {name=NKR L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 670 2 1 {name=l139 lab=RL}
C {lab_pin.sym} 1660 700 0 0 {name=l140 lab=RB}
C {lab_pin.sym} 1700 730 2 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1700 700 2 1 {name=l142 lab=VDD}
T {as NKS} 1730 735 0 0 0.2 0.2 {}
T {buffers and clearing of RL} 2060 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 2100 0 0 0 {name=NIR1N L=20n NFIN=20 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 -30 2 1 {name=l143 lab=RB}
C {lab_pin.sym} 2080 0 0 0 {name=l144 lab=RL}
C {lab_pin.sym} 2120 30 2 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2120 0 2 1 {name=l146 lab=VSS}
T {as NIS1N} 2150 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=NIR1P L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 70 2 1 {name=l147 lab=RB}
C {lab_pin.sym} 2080 100 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2120 130 2 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2120 100 2 1 {name=l150 lab=VDD}
T {as NIS1P} 2150 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 200 0 0 {name=NIR2N L=20n NFIN=10 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 170 2 1 {name=l151 lab=R}
C {lab_pin.sym} 2080 200 0 0 {name=l152 lab=RB}
C {lab_pin.sym} 2120 230 2 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2120 200 2 1 {name=l154 lab=VSS}
T {as NIS2N} 2150 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 300 0 0 {name=NIR2P L=20n NFIN=6 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 270 2 1 {name=l155 lab=R}
C {lab_pin.sym} 2080 300 0 0 {name=l156 lab=RB}
C {lab_pin.sym} 2120 330 2 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2120 300 2 1 {name=l158 lab=VDD}
T {as NIS2P} 2150 335 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 400 0 0 {name=NCRP L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 370 2 1 {name=l159 lab=YR}
C {lab_pin.sym} 2080 400 0 0 {name=l160 lab=R}
C {lab_pin.sym} 2120 430 2 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2120 400 2 1 {name=l162 lab=VDD}
T {as NCSP} 2150 435 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 500 0 0 {name=NCRA L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 470 2 1 {name=l163 lab=YR}
C {lab_pin.sym} 2080 500 0 0 {name=l164 lab=SL}
C {lab_pin.sym} 2120 530 2 1 {name=l165 lab=ZR}
C {lab_pin.sym} 2120 500 2 1 {name=l166 lab=VSS}
T {as NCSA} 2150 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 600 0 0 {name=NCRB L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 570 2 1 {name=l167 lab=ZR}
C {lab_pin.sym} 2080 600 0 0 {name=l168 lab=R}
C {lab_pin.sym} 2120 630 2 1 {name=l169 lab=VSS}
C {lab_pin.sym} 2120 600 2 1 {name=l170 lab=VSS}
T {as NCSB} 2150 635 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 700 0 0 {name=NCRE L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 670 2 1 {name=l171 lab=YR}
C {lab_pin.sym} 2080 700 0 0 {name=l172 lab=EN}
C {lab_pin.sym} 2120 730 2 1 {name=l173 lab=VDD}
C {lab_pin.sym} 2120 700 2 1 {name=l174 lab=VDD}
T {as NCSE} 2150 735 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 800 0 0 {name=NCRIN L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 770 2 1 {name=l175 lab=PR}
C {lab_pin.sym} 2080 800 0 0 {name=l176 lab=YR}
C {lab_pin.sym} 2120 830 2 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2120 800 2 1 {name=l178 lab=VSS}
T {as NCSIN} 2150 835 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2100 900 0 0 {name=NCRIP L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 870 2 1 {name=l179 lab=PR}
C {lab_pin.sym} 2080 900 0 0 {name=l180 lab=YR}
C {lab_pin.sym} 2120 930 2 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2120 900 2 1 {name=l182 lab=VDD}
T {as NCSIP} 2150 935 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 1000 0 0 {name=NCR L=20n NFIN=12 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2120 970 2 1 {name=l183 lab=RL}
C {lab_pin.sym} 2080 1000 0 0 {name=l184 lab=PR}
C {lab_pin.sym} 2120 1030 2 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2120 1000 2 1 {name=l186 lab=VSS}
T {as NCS} 2150 1035 0 0 0.2 0.2 {}
C {capa.sym} 1260 1100 0 0 {name=CSB value="\{2f*cap_factor\}" m=1}
C {lab_pin.sym} 1260 1070 2 1 {name=l187 lab=SB}
C {lab_pin.sym} 1260 1130 2 1 {name=l188 lab=VSS}
T {band-limits SB: Vn 0.61 to 0.51 mV at ss for 9 ps of Td at tt} 1290 1135 0 0 0.2 0.2 {}
C {capa.sym} 2100 1100 0 0 {name=CRB value="\{2f*cap_factor\}" m=1}
C {lab_pin.sym} 2100 1070 2 1 {name=l189 lab=RB}
C {lab_pin.sym} 2100 1130 2 1 {name=l190 lab=VSS}
T {as CSB} 2130 1135 0 0 0.2 0.2 {}
