* Lawtick top level

.subckt lawtick REF_IN BIAS_EN DCO_EN
+ BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DIV_N3 DIV_N2 DIV_N1 DIV_N0 DIV_RSTB GATE_EN
+ CKREF DIV
+ TDC15 TDC14 TDC13 TDC12 TDC11 TDC10 TDC9 TDC8 TDC7 TDC6 TDC5 TDC4 TDC3 TDC2 TDC1 TDC0
+ CKOUT VDD VSS

* Reference and phase detection
Xrefbuf REF_IN CKREF VDD VSS refbuf
Xtdc DIV CKREF
+ TDC15 TDC14 TDC13 TDC12 TDC11 TDC10 TDC9 TDC8 TDC7 TDC6 TDC5 TDC4 TDC3 TDC2 TDC1 TDC0
+ VDD VSS tdc

* Oscillator and bias
Xbias BIAS_EN VREF VBP VDD VSS vref_bias
Xdco BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DCO_EN VBP VREF CK RUN VDD VSS dco

* Feedback divider and output
Xdivider CK DIV_N3 DIV_N2 DIV_N1 DIV_N0 DIV_RSTB DIV VDD VSS divider
Xoutgate CK GATE_EN RUN CKOUT VDD VSS outgate
.ends
