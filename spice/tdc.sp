* Lawtick TDC

.subckt tdc DIV CKREF TDC15 TDC14 TDC13 TDC12 TDC11 TDC10 TDC9 TDC8 TDC7 TDC6 TDC5 TDC4 TDC3 TDC2 TDC1 TDC0 VDD VSS

* Buffer DIV into the line
Xdiv_in DIV DIV_N VDD VSS tdc_stage
Xline0 DIV_N LINE0 VDD VSS tdc_stage

* Run the line, 2 stages ahead of the first tap and one load stage past the last
Xline1 LINE0 LINE1 VDD VSS tdc_stage
Xline2 LINE1 LINE2 VDD VSS tdc_stage
Xline3 LINE2 LINE3 VDD VSS tdc_stage
Xline4 LINE3 LINE4 VDD VSS tdc_stage
Xline5 LINE4 LINE5 VDD VSS tdc_stage
Xline6 LINE5 LINE6 VDD VSS tdc_stage
Xline7 LINE6 LINE7 VDD VSS tdc_stage
Xline8 LINE7 LINE8 VDD VSS tdc_stage
Xline9 LINE8 LINE9 VDD VSS tdc_stage
Xline10 LINE9 LINE10 VDD VSS tdc_stage
Xline11 LINE10 LINE11 VDD VSS tdc_stage
Xline12 LINE11 LINE12 VDD VSS tdc_stage
Xline13 LINE12 LINE13 VDD VSS tdc_stage
Xline14 LINE13 LINE14 VDD VSS tdc_stage
Xline15 LINE14 LINE15 VDD VSS tdc_stage
Xline16 LINE15 LINE16 VDD VSS tdc_stage
Xline17 LINE16 LINE17 VDD VSS tdc_stage
Xline18 LINE17 LINE18 VDD VSS tdc_stage
Xline_load0 LINE0 LINE_LOAD0 VDD VSS tdc_stage
Xline_load1 LINE1 LINE_LOAD1 VDD VSS tdc_stage

* Buffer CKREF exactly as DIV
Xref_in CKREF REF_N VDD VSS tdc_stage
Xdelay0 REF_N DELAY0 VDD VSS tdc_stage

* Delay the reference by 8 stages, each with a stage as its tap load
Xdelay1 DELAY0 DELAY1 VDD VSS tdc_stage
Xdelay2 DELAY1 DELAY2 VDD VSS tdc_stage
Xdelay3 DELAY2 DELAY3 VDD VSS tdc_stage
Xdelay4 DELAY3 DELAY4 VDD VSS tdc_stage
Xdelay5 DELAY4 DELAY5 VDD VSS tdc_stage
Xdelay6 DELAY5 DELAY6 VDD VSS tdc_stage
Xdelay7 DELAY6 DELAY7 VDD VSS tdc_stage
Xdelay8 DELAY7 DELAY8 VDD VSS tdc_stage
Xdelay_load0 DELAY0 DELAY_LOAD0 VDD VSS tdc_stage
Xdelay_load1 DELAY1 DELAY_LOAD1 VDD VSS tdc_stage
Xdelay_load2 DELAY2 DELAY_LOAD2 VDD VSS tdc_stage
Xdelay_load3 DELAY3 DELAY_LOAD3 VDD VSS tdc_stage
Xdelay_load4 DELAY4 DELAY_LOAD4 VDD VSS tdc_stage
Xdelay_load5 DELAY5 DELAY_LOAD5 VDD VSS tdc_stage
Xdelay_load6 DELAY6 DELAY_LOAD6 VDD VSS tdc_stage
Xdelay_load7 DELAY7 DELAY_LOAD7 VDD VSS tdc_stage

* Hold the mid-rail level
* Stages with input tied to output set MID at the switching point of the line,
* so rising and falling taps are judged at the same level. Six in parallel keep
* MID still while the 16 pass gates close on it.
Xmid0 MID MID VDD VSS tdc_stage
Xmid1 MID MID VDD VSS tdc_stage
Xmid2 MID MID VDD VSS tdc_stage
Xmid3 MID MID VDD VSS tdc_stage
Xmid4 MID MID VDD VSS tdc_stage
Xmid5 MID MID VDD VSS tdc_stage

* Drive the sense clock
Xsample_n0 DELAY8 SAMPLE_N VDD VSS tdc_stage
Xsample_n1 DELAY8 SAMPLE_N VDD VSS tdc_stage
Xsample0 SAMPLE_N SAMPLE VDD VSS tdc_stage
Xsample1 SAMPLE_N SAMPLE VDD VSS tdc_stage
Xsample2 SAMPLE_N SAMPLE VDD VSS tdc_stage
Xsample3 SAMPLE_N SAMPLE VDD VSS tdc_stage
Xsample4 SAMPLE_N SAMPLE VDD VSS tdc_stage
Xsample5 SAMPLE_N SAMPLE VDD VSS tdc_stage

