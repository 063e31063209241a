v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO core: cascode, steering, timing capacitors} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IOUT}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=S}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=R}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=DCO_EN}
C {opin.sym} -300 -20 0 0 {name=p5 lab=CK}
C {opin.sym} -300 0 0 0 {name=p6 lab=V1}
C {opin.sym} -300 20 0 0 {name=p7 lab=V2}
C {iopin.sym} -300 40 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p9 lab=VSS}
T {enable inverter} -40 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 0 0 0 0 {name=NEN L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 -30 2 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DCO_EN}
C {lab_pin.sym} 20 30 2 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 1 {name=l4 lab=VSS}
T {minimum, local load} 50 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 100 0 0 {name=NEP L=20n NFIN=1 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 20 70 2 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DCO_EN}
C {lab_pin.sym} 20 130 2 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 100 2 1 {name=l8 lab=VDD}
T {minimum, local load} 50 135 0 0 0.2 0.2 {}
T {cascode and steering} 380 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 420 0 0 0 {name=NCAS L=20n NFIN=40 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 -30 2 1 {name=l9 lab=STEER}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 440 30 2 1 {name=l11 lab=IOUT}
C {lab_pin.sym} 440 0 2 1 {name=l12 lab=VDD}
T {gate at VSS: 5 uA a fin at the top band keeps the DAC 0.25 V from VDD} 470 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 100 0 0 {name=NST1 L=20n NFIN=24 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 70 2 1 {name=l13 lab=STEER}
C {lab_pin.sym} 400 100 0 0 {name=l14 lab=R}
C {lab_pin.sym} 440 130 2 1 {name=l15 lab=V1}
C {lab_pin.sym} 440 100 2 1 {name=l16 lab=VSS}
T {24 fins: 60 mV drop at 200 uA with 0.4 V of drive} 470 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 420 200 0 0 {name=NST2 L=20n NFIN=24 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 440 170 2 1 {name=l17 lab=STEER}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=S}
C {lab_pin.sym} 440 230 2 1 {name=l19 lab=V2}
C {lab_pin.sym} 440 200 2 1 {name=l20 lab=VSS}
T {as NST1} 470 235 0 0 0.2 0.2 {}
T {timing capacitors} 800 -140 0 0 0.4 0.4 {}
C {capa.sym} 840 0 0 0 {name=C1 value="\{60f*cap_factor\}" m=1}
C {lab_pin.sym} 840 -30 2 1 {name=l21 lab=V1}
C {lab_pin.sym} 840 30 2 1 {name=l22 lab=VSS}
T {timing capacitor, 6 fF of parasitics add to it} 870 35 0 0 0.2 0.2 {}
C {capa.sym} 840 100 0 0 {name=C2 value="\{60f*cap_factor\}" m=1}
C {lab_pin.sym} 840 70 2 1 {name=l23 lab=V2}
C {lab_pin.sym} 840 130 2 1 {name=l24 lab=VSS}
T {as C1} 870 135 0 0 0.2 0.2 {}
T {reset switches} 1220 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1260 0 0 0 {name=ND1 L=20n NFIN=32 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 -30 2 1 {name=l25 lab=V1}
C {lab_pin.sym} 1240 0 0 0 {name=l26 lab=S}
C {lab_pin.sym} 1280 30 2 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1280 0 2 1 {name=l28 lab=VSS}
T {32 fins: reset time constant under 20 ps at ss} 1310 35 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 100 0 0 {name=ND2 L=20n NFIN=32 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 70 2 1 {name=l29 lab=V2}
C {lab_pin.sym} 1240 100 0 0 {name=l30 lab=R}
C {lab_pin.sym} 1280 130 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 100 2 1 {name=l32 lab=VSS}
T {as ND1} 1310 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 200 0 0 {name=NE1 L=20n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 170 2 1 {name=l33 lab=V1}
C {lab_pin.sym} 1240 200 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1280 230 2 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 200 2 1 {name=l36 lab=VSS}
T {holds C1 at ground with the DAC current flowing} 1310 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1260 300 0 0 {name=NE2 L=20n NFIN=8 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1280 270 2 1 {name=l37 lab=V2}
C {lab_pin.sym} 1240 300 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 1280 330 2 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 300 2 1 {name=l40 lab=VSS}
T {as NE1} 1310 335 0 0 0.2 0.2 {}
T {clock buffer, from the latch output Q} 1640 -140 0 0 0.4 0.4 {}
C {nmos_lvt.sym} 1680 0 0 0 {name=NO1N L=40n NFIN=3 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 -30 2 1 {name=l41 lab=CKB}
C {lab_pin.sym} 1660 0 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1700 30 2 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 0 2 1 {name=l44 lab=VSS}
T {weak and long: delays the rising CK edge by the extra stage of the falling Q edge, which centres the nominal duty within 0.15 % at both ends of the range at tt, ss and ff; 3 fins at 40 nm for 10 mV of offset sigma} 1730 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 100 0 0 {name=NO1P L=20n NFIN=4 NF=2 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 70 2 1 {name=l45 lab=CKB}
C {lab_pin.sym} 1660 100 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1700 130 2 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1700 100 2 1 {name=l48 lab=VDD}
T {8 fins: drives NO2 as fast as 2 fins drove the 3-fin stage} 1730 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1680 200 0 0 {name=NO2N L=20n NFIN=4 NF=3 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 170 2 1 {name=l49 lab=CK}
C {lab_pin.sym} 1660 200 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 1700 230 2 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1700 200 2 1 {name=l52 lab=VSS}
T {12 fins: CK drives the divider and the output gate with edges near 10 ps, so their thresholds and its own offset move the duty little} 1730 235 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1680 300 0 0 {name=NO2P L=20n NFIN=4 NF=3 VTMC=vt_mismatch}
C {lab_pin.sym} 1700 270 2 1 {name=l53 lab=CK}
C {lab_pin.sym} 1660 300 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 1700 330 2 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1700 300 2 1 {name=l56 lab=VDD}
T {as NO2N} 1730 335 0 0 0.2 0.2 {}
T {set-reset latch of S and R: Q rises when R is cleared and falls when S is cleared, so both CK edges come through the clearing path of one half} 2040 -140 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 2080 0 0 0 {name=NL1P1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 -30 2 1 {name=l57 lab=Q}
C {lab_pin.sym} 2060 0 0 0 {name=l58 lab=R}
C {lab_pin.sym} 2100 30 2 1 {name=l59 lab=QP}
C {lab_pin.sym} 2100 0 2 1 {name=l60 lab=VDD}
T {4 fins: 12.5 mV of offset sigma; pulls Q up through NLEP when R falls: the S half has cleared R} 2130 35 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2080 100 0 0 {name=NL1P2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 70 2 1 {name=l61 lab=Q}
C {lab_pin.sym} 2060 100 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 2100 130 2 1 {name=l63 lab=QP}
C {lab_pin.sym} 2100 100 2 1 {name=l64 lab=VDD}
T {4 fins: 12.5 mV of offset sigma; holds Q high through NLEP} 2130 135 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 200 0 0 {name=NL1N1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 170 2 1 {name=l65 lab=Q}
C {lab_pin.sym} 2060 200 0 0 {name=l66 lab=R}
C {lab_pin.sym} 2100 230 2 1 {name=l67 lab=XL1}
C {lab_pin.sym} 2100 200 2 1 {name=l68 lab=VSS}
T {4 fins: 12.5 mV of offset sigma; with NL1N2 pulls Q down once QB has risen} 2130 235 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 300 0 0 {name=NL1N2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 270 2 1 {name=l69 lab=XL1}
C {lab_pin.sym} 2060 300 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 2100 330 2 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2100 300 2 1 {name=l72 lab=VSS}
T {4 fins: 12.5 mV of offset sigma; as NL1N1} 2130 335 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2080 400 0 0 {name=NL2P1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 370 2 1 {name=l73 lab=QB}
C {lab_pin.sym} 2060 400 0 0 {name=l74 lab=S}
C {lab_pin.sym} 2100 430 2 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2100 400 2 1 {name=l76 lab=VDD}
T {4 fins: 12.5 mV of offset sigma; pulls QB up when S falls: the R half has cleared S} 2130 435 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2080 500 0 0 {name=NL2P2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 470 2 1 {name=l77 lab=QB}
C {lab_pin.sym} 2060 500 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 2100 530 2 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2100 500 2 1 {name=l80 lab=VDD}
T {4 fins: 12.5 mV of offset sigma; holds QB high} 2130 535 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 600 0 0 {name=NL2N1 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 570 2 1 {name=l81 lab=QB}
C {lab_pin.sym} 2060 600 0 0 {name=l82 lab=S}
C {lab_pin.sym} 2100 630 2 1 {name=l83 lab=XL2}
C {lab_pin.sym} 2100 600 2 1 {name=l84 lab=VSS}
T {4 fins: 12.5 mV of offset sigma; with NL2N2 pulls QB down once Q has risen} 2130 635 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 700 0 0 {name=NL2N2 L=20n NFIN=4 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 670 2 1 {name=l85 lab=XL2}
C {lab_pin.sym} 2060 700 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 2100 730 2 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2100 700 2 1 {name=l88 lab=VSS}
T {4 fins: 12.5 mV of offset sigma; as NL2N1} 2130 735 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2080 800 0 0 {name=NLEP L=20n NFIN=16 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 770 2 1 {name=l89 lab=QP}
C {lab_pin.sym} 2060 800 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 2100 830 2 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2100 800 2 1 {name=l92 lab=VDD}
T {16 fins: in series with Q's pull-up, so that it adds little to Q's rising edge; open while DCO_EN is low, so the latch has no second state then} 2130 835 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2080 900 0 0 {name=NLE L=20n NFIN=2 NF=1 VTMC=vt_mismatch}
C {lab_pin.sym} 2100 870 2 1 {name=l93 lab=Q}
C {lab_pin.sym} 2060 900 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 2100 930 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2100 900 2 1 {name=l96 lab=VSS}
T {2 fins: holds Q low while DCO_EN is low, so CK starts low and the operating point has one solution} 2130 935 0 0 0.2 0.2 {}
C {code_shown.sym} -300 400 0 0 {name=DEFAULTS only_toplevel=false place=header value=".param vt_mismatch=0"}
T {mismatch runs set vt_mismatch=1 after this netlist} -300 480 0 0 0.2 0.2 {}
