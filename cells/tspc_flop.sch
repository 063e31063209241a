v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop, QN = not D after CK rises} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CK}
C {ipin.sym} 0 80 0 0 {name=p3 lab=CLRB}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PRE}
C {opin.sym} 0 160 0 0 {name=p5 lab=QN}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VDD}
T {NFIN=2: stacked pull-up of X must charge it in half a 6 GHz cycle} 370 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=X}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=x1}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VDD}
T {NFIN=2: same stack as N1} 790 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=X}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VSS}
T {NFIN=1: single device, X is one gate load} 1210 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=Y}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VDD}
T {NFIN=1: precharges Y within the low half} 1630 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 220 0 0 {name=N5 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 320 190 2 1 {name=l17 lab=Y}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=X}
C {lab_pin.sym} 320 250 2 1 {name=l19 lab=x2}
C {lab_pin.sym} 320 220 2 1 {name=l20 lab=VSS}
T {NFIN=2: Y must fall well ahead of QN to keep the output dip small} 370 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 220 0 0 {name=N6 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 740 190 2 1 {name=l21 lab=x2}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 740 250 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 740 220 2 1 {name=l24 lab=VSS}
T {NFIN=2: same stack as N5} 790 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 220 0 0 {name=N7 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1160 190 2 1 {name=l25 lab=x4}
C {lab_pin.sym} 1120 220 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 1160 250 2 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1160 220 2 1 {name=l28 lab=VDD}
T {NFIN=2: output pull-up, drives about 1 fF} 1210 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 220 0 0 {name=N8 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1580 190 2 1 {name=l29 lab=QN}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=PRE}
C {lab_pin.sym} 1580 250 2 1 {name=l31 lab=x4}
C {lab_pin.sym} 1580 220 2 1 {name=l32 lab=VDD}
T {NFIN=2: preset blocks the pull-up, same stack as N7} 1630 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 440 0 0 {name=N9 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 320 410 2 1 {name=l33 lab=QN}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 320 470 2 1 {name=l35 lab=x3}
C {lab_pin.sym} 320 440 2 1 {name=l36 lab=VSS}
T {NFIN=2: three-high pull-down, output stage} 370 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 440 0 0 {name=N10 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 740 410 2 1 {name=l37 lab=x3}
C {lab_pin.sym} 700 440 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 740 470 2 1 {name=l39 lab=x5}
C {lab_pin.sym} 740 440 2 1 {name=l40 lab=VSS}
T {NFIN=2: same stack as N9} 790 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 440 0 0 {name=N11 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1160 410 2 1 {name=l41 lab=x5}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=CLRB}
C {lab_pin.sym} 1160 470 2 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1160 440 2 1 {name=l44 lab=VSS}
T {NFIN=2: clear blocks the pull-down, same stack as N9} 1210 485 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 440 0 0 {name=N12 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1580 410 2 1 {name=l45 lab=QN}
C {lab_pin.sym} 1540 440 0 0 {name=l46 lab=CLRB}
C {lab_pin.sym} 1580 470 2 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 440 2 1 {name=l48 lab=VDD}
T {NFIN=1: holds QN high in clear, static only} 1630 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 660 0 0 {name=N13 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 320 630 2 1 {name=l49 lab=QN}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=PRE}
C {lab_pin.sym} 320 690 2 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 660 2 1 {name=l52 lab=VSS}
T {NFIN=1: holds QN low in preset, static only} 370 705 0 0 0.2 0.2 {}
