lawtick_ctrl d_cosim smoke run

* Reference clock at 250 MHz, rising at 1 ns + 4 ns k
vckref ckref_v 0 pulse(0 0.7 1n 10p 10p 1.99n 4n)

* Reset released at 10 ns, so the first counted edge is at 13 ns
vrst rst_n_v 0 pwl(0 0 10n 0 10.01n 0.7)

* DIV and a TDC code of 8
vdiv div_v 0 pulse(0 0.7 1.5n 10p 10p 1.99n 4n)
vone one_v 0 0.7
vzero zero_v 0 0

.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
abridge_in [ckref_v rst_n_v div_v one_v zero_v] [ckref rst_n div one zero] to_digital

* Control logic
* Each path has a slash, because ngspice reads a bare word after = in
* sim_args as a parameter and stops.
.model ctrl d_cosim simulation="ivlng" delay=1p
+ sim_args=["lawtick_ctrl_cosim.vvp" "+script=./script.txt" "+trace=./trace.txt"]
actrl [ckref rst_n div zero zero zero zero zero zero zero zero one one one one one one one one]
+ [bias_en dco_en div_rstb gate_en n3 n2 n1 n0 b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] ctrl

.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p
abridge_out [dco_en n3 n2 n1 n0 b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [dco_v n3_v n2_v n1_v n0_v b4_v b3_v b2_v b1_v b0_v f9_v f8_v f7_v f6_v f5_v f4_v f3_v f2_v f1_v f0_v] to_analog

* Codes as voltages, one volt a code
bfine fine 0 v=v(f0_v)+2*v(f1_v)+4*v(f2_v)+8*v(f3_v)+16*v(f4_v)+32*v(f5_v)+64*v(f6_v)
+ +128*v(f7_v)+256*v(f8_v)+512*v(f9_v)
bband band 0 v=v(b0_v)+2*v(b1_v)+4*v(b2_v)+8*v(b3_v)+16*v(b4_v)
bratio ratio 0 v=v(n0_v)+2*v(n1_v)+4*v(n2_v)+8*v(n3_v)

.control
tran 10p 1180n 0 10p
meas tran fine_end find v(fine) at=1179n
meas tran band_end find v(band) at=1179n
meas tran ratio_end find v(ratio) at=1179n
meas tran dco_rise_ns when v(dco_v)=0.5 rise=1
let dco_rise_ns = dco_rise_ns * 1e9
echo "ctrl_cosim.fine_end = $&fine_end"
echo "ctrl_cosim.band_end = $&band_end"
echo "ctrl_cosim.ratio_end = $&ratio_end"
echo "ctrl_cosim.dco_rise_ns = $&dco_rise_ns"
echo analysis_done
.endc

.end
