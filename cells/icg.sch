v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate, latch open while CK is low} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=EN}
C {opin.sym} 0 80 0 0 {name=p3 lab=GCK}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 -30 2 1 {name=l1 lab=ckb}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 320 30 2 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 2 1 {name=l4 lab=VDD}
T {NFIN=1: local clock for the latch} 370 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 0 0 0 {name=N2 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 -30 2 1 {name=l5 lab=ckb}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 740 30 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 740 0 2 1 {name=l8 lab=VSS}
T {NFIN=1: local clock} 790 45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1140 0 0 0 {name=N3 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 -30 2 1 {name=l9 lab=l}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1160 30 2 1 {name=l11 lab=EN}
C {lab_pin.sym} 1160 0 2 1 {name=l12 lab=VSS}
T {NFIN=1: latch input, open while CK is low} 1210 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 0 0 0 {name=N4 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 -30 2 1 {name=l13 lab=l}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1580 30 2 1 {name=l15 lab=EN}
C {lab_pin.sym} 1580 0 2 1 {name=l16 lab=VDD}
T {NFIN=1: latch input} 1630 45 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 220 0 0 {name=N5 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 190 2 1 {name=l17 lab=lb}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=l}
C {lab_pin.sym} 320 250 2 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 220 2 1 {name=l20 lab=VDD}
T {NFIN=1: latch inverter} 370 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 220 0 0 {name=N6 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 190 2 1 {name=l21 lab=lb}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=l}
C {lab_pin.sym} 740 250 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 740 220 2 1 {name=l24 lab=VSS}
T {NFIN=1: latch inverter} 790 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 220 0 0 {name=N7 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 190 2 1 {name=l25 lab=k1}
C {lab_pin.sym} 1120 220 0 0 {name=l26 lab=lb}
C {lab_pin.sym} 1160 250 2 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1160 220 2 1 {name=l28 lab=VDD}
T {NFIN=1: keeper, on while CK is high} 1210 265 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 220 0 0 {name=N8 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 190 2 1 {name=l29 lab=l}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1580 250 2 1 {name=l31 lab=k1}
C {lab_pin.sym} 1580 220 2 1 {name=l32 lab=VDD}
T {NFIN=1: keeper} 1630 265 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 440 0 0 {name=N9 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 410 2 1 {name=l33 lab=l}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 320 470 2 1 {name=l35 lab=k2}
C {lab_pin.sym} 320 440 2 1 {name=l36 lab=VSS}
T {NFIN=1: keeper} 370 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 440 0 0 {name=N10 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 410 2 1 {name=l37 lab=k2}
C {lab_pin.sym} 700 440 0 0 {name=l38 lab=lb}
C {lab_pin.sym} 740 470 2 1 {name=l39 lab=VSS}
C {lab_pin.sym} 740 440 2 1 {name=l40 lab=VSS}
T {NFIN=1: keeper} 790 485 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 440 0 0 {name=N11 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 410 2 1 {name=l41 lab=gb}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1160 470 2 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1160 440 2 1 {name=l44 lab=VDD}
T {NFIN=4: NAND pull-up, sets the gated rising edge; 4 fins halve the edge and its offset for the duty} 1210 485 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1560 440 0 0 {name=N12 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 410 2 1 {name=l45 lab=gb}
C {lab_pin.sym} 1540 440 0 0 {name=l46 lab=l}
C {lab_pin.sym} 1580 470 2 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 440 2 1 {name=l48 lab=VDD}
T {NFIN=4: NAND pull-up} 1630 485 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 660 0 0 {name=N13 L=20n NFIN=6 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 320 630 2 1 {name=l49 lab=gb}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 320 690 2 1 {name=l51 lab=g1}
C {lab_pin.sym} 320 660 2 1 {name=l52 lab=VSS}
T {NFIN=6: two-high pull-down, CK nearest the output; sized with N11 for the duty} 370 705 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 720 660 0 0 {name=N14 L=20n NFIN=6 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 740 630 2 1 {name=l53 lab=g1}
C {lab_pin.sym} 700 660 0 0 {name=l54 lab=l}
C {lab_pin.sym} 740 690 2 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 660 2 1 {name=l56 lab=VSS}
T {NFIN=6: two-high pull-down} 790 705 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1140 660 0 0 {name=N15 L=20n NFIN=3 NF=4 VTMC=vt_mismatch}
C {lab_pin.sym} 1160 630 2 1 {name=l57 lab=GCK}
C {lab_pin.sym} 1120 660 0 0 {name=l58 lab=gb}
C {lab_pin.sym} 1160 690 2 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1160 660 2 1 {name=l60 lab=VDD}
T {NFIN=3 NF=4: fan-out of about 2 into the first buffer stage, so its offset moves the duty less} 1210 705 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1560 660 0 0 {name=N16 L=20n NFIN=3 NF=4 VTMC=vt_mismatch}
C {lab_pin.sym} 1580 630 2 1 {name=l61 lab=GCK}
C {lab_pin.sym} 1540 660 0 0 {name=l62 lab=gb}
C {lab_pin.sym} 1580 690 2 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 660 2 1 {name=l64 lab=VSS}
T {NFIN=3 NF=4: as N15} 1630 705 0 0 0.2 0.2 {}
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
