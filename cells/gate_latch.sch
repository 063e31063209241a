v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static latch, transparent while G is high} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 40 0 0 {name=p2 lab=G}
C {ipin.sym} 0 80 0 0 {name=p3 lab=GB}
C {opin.sym} 0 120 0 0 {name=p4 lab=Q}
C {opin.sym} 0 160 0 0 {name=p5 lab=QB}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {nmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=Q}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=D}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VSS}
T {NFIN=1: static data, a cycle to settle} 370 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=Q}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=D}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VDD}
T {NFIN=1: static data, a cycle to settle} 790 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=QB}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VDD}
T {NFIN=1: drives two mux gates} 1210 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=QB}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VSS}
T {NFIN=1: drives two mux gates} 1630 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 220 0 0 {name=N5 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 320 190 2 1 {name=l17 lab=q1}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 320 250 2 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 220 2 1 {name=l20 lab=VDD}
T {NFIN=1: keeper, off while G is high} 370 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 720 220 0 0 {name=N6 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 740 190 2 1 {name=l21 lab=Q}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=G}
C {lab_pin.sym} 740 250 2 1 {name=l23 lab=q1}
C {lab_pin.sym} 740 220 2 1 {name=l24 lab=VDD}
T {NFIN=1: keeper} 790 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 220 0 0 {name=N7 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1160 190 2 1 {name=l25 lab=Q}
C {lab_pin.sym} 1120 220 0 0 {name=l26 lab=GB}
C {lab_pin.sym} 1160 250 2 1 {name=l27 lab=q2}
C {lab_pin.sym} 1160 220 2 1 {name=l28 lab=VSS}
T {NFIN=1: keeper} 1210 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 220 0 0 {name=N8 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1580 190 2 1 {name=l29 lab=q2}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 1580 250 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 220 2 1 {name=l32 lab=VSS}
T {NFIN=1: keeper} 1630 265 0 0 0.2 0.2 {}
