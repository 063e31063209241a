v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 200 0 0 0 {name=N1 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {NFIN=2: tau near 6 ps into one stage and one sampler} 240 40 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 L=20n NFIN=2 NF=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {NFIN=2: matches N1 for close rise and fall} 640 40 0 0 0.2 0.2 {}
