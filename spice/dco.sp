* Lawtick DCO

.subckt dco BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DCO_EN VBP VREF CK RUN VDD VSS

* Charging current from the band and fine codes
Xidac BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ VBP IOUT VDD VSS idac

* Take DCO_EN's fall at a falling CK edge
* RUN then falls early in a low phase, far from the comparator's next
* decision, so a stop never cuts a CK pulse. A delayed copy of DCO_EN also
* stops a DCO that has no CK edges, and leaves one DC solution.
Xstop DCO_EN CK STOPQ CKN ARM RUN VDD VSS dco_stop
Xstopflop VDD CKN ARM STOPQ VDD VSS sync_flop

* Steer the current into the timing capacitors
Xcore IOUT S R RUN CK V1 V2 VDD VSS dco_core

* Compare each capacitor with VREF and latch the steering state
Xddlc V1 V2 VREF S R RUN VBP VDD VSS ddlc
.ends
