* Lawtick output gate

.subckt outgate CK GATE_EN RUN CKOUT VDD VSS

* Hold the synchroniser for 4 CK cycles after RUN rises
* RUN falls only once the DCO has parked CK low, so the enable never clears
* inside a high pulse
Xhold1 VDD CK RUN hold1 VDD VSS sync_flop
Xhold2 hold1 CK RUN hold2 VDD VSS sync_flop
Xhold3 hold2 CK RUN hold3 VDD VSS sync_flop
Xhold4 hold3 CK RUN ready VDD VSS sync_flop

* Synchronise GATE_EN
Xsync1 GATE_EN CK ready enable1 VDD VSS sync_flop
Xsync2 enable1 CK ready enable2 VDD VSS sync_flop

* Gate whole pulses and drive the output
Xicg CK enable2 gated VDD VSS icg
Xbuffer gated CKOUT VDD VSS clkbuf

.ends
