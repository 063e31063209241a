* Lawtick DCO

.subckt dco BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DCO_EN VBP VREF CK VDD VSS

* Charging current from the band and fine codes
Xidac BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ VBP IOUT VDD VSS idac

* Steer the current into the timing capacitors
Xcore IOUT S R DCO_EN CK V1 V2 VDD VSS dco_core

* Compare each capacitor with VREF and latch the steering state
Xddlc V1 V2 VREF S R DCO_EN VBP VDD VSS ddlc
.ends
