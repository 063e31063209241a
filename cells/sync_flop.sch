v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static flop, rising edge, reset while RB is low} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CK}
C {ipin.sym} 0 80 0 0 {name=p3 lab=RB}
C {opin.sym} 0 120 0 0 {name=p4 lab=Q}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=ckb}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VDD}
T {NFIN=1: local clock, four gate loads} 370 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=ckb}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VSS}
T {NFIN=1: local clock} 790 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=r}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=RB}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VDD}
T {NFIN=1: reset is static} 1210 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=r}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=RB}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VSS}
T {NFIN=1: reset is static} 1630 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 220 0 0 {name=N5 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 190 2 1 {name=l17 lab=m}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 320 250 2 1 {name=l19 lab=D}
C {lab_pin.sym} 320 220 2 1 {name=l20 lab=VSS}
T {NFIN=1: master input, open while CK is low} 370 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 220 0 0 {name=N6 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 190 2 1 {name=l21 lab=m}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 740 250 2 1 {name=l23 lab=D}
C {lab_pin.sym} 740 220 2 1 {name=l24 lab=VDD}
T {NFIN=1: master input} 790 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 220 0 0 {name=N7 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 190 2 1 {name=l25 lab=mb}
C {lab_pin.sym} 1120 220 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1160 250 2 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1160 220 2 1 {name=l28 lab=VDD}
T {NFIN=1: NAND, reset forces mb high} 1210 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 220 0 0 {name=N8 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 190 2 1 {name=l29 lab=mb}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 1580 250 2 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 220 2 1 {name=l32 lab=VDD}
T {NFIN=1: NAND} 1630 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 440 0 0 {name=N9 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 410 2 1 {name=l33 lab=mb}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=m}
C {lab_pin.sym} 320 470 2 1 {name=l35 lab=m1}
C {lab_pin.sym} 320 440 2 1 {name=l36 lab=VSS}
T {NFIN=2: two-high pull-down} 370 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 440 0 0 {name=N10 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 410 2 1 {name=l37 lab=m1}
C {lab_pin.sym} 700 440 0 0 {name=l38 lab=RB}
C {lab_pin.sym} 740 470 2 1 {name=l39 lab=VSS}
C {lab_pin.sym} 740 440 2 1 {name=l40 lab=VSS}
T {NFIN=2: two-high pull-down} 790 485 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 440 0 0 {name=N11 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 410 2 1 {name=l41 lab=m2}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 1160 470 2 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1160 440 2 1 {name=l44 lab=VDD}
T {NFIN=1: master keeper, on while CK is high} 1210 485 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 440 0 0 {name=N12 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 410 2 1 {name=l45 lab=m}
C {lab_pin.sym} 1540 440 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1580 470 2 1 {name=l47 lab=m2}
C {lab_pin.sym} 1580 440 2 1 {name=l48 lab=VDD}
T {NFIN=1: master keeper} 1630 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 660 0 0 {name=N13 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 630 2 1 {name=l49 lab=m}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 320 690 2 1 {name=l51 lab=m3}
C {lab_pin.sym} 320 660 2 1 {name=l52 lab=VSS}
T {NFIN=1: master keeper} 370 705 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 660 0 0 {name=N14 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 630 2 1 {name=l53 lab=m3}
C {lab_pin.sym} 700 660 0 0 {name=l54 lab=mb}
C {lab_pin.sym} 740 690 2 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 660 2 1 {name=l56 lab=VSS}
T {NFIN=1: master keeper} 790 705 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 660 0 0 {name=N15 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 630 2 1 {name=l57 lab=s}
C {lab_pin.sym} 1120 660 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1160 690 2 1 {name=l59 lab=mb}
C {lab_pin.sym} 1160 660 2 1 {name=l60 lab=VSS}
T {NFIN=1: slave input, open while CK is high} 1210 705 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 660 0 0 {name=N16 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 630 2 1 {name=l61 lab=s}
C {lab_pin.sym} 1540 660 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1580 690 2 1 {name=l63 lab=mb}
C {lab_pin.sym} 1580 660 2 1 {name=l64 lab=VDD}
T {NFIN=1: slave input} 1630 705 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 880 0 0 {name=N17 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 850 2 1 {name=l65 lab=q1}
C {lab_pin.sym} 280 880 0 0 {name=l66 lab=s}
C {lab_pin.sym} 320 910 2 1 {name=l67 lab=VDD}
C {lab_pin.sym} 320 880 2 1 {name=l68 lab=VDD}
T {NFIN=2: two-high pull-up of the NOR} 370 925 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 880 0 0 {name=N18 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 850 2 1 {name=l69 lab=Q}
C {lab_pin.sym} 700 880 0 0 {name=l70 lab=r}
C {lab_pin.sym} 740 910 2 1 {name=l71 lab=q1}
C {lab_pin.sym} 740 880 2 1 {name=l72 lab=VDD}
T {NFIN=2: two-high pull-up} 790 925 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 880 0 0 {name=N19 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 850 2 1 {name=l73 lab=Q}
C {lab_pin.sym} 1120 880 0 0 {name=l74 lab=s}
C {lab_pin.sym} 1160 910 2 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1160 880 2 1 {name=l76 lab=VSS}
T {NFIN=1: NOR, reset forces Q low} 1210 925 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 880 0 0 {name=N20 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 850 2 1 {name=l77 lab=Q}
C {lab_pin.sym} 1540 880 0 0 {name=l78 lab=r}
C {lab_pin.sym} 1580 910 2 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 880 2 1 {name=l80 lab=VSS}
T {NFIN=1: NOR} 1630 925 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 1100 0 0 {name=N21 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 1070 2 1 {name=l81 lab=s2}
C {lab_pin.sym} 280 1100 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 320 1130 2 1 {name=l83 lab=VDD}
C {lab_pin.sym} 320 1100 2 1 {name=l84 lab=VDD}
T {NFIN=1: slave keeper, on while CK is low} 370 1145 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 1100 0 0 {name=N22 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 1070 2 1 {name=l85 lab=s}
C {lab_pin.sym} 700 1100 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 740 1130 2 1 {name=l87 lab=s2}
C {lab_pin.sym} 740 1100 2 1 {name=l88 lab=VDD}
T {NFIN=1: slave keeper} 790 1145 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 1100 0 0 {name=N23 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 1070 2 1 {name=l89 lab=s}
C {lab_pin.sym} 1120 1100 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1160 1130 2 1 {name=l91 lab=s3}
C {lab_pin.sym} 1160 1100 2 1 {name=l92 lab=VSS}
T {NFIN=1: slave keeper} 1210 1145 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 1100 0 0 {name=N24 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 1070 2 1 {name=l93 lab=s3}
C {lab_pin.sym} 1540 1100 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1580 1130 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 1100 2 1 {name=l96 lab=VSS}
T {NFIN=1: slave keeper} 1630 1145 0 0 0.2 0.2 {}
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
