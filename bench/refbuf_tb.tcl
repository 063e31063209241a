#!/usr/bin/env tclsh
# Reference buffer testbench

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set half [expr {$vdd / 2.0}]
set dir [spice::run_dir refbuf $corner]
puts "refbuf: corner $corner, vdd $vdd V, run folder $dir"

# Reference clock for 5 cycles, then a slow triangle for the thresholds
set period 4e-9
set edge 100e-12
set pwl {0 0}
for {set k 0} {$k < 5} {incr k} {
    set start [expr {1e-9 + $k * $period}]
    lappend pwl $start 0 [expr {$start + $edge}] $vdd \
        [expr {$start + $period / 2}] $vdd [expr {$start + $period / 2 + $edge}] 0
}
set ramp_start 22e-9
set ramp 8e-9
lappend pwl $ramp_start 0 [expr {$ramp_start + $ramp}] $vdd [expr {$ramp_start + 2 * $ramp}] 0
set stop [expr {$ramp_start + 2 * $ramp + 0.5e-9}]

set deck [file join $dir refbuf_tb.sp]
set handle [open $deck w]
puts $handle "* Reference buffer testbench
[spice::header $corner]
[spice::netlist_include {refbuf}]

* Supplies
Vbuffer vbuffer 0 {vdd}

* Reference clock from the pad receiver over its route
Vsource source 0 pwl([join $pwl { }])
Rsource source ref_in {1k*res_factor}
Croute ref_in 0 {2f*cap_factor}

Xrefbuf ref_in ckref vbuffer 0 refbuf

* TDC inputs and the logic clock tree
Cload ckref 0 {30f*cap_factor}

.tran 1p [format %g $stop] 0 2p
.control
run
* Delay from the REF_IN pin to CKREF at mid-supply, cycles 3 and 4
meas tran delay_rise trig v(ref_in) val=$half rise=3 targ v(ckref) val=$half rise=3
meas tran delay_fall trig v(ref_in) val=$half fall=3 targ v(ckref) val=$half fall=3
* Edges into the load, 10 to 90 percent
meas tran edge_rise trig v(ckref) val=[expr {0.1 * $vdd}] rise=3 targ v(ckref) val=[expr {0.9 * $vdd}] rise=3
meas tran edge_fall trig v(ckref) val=[expr {0.9 * $vdd}] fall=3 targ v(ckref) val=[expr {0.1 * $vdd}] fall=3
* Duty cycle of CKREF
meas tran high_time trig v(ckref) val=$half rise=3 targ v(ckref) val=$half fall=3
* Supply current over two whole reference cycles
meas tran supply_current avg i(vbuffer) from=[expr {1e-9 + 2 * $period}] to=[expr {1e-9 + 4 * $period}]
* Input level at each CKREF switch during the slow ramp
meas tran ramp_rise_time when v(ckref)=$half rise=6
meas tran ramp_fall_time when v(ckref)=$half fall=6
meas tran threshold_rise find v(ref_in) when v(ckref)=$half rise=6
meas tran threshold_fall find v(ref_in) when v(ckref)=$half fall=6
* Print each result alone so that it parses as name = value
foreach name delay_rise delay_fall edge_rise edge_fall high_time supply_current ramp_rise_time ramp_fall_time threshold_rise threshold_fall
  print \$name
end
echo analysis_done
.endc
.end"
close $handle

puts "refbuf: running ngspice"
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} {
    puts stderr $log
    exit 1
}
puts "refbuf: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
set values [spice::values $log]

foreach name {delay_rise delay_fall edge_rise edge_fall high_time supply_current
              ramp_rise_time ramp_fall_time threshold_rise threshold_fall} {
    if {![dict exists $values $name]} {
        puts stderr "refbuf: measurement $name failed"
        exit 1
    }
}

# Check that the thresholds come from the ramp and not from the clock cycles
foreach name {ramp_rise_time ramp_fall_time} {
    if {[dict get $values $name] < $ramp_start} {
        puts stderr "refbuf: $name lies before the ramp"
        exit 1
    }
}

set rise [dict get $values threshold_rise]
set fall [dict get $values threshold_fall]
puts [format "refbuf.delay_rise_ps = %.2f" [expr {[dict get $values delay_rise] * 1e12}]]
puts [format "refbuf.delay_fall_ps = %.2f" [expr {[dict get $values delay_fall] * 1e12}]]
puts [format "refbuf.edge_rise_ps = %.2f" [expr {[dict get $values edge_rise] * 1e12}]]
puts [format "refbuf.edge_fall_ps = %.2f" [expr {[dict get $values edge_fall] * 1e12}]]
puts [format "refbuf.duty_pct = %.2f" [expr {100.0 * [dict get $values high_time] / $period}]]
puts [format "refbuf.threshold_rise_mv = %.1f" [expr {$rise * 1e3}]]
puts [format "refbuf.threshold_fall_mv = %.1f" [expr {$fall * 1e3}]]
puts [format "refbuf.hysteresis_mv = %.1f" [expr {($rise - $fall) * 1e3}]]
puts [format "refbuf.power_uw = %.2f" [expr {-[dict get $values supply_current] * $vdd * 1e6}]]
