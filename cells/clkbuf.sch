v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock buffer} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 0 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=4 NF=7 VTMC=vt_mismatch}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VDD}
T {NFIN=4 NF=7: fan-out of about 5 into N3 and N4} 370 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=4 NF=7 VTMC=vt_mismatch}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=mid}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VSS}
T {NFIN=4 NF=7: fan-out of about 5} 790 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=4 NF=40 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=Y}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VDD}
T {NFIN=4 NF=40: rising edge under 20 ps into 50 fF at ss} 1210 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=4 NF=32 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=Y}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VSS}
T {NFIN=4 NF=32: falling edge under 20 ps into 50 fF at ss} 1630 45 0 0 0.2 0.2 {}
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