* Drive its complement
* SAMPLE_B must fall as SAMPLE rises. An always-on pass gate stands in for the
* inverter of SAMPLE_N, so that both clocks pass the same number of stages.
* NFIN=2: with Nmatch_p, a delay near that of the two SAMPLE_N stages
Nmatch_n SAMPLE_MATCH VDD DELAY8 VSS nmos_lvt l=20n nfin=2 nf=1
* NFIN=2: matches Nmatch_n
Nmatch_p SAMPLE_MATCH VSS DELAY8 VDD pmos_lvt l=20n nfin=2 nf=1
Xsample_b0 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage
Xsample_b1 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage
Xsample_b2 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage
Xsample_b3 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage
Xsample_b4 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage
Xsample_b5 SAMPLE_MATCH SAMPLE_B VDD VSS tdc_stage

* Sample each tap against the mid-rail level, swapped on odd taps so every bit rises
Xsense0 LINE2 MID SAMPLE SAMPLE_B SENSE0 VDD VSS tdc_flop
Xsense1 MID LINE3 SAMPLE SAMPLE_B SENSE1 VDD VSS tdc_flop
Xsense2 LINE4 MID SAMPLE SAMPLE_B SENSE2 VDD VSS tdc_flop
Xsense3 MID LINE5 SAMPLE SAMPLE_B SENSE3 VDD VSS tdc_flop
Xsense4 LINE6 MID SAMPLE SAMPLE_B SENSE4 VDD VSS tdc_flop
Xsense5 MID LINE7 SAMPLE SAMPLE_B SENSE5 VDD VSS tdc_flop
Xsense6 LINE8 MID SAMPLE SAMPLE_B SENSE6 VDD VSS tdc_flop
Xsense7 MID LINE9 SAMPLE SAMPLE_B SENSE7 VDD VSS tdc_flop
Xsense8 LINE10 MID SAMPLE SAMPLE_B SENSE8 VDD VSS tdc_flop
Xsense9 MID LINE11 SAMPLE SAMPLE_B SENSE9 VDD VSS tdc_flop
Xsense10 LINE12 MID SAMPLE SAMPLE_B SENSE10 VDD VSS tdc_flop
Xsense11 MID LINE13 SAMPLE SAMPLE_B SENSE11 VDD VSS tdc_flop
Xsense12 LINE14 MID SAMPLE SAMPLE_B SENSE12 VDD VSS tdc_flop
Xsense13 MID LINE15 SAMPLE SAMPLE_B SENSE13 VDD VSS tdc_flop
Xsense14 LINE16 MID SAMPLE SAMPLE_B SENSE14 VDD VSS tdc_flop
Xsense15 MID LINE17 SAMPLE SAMPLE_B SENSE15 VDD VSS tdc_flop

* Make the retime clocks
* RETIME_CK and RETIME_CKN overlap by one inverter delay. That is safe because
* each sampler drives its output until SAMPLE falls, about 12 stages after CKREF.
Xretime_ck0 CKREF RETIME_CK VDD VSS tdc_stage
Xretime_ck1 CKREF RETIME_CK VDD VSS tdc_stage
Xretime_ckn0 RETIME_CK RETIME_CKN VDD VSS tdc_stage
Xretime_ckn1 RETIME_CK RETIME_CKN VDD VSS tdc_stage

* Retime on the falling edge of CKREF
Xretime0 SENSE0 RETIME_CK RETIME_CKN TDC0 VDD VSS retime_flop
Xretime1 SENSE1 RETIME_CK RETIME_CKN TDC1 VDD VSS retime_flop
Xretime2 SENSE2 RETIME_CK RETIME_CKN TDC2 VDD VSS retime_flop
Xretime3 SENSE3 RETIME_CK RETIME_CKN TDC3 VDD VSS retime_flop
Xretime4 SENSE4 RETIME_CK RETIME_CKN TDC4 VDD VSS retime_flop
Xretime5 SENSE5 RETIME_CK RETIME_CKN TDC5 VDD VSS retime_flop
Xretime6 SENSE6 RETIME_CK RETIME_CKN TDC6 VDD VSS retime_flop
Xretime7 SENSE7 RETIME_CK RETIME_CKN TDC7 VDD VSS retime_flop
Xretime8 SENSE8 RETIME_CK RETIME_CKN TDC8 VDD VSS retime_flop
Xretime9 SENSE9 RETIME_CK RETIME_CKN TDC9 VDD VSS retime_flop
Xretime10 SENSE10 RETIME_CK RETIME_CKN TDC10 VDD VSS retime_flop
Xretime11 SENSE11 RETIME_CK RETIME_CKN TDC11 VDD VSS retime_flop
Xretime12 SENSE12 RETIME_CK RETIME_CKN TDC12 VDD VSS retime_flop
Xretime13 SENSE13 RETIME_CK RETIME_CKN TDC13 VDD VSS retime_flop
Xretime14 SENSE14 RETIME_CK RETIME_CKN TDC14 VDD VSS retime_flop
Xretime15 SENSE15 RETIME_CK RETIME_CKN TDC15 VDD VSS retime_flop

.ends tdc
