Lawtick loop filter d_cosim smoke run

* Reference clock at 250 MHz, rising at 1 ns + 4 ns k
vckref ckref_v 0 pulse(0 0.7 1n 10p 10p 1.99n 4n)

* Reset released at 10 ns, so the first update is at 13 ns
vrst rst_n_v 0 pwl(0 0 10n 0 10.01n 0.7)

* Retimed TDC code, changed 0.1 ns after a falling edge
* Code 8 to 23.1 ns, 11 to 27.1 ns, 8 to 31.1 ns, 5 to 35.1 ns, then 8.
vtdc_lower tdc_lower_v 0 0.7
vtdc_upper tdc_upper_v 0 0
vtdc_late tdc_late_v 0 pwl(0 0.7 31.1n 0.7 31.11n 0 35.1n 0 35.11n 0.7)
vtdc_early tdc_early_v 0 pwl(0 0 23.1n 0 23.11n 0.7 27.1n 0.7 27.11n 0)

* Analog to digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
abridge_in [ckref_v rst_n_v tdc_lower_v tdc_late_v tdc_early_v tdc_upper_v]
+ [ckref rst_n tdc_lower tdc_late tdc_early tdc_upper] to_digital

* Loop filter
.model filter d_cosim simulation="ivlng" delay=1p
+ sim_args=["lawtick_filter_cosim.vvp" "+fine_preset=512" "+kp=211" "+ki=289"]
afilter [ckref rst_n
+ tdc_upper tdc_upper tdc_upper tdc_upper tdc_upper tdc_early tdc_early tdc_early
+ tdc_late tdc_late tdc_late tdc_lower tdc_lower tdc_lower tdc_lower tdc_lower]
+ [fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] filter

* Digital to analog
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1f
+ t_rise=1p t_fall=1p
abridge_out [fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [fine9_v fine8_v fine7_v fine6_v fine5_v fine4_v fine3_v fine2_v fine1_v fine0_v] to_analog

* Fine code as a voltage, one volt a code
bcode code 0 v=(v(fine0_v) + 2*v(fine1_v) + 4*v(fine2_v) + 8*v(fine3_v) + 16*v(fine4_v)
+ + 32*v(fine5_v) + 64*v(fine6_v) + 128*v(fine7_v) + 256*v(fine8_v) + 512*v(fine9_v)) / 0.7

.control
tran 2p 40n 0 2p

* Sample the code in reset, just before the early update and after each update
meas tran fine_in_reset find v(code) at=8n
meas tran fine_before_early find v(code) at=24.99n
meas tran fine_after_early find v(code) at=26n
meas tran fine_after_return find v(code) at=30n
meas tran fine_after_late find v(code) at=34n
meas tran fine_end find v(code) at=39n

* Time the first move after the early code
meas tran early_sample_at when v(ckref_v)=0.35 rise=6
meas tran early_edge_at when v(ckref_v)=0.35 rise=7
meas tran early_move_at when v(code)=511.5 fall=1 from=20n

let update_delay_cycles = (early_move_at - early_sample_at) / 4n
let update_lag_ps = (early_move_at - early_edge_at) * 1e12
echo "cosim.fine_in_reset = $&fine_in_reset"
echo "cosim.fine_before_early = $&fine_before_early"
echo "cosim.fine_after_early = $&fine_after_early"
echo "cosim.fine_after_return = $&fine_after_return"
echo "cosim.fine_after_late = $&fine_after_late"
echo "cosim.fine_end = $&fine_end"
echo "cosim.update_delay_cycles = $&update_delay_cycles"
echo "cosim.update_lag_ps = $&update_lag_ps"
echo analysis_done
.endc

.end
