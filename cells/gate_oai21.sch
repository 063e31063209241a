v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OAI21, Y = not ((A1 or A2) and B)} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 40 0 0 {name=p2 lab=A2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=B}
C {opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VDD}
T {NFIN=1: single pull-up device} 370 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=y1}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=A1}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VDD}
T {NFIN=2: two-high pull-up} 790 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=Y}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=A2}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=y1}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VDD}
T {NFIN=2: two-high pull-up} 1210 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=Y}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=y2}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VSS}
T {NFIN=2: two-high pull-down} 1630 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 220 0 0 {name=N5 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 320 190 2 1 {name=l17 lab=Y}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=A2}
C {lab_pin.sym} 320 250 2 1 {name=l19 lab=y2}
C {lab_pin.sym} 320 220 2 1 {name=l20 lab=VSS}
T {NFIN=2: two-high pull-down} 370 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 220 0 0 {name=N6 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 740 190 2 1 {name=l21 lab=y2}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=B}
C {lab_pin.sym} 740 250 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 740 220 2 1 {name=l24 lab=VSS}
T {NFIN=2: two-high pull-down} 790 265 0 0 0.2 0.2 {}
