v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Logic output buffer} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 0 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 L=20n NFIN=1 NF=1}
T {NFIN=1: light load on the bridge} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 200 120 0 0 {name=N2 L=20n NFIN=1 NF=1}
T {NFIN=1: light load on the bridge} 240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 500 0 0 0 {name=N3 L=20n NFIN=2 NF=1}
T {NFIN=2: drives a code input of a few fF in about 5 ps} 540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 500 120 0 0 {name=N4 L=20n NFIN=2 NF=1}
T {NFIN=2: drives a code input of a few fF in about 5 ps} 540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 90 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 480 120 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 520 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l16 lab=VSS}
