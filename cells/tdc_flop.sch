v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CK}
C {opin.sym} -200 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {NFIN=2: sinks both input devices} 240 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=LEFT}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {NFIN=2: tap load close to one stage input, which the reference line copies} 640 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1000 0 0 0 {name=N3 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=RIGHT}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {matches N2} 1040 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 0 0 0 {name=N4 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=SETN}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=RESETN}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=LEFT}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
T {NFIN=1: regenerates into the latch gates only} 1440 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 200 0 0 {name=N5 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=RESETN}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=SETN}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=RIGHT}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {matches N4} 240 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N6 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=SETN}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=RESETN}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VDD}
T {NFIN=1: restores the winning side} 640 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 200 0 0 {name=N7 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=RESETN}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=SETN}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {matches N6} 1040 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1400 200 0 0 {name=N8 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=SETN}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VDD}
T {NFIN=1: precharges in the 2 ns low phase} 1440 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 400 0 0 {name=N9 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=RESETN}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VDD}
T {matches N8} 240 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 400 0 0 {name=N10 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=LEFT}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VDD}
T {NFIN=1: clears the inner node so no decision is kept} 640 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 400 0 0 {name=N11 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=RIGHT}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {matches N10} 1040 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1400 400 0 0 {name=N12 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=SETN}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l48 lab=VDD}
T {NFIN=1: drives one retime flop} 1440 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 600 0 0 {name=N13 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=QN}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VDD}
T {NAND pull-up, minimum} 240 640 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N14 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=SETN}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=STACK_Q}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
T {NAND stack, minimum} 640 640 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1000 600 0 0 {name=N15 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=STACK_Q}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=QN}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VSS}
T {NAND stack, minimum} 1040 640 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1400 600 0 0 {name=N16 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1420 570 0 0 {name=l61 lab=QN}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=RESETN}
C {lab_pin.sym} 1420 630 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l64 lab=VDD}
T {matches N12} 1440 640 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 800 0 0 {name=N17 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=QN}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VDD}
T {matches N13} 240 840 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 800 0 0 {name=N18 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 770 0 0 {name=l69 lab=QN}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=RESETN}
C {lab_pin.sym} 620 830 0 0 {name=l71 lab=STACK_QN}
C {lab_pin.sym} 620 800 0 0 {name=l72 lab=VSS}
T {matches N14} 640 840 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1000 800 0 0 {name=N19 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=STACK_QN}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=VSS}
T {matches N15} 1040 840 0 0 0.2 0.2 {}
