* Lawtick output gate

.subckt outgate CK GATE_EN DCO_EN CKOUT VDD VSS

* Hold the synchroniser for 4 CK cycles after DCO_EN rises
Xhold1 VDD CK DCO_EN hold1 VDD VSS sync_flop
Xhold2 hold1 CK DCO_EN hold2 VDD VSS sync_flop
Xhold3 hold2 CK DCO_EN hold3 VDD VSS sync_flop
Xhold4 hold3 CK DCO_EN ready VDD VSS sync_flop

* Synchronise GATE_EN
Xsync1 GATE_EN CK ready enable1 VDD VSS sync_flop
Xsync2 enable1 CK ready enable2 VDD VSS sync_flop

* Gate whole pulses and drive the output
Xicg CK enable2 gated VDD VSS icg
Xbuffer gated CKOUT VDD VSS clkbuf

.ends
