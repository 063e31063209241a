* DCO level with wire load on V1 and V2

.subckt dco BAND4 BAND3 BAND2 BAND1 BAND0  FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0  DCO_EN VBP VREF CK RUN VDD VSS
Xidac BAND4 BAND3 BAND2 BAND1 BAND0  FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0  VBP IOUT VDD VSS idac
Xstop DCO_EN CK STOPQ CKN ARM RUN VDD VSS dco_stop
Xstopflop VDD CKN ARM STOPQ VDD VSS sync_flop
Xcore IOUT S R RUN CK V1 V2 VDD VSS dco_core
Xddlc V1 V2 VREF S R RUN VBP VDD VSS ddlc
Cwire4 V1 VSS {wire_ff*1f}
Cwire5 V2 VSS {wire_ff*1f}
.ends
