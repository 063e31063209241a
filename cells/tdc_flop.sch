v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 120 0 0 {name=p4 lab=CKN}
C {opin.sym} -200 160 0 0 {name=p5 lab=Q}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {nmos_lvt.sym} 1000 0 0 0 {name=N3 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=LEFT}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=CKN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {NFIN=1: pass gate, smallest load on the tap} 1040 40 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1400 0 0 0 {name=N4 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=LEFT}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VDD}
T {NFIN=1: completes N3 so rise and fall track alike. CK and CKN must switch together, because the device that closes last favours one direction of the tap} 1440 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 200 0 0 {name=N5 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=RIGHT}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=CKN}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {matches N3} 240 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N6 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=RIGHT}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VDD}
T {matches N4} 640 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 200 0 0 {name=N7 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=LEFT}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=RIGHT}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=TOP_LEFT}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {NFIN=1: latch, regenerates from the sampled voltages} 1040 240 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 200 0 0 {name=N8 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=LEFT}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=RIGHT}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=BOTTOM_LEFT}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VSS}
T {NFIN=1: latch, matches N7 in strength} 1440 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 400 0 0 {name=N9 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=RIGHT}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=LEFT}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=TOP_RIGHT}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VDD}
T {matches N7} 240 440 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N10 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=RIGHT}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=LEFT}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=BOTTOM_RIGHT}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
T {matches N8} 640 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 400 0 0 {name=N11 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=TOP_LEFT}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=CKN}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {NFIN=1: own header per side, so no path joins LEFT and RIGHT while tracking} 1040 440 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 400 0 0 {name=N12 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=BOTTOM_LEFT}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l48 lab=VSS}
T {NFIN=1: own footer per side, as N11} 1440 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 600 0 0 {name=N13 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=TOP_RIGHT}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=CKN}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VDD}
T {matches N11} 240 640 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N14 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=BOTTOM_RIGHT}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
T {matches N12} 640 640 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 600 0 0 {name=N15 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=RIGHT}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VDD}
T {NFIN=1: drives one retime flop, on the supply so Q never reaches LEFT} 1040 640 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 600 0 0 {name=N16 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 570 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=RIGHT}
C {lab_pin.sym} 1420 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l64 lab=VSS}
T {matches N15} 1440 640 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 800 0 0 {name=N17 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=SPARE}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=LEFT}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VDD}
T {copies the load of N15 onto LEFT so the latch has no offset} 240 840 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 800 0 0 {name=N18 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 770 0 0 {name=l69 lab=SPARE}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=LEFT}
C {lab_pin.sym} 620 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l72 lab=VSS}
T {copies the load of N16 onto LEFT} 640 840 0 0 0.2 0.2 {}
