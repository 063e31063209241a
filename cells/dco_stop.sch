v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO stop: DCO_EN's fall taken at a falling CK edge} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=DCO_EN}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=STOPQ}
C {opin.sym} -300 -40 0 0 {name=p4 lab=CKN}
C {opin.sym} -300 -20 0 0 {name=p5 lab=ARM}
C {opin.sym} -300 0 0 0 {name=p6 lab=RUN}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p8 lab=VSS}
T {enable and clock inverters} -40 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 0 0 0 0 {name=NXN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DCO_EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {minimum, local load} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NXP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=ENX}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DCO_EN}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {minimum, local load} 50 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 200 0 0 {name=NKN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 170 2 1 {name=l9 lab=CKN}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 20 230 2 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 2 1 {name=l12 lab=VSS}
T {minimum: one more gate load on CK, against its 12-fin driver} 50 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 300 0 0 {name=NKP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 270 2 1 {name=l13 lab=CKN}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 20 330 2 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 300 2 1 {name=l16 lab=VDD}
T {minimum; CKN rises as CK falls and clocks the stop flop} 50 335 0 0 0.2 0.2 {}
T {delayed copy of DCO_EN} 380 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 420 0 0 0 {name=NDP L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 -30 2 1 {name=l17 lab=DLY}
C {lab_pin.sym} 400 0 0 0 {name=l18 lab=ENX}
C {lab_pin.sym} 440 30 2 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 0 2 1 {name=l20 lab=VDD}
T {2 fins: DLY rises within about 20 ps of DCO_EN, so start-up is not held} 470 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 100 0 0 {name=NDN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 70 2 1 {name=l21 lab=DLY}
C {lab_pin.sym} 400 100 0 0 {name=l22 lab=ENX}
C {lab_pin.sym} 440 130 2 1 {name=l23 lab=XD}
C {lab_pin.sym} 440 100 2 1 {name=l24 lab=VSS}
T {1 fin: in series with RD, which sets the fall} 470 135 0 0 0.2 0.2 {}
C {res.sym} 420 200 0 0 {name=RD value="\{1Meg*res_factor\}" m=1}
C {lab_pin.sym} 420 170 2 1 {name=l25 lab=XD}
C {lab_pin.sym} 420 230 2 1 {name=l26 lab=VSS}
T {about 3.5 ns to VDD/2 with CD at tt, against 0.75 ns of the longest half period plus Td at ss} 450 235 0 0 0.2 0.2 {}
C {capa.sym} 420 300 0 0 {name=CD value="\{4f*cap_factor\}" m=1}
C {lab_pin.sym} 420 270 2 1 {name=l27 lab=DLY}
C {lab_pin.sym} 420 330 2 1 {name=l28 lab=VSS}
T {with the gates and wire, about 5 fF on DLY} 450 335 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 400 0 0 {name=NA1N L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 370 2 1 {name=l29 lab=DA}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=DLY}
C {lab_pin.sym} 440 430 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 400 2 1 {name=l32 lab=VSS}
T {minimum; three stages square DLY's slow fall} 470 435 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 500 0 0 {name=NA1P L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 470 2 1 {name=l33 lab=DA}
C {lab_pin.sym} 400 500 0 0 {name=l34 lab=DLY}
C {lab_pin.sym} 440 530 2 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 500 2 1 {name=l36 lab=VDD}
T {minimum} 470 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 600 0 0 {name=NA2N L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 570 2 1 {name=l37 lab=DLYN}
C {lab_pin.sym} 400 600 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 440 630 2 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 600 2 1 {name=l40 lab=VSS}
T {minimum} 470 635 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 700 0 0 {name=NA2P L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 670 2 1 {name=l41 lab=DLYN}
C {lab_pin.sym} 400 700 0 0 {name=l42 lab=DA}
C {lab_pin.sym} 440 730 2 1 {name=l43 lab=VDD}
C {lab_pin.sym} 440 700 2 1 {name=l44 lab=VDD}
T {minimum} 470 735 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 800 0 0 {name=NA3N L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 770 2 1 {name=l45 lab=DLYB}
C {lab_pin.sym} 400 800 0 0 {name=l46 lab=DLYN}
C {lab_pin.sym} 440 830 2 1 {name=l47 lab=VSS}
C {lab_pin.sym} 440 800 2 1 {name=l48 lab=VSS}
T {minimum} 470 835 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 420 900 0 0 {name=NA3P L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 870 2 1 {name=l49 lab=DLYB}
C {lab_pin.sym} 400 900 0 0 {name=l50 lab=DLYN}
C {lab_pin.sym} 440 930 2 1 {name=l51 lab=VDD}
C {lab_pin.sym} 440 900 2 1 {name=l52 lab=VDD}
T {2 fins: DLYB drives both NORs} 470 935 0 0 0.2 0.2 {}
T {flop arming: NOR of DCO_EN and DLYB} 800 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 840 0 0 0 {name=NMN1 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 -30 2 1 {name=l53 lab=ARM}
C {lab_pin.sym} 820 0 0 0 {name=l54 lab=DCO_EN}
C {lab_pin.sym} 860 30 2 1 {name=l55 lab=VSS}
C {lab_pin.sym} 860 0 2 1 {name=l56 lab=VSS}
T {minimum: holds the flop reset while DCO_EN is high} 890 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 840 100 0 0 {name=NMN2 L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 70 2 1 {name=l57 lab=ARM}
C {lab_pin.sym} 820 100 0 0 {name=l58 lab=DLYB}
C {lab_pin.sym} 860 130 2 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 100 2 1 {name=l60 lab=VSS}
T {minimum: resets the flop once the unconditional stop holds RUN, so its state is defined at DC} 890 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 200 0 0 {name=NMP1 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 170 2 1 {name=l61 lab=XM}
C {lab_pin.sym} 820 200 0 0 {name=l62 lab=DCO_EN}
C {lab_pin.sym} 860 230 2 1 {name=l63 lab=VDD}
C {lab_pin.sym} 860 200 2 1 {name=l64 lab=VDD}
T {2 fins: two-high pull-up} 890 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 840 300 0 0 {name=NMP2 L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 860 270 2 1 {name=l65 lab=ARM}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=DLYB}
C {lab_pin.sym} 860 330 2 1 {name=l67 lab=XM}
C {lab_pin.sym} 860 300 2 1 {name=l68 lab=VDD}
T {2 fins: two-high pull-up} 890 335 0 0 0.2 0.2 {}
T {RUN: NOR of STOPQ and DLYB} 1220 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=NRN1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 -30 2 1 {name=l69 lab=RUN}
C {lab_pin.sym} 1240 0 0 0 {name=l70 lab=STOPQ}
C {lab_pin.sym} 1280 30 2 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 0 2 1 {name=l72 lab=VSS}
T {4 fins: RUN carries about 30 fins of gate in the comparator, the core and the output gate} 1310 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 100 0 0 {name=NRN2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 70 2 1 {name=l73 lab=RUN}
C {lab_pin.sym} 1240 100 0 0 {name=l74 lab=DLYB}
C {lab_pin.sym} 1280 130 2 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 100 2 1 {name=l76 lab=VSS}
T {4 fins: the unconditional stop, for a DCO stuck with no falling CK edge} 1310 135 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 200 0 0 {name=NRP1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 170 2 1 {name=l77 lab=XR}
C {lab_pin.sym} 1240 200 0 0 {name=l78 lab=STOPQ}
C {lab_pin.sym} 1280 230 2 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1280 200 2 1 {name=l80 lab=VDD}
T {4 fins, two-high: start-up edge about as fast as the 2-fin buffer that drove DCO_EN} 1310 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1260 300 0 0 {name=NRP2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 270 2 1 {name=l81 lab=RUN}
C {lab_pin.sym} 1240 300 0 0 {name=l82 lab=DLYB}
C {lab_pin.sym} 1280 330 2 1 {name=l83 lab=XR}
C {lab_pin.sym} 1280 300 2 1 {name=l84 lab=VDD}
T {as NRP1} 1310 335 0 0 0.2 0.2 {}
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
