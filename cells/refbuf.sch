v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=REF_IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=CKREF}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=UPPER}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=REF_IN}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {NFIN=2: Schmitt input} 240 40 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=SCHMITT}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=REF_IN}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=UPPER}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {Schmitt stack, matches N1} 640 40 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 0 0 0 {name=N3 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=SCHMITT}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=UPPER}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {NFIN=1: about 140 mV of hysteresis at tt} 1040 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 0 0 0 {name=N4 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=LOWER}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=REF_IN}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
T {Schmitt stack, matches N1} 1440 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 200 0 0 {name=N5 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=SCHMITT}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=REF_IN}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=LOWER}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {Schmitt stack, matches N1} 240 240 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 200 0 0 {name=N6 L=20n NFIN=1 NF=1}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=SCHMITT}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=LOWER}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VSS}
T {sets the rising threshold, matches N3} 640 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 200 0 0 {name=N7 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=DRIVE1}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=SCHMITT}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {NFIN=2: first buffer} 1040 240 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 200 0 0 {name=N8 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=DRIVE1}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=SCHMITT}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VSS}
T {matches N7} 1440 240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 200 400 0 0 {name=N9 L=20n NFIN=6 NF=1}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=DRIVE2}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=DRIVE1}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VDD}
T {NFIN=6: fanout of 3} 240 440 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N10 L=20n NFIN=6 NF=1}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=DRIVE2}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=DRIVE1}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
T {matches N9} 640 440 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1000 400 0 0 {name=N11 L=20n NFIN=4 NF=6}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=CKREF}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=DRIVE2}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {NFIN=4 NF=6: 30 fF with edges under 30 ps} 1040 440 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1400 400 0 0 {name=N12 L=20n NFIN=4 NF=6}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=CKREF}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=DRIVE2}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l48 lab=VSS}
T {matches N11} 1440 440 0 0 0.2 0.2 {}
