* Lawtick divider

.subckt divider CK DIV_N3 DIV_N2 DIV_N1 DIV_N0 DIV_RSTB DIV VDD VSS

* Release reset on a CK falling edge
* A static flop is used here because CK can rest low for a long time just
* before release, and a TSPC flop clocked by CKB would float in that phase.
Xck_inv CK ckb VDD VSS gate_inv
Xsync VDD ckb DIV_RSTB run VDD VSS sync_flop
Xstop_inv run stop VDD VSS gate_inv

* Johnson ring, entry point set by the ratio
* Each flop inverts, so odd positions hold the complement. Reset leaves the
* state one step before DIV rises whatever the ratio.
Xff1 fb CK VDD stop qn1 VDD VSS tspc_flop
Xmux2 qn1 fbb s2 s2b d2 VDD VSS gate_mux2
Xff2 d2 CK run VSS qn2 VDD VSS tspc_flop
Xmux3 qn2 fb s3 s3b d3 VDD VSS gate_mux2
Xff3 d3 CK VDD stop qn3 VDD VSS tspc_flop
Xmux4 qn3 fbb s4 s4b d4 VDD VSS gate_mux2
Xff4 d4 CK run VSS qn4 VDD VSS tspc_flop
Xff5 qn4 CK VDD stop qn5 VDD VSS tspc_flop
Xff6 qn5 CK VDD stop qn6 VDD VSS tspc_flop

* Feedback, skipping one state for odd ratios
Xa6_inv qn6 a6b VDD VSS gate_inv
Xfb_oai odd_b qn5 a6b fbb VDD VSS gate_oai21
Xfb_inv fbb fb VDD VSS gate_inv

* Drive the TDC input
Xdiv_inv a6b DIV VDD VSS gate_inv_x4

* Load the ratio in the cycle before DIV rises
Xtc_nor qn5 qn6 tc VDD VSS gate_nor2
Xtc_inv tc tcb VDD VSS gate_inv
Xdecode DIV_N3 DIV_N2 DIV_N1 DIV_N0 n2 n3 n4 VDD VSS gate_decode
Xlatch2 n2 tc tcb s2 s2b VDD VSS gate_latch
Xlatch3 n3 tc tcb s3 s3b VDD VSS gate_latch
Xlatch4 n4 tc tcb s4 s4b VDD VSS gate_latch
Xlatch_odd DIV_N0 tc tcb odd odd_b VDD VSS gate_latch

.ends
