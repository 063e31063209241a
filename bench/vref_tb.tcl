#!/usr/bin/env tclsh
# Reference ladder and bias testbench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir vref $corner]
puts "vref: corner $corner, vdd $vdd V, run folder $dir"

# BIAS_EN rises at 10 ns with a 0.5 ns edge behind 1 kOhm
set enable_at 10e-9
# The run covers the bias filter's bypass opening, about 0.5 us after the edge,
# and ends past the sequencer's 1 us bias wait
set stop 1.21e-6
set probe_drain 0.45

# Write one deck with BIAS_EN from a PWL source
proc write_deck {deck title enable stop wave} {
    global corner probe_drain
    set handle [open $deck w]
    puts $handle "* $title
[spice::header $corner]
[spice::netlist_include {vref_bias dco idac dco_core dco_stop sync_flop ddlc}]

* Supplies, one for the bias and one for its loads
Vbias vbias 0 {vdd}
Vload vload 0 {vdd}

* BIAS_EN from the logic over its route
Venable enable_in 0 pwl($enable)
Renable enable_in bias_en {1k*res_factor}
Cenable bias_en 0 {10f*cap_factor}

Xbias bias_en vref vbp vbias 0 vref_bias

* The DCO as the load on VREF and VBP, held off at band 16, fine 512
Xdco vload 0 0 0 0 vload 0 0 0 0 0 0 0 0 0 0 vbp vref ck run vload 0 dco

* One DAC unit with its drain near the charging node
Nunit unit vbp vload vload pmos_lvt l=20n nfin=1 nf=1
Vunit unit 0 $probe_drain

* Hold the largest step at 10 ps so that the FinFET models keep converging.
* The 10 GOhm shunts only let the operating point converge at ff and -40 C.
.options method=trap rshunt=1e10 gminsteps=0
.tran 10p [format %g $stop] 0 10p
.control
run
wrdata $wave v(vref) v(vbp) i(vunit) i(vbias) v(bias_en) v(xbias.byp) v(xbias.tb)
echo analysis_done
.endc
.end"
    close $handle
}

set deck [file join $dir vref_tb.sp]
write_deck $deck "Reference ladder and bias testbench" \
    "0 0 [format %g $enable_at] 0 [format %g [expr {$enable_at + 0.5e-9}]] {vdd}" $stop vref.txt

puts "vref: running ngspice"
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} {
    puts stderr $log
    exit 1
}
puts "vref: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
set data [measure::read_wrdata [file join $dir vref.txt] {vref vbp unit ibias enable bypass timer}]
set time [dict get $data time]
if {[lindex $time end] < $stop * 0.999} {
    puts stderr "vref: the run ended at [lindex $time end] s"
    exit 1
}

# Final values over the last 10 ns
proc final {name} {
    global data time stop
    set values [dict get $data $name]
    set sum 0.0
    set count 0
    foreach t $time v $values {
        if {$t >= $stop - 10e-9} { set sum [expr {$sum + $v}]; incr count }
    }
    return [expr {$sum / $count}]
}
set vref [final vref]
set vbp [final vbp]
set unit [final unit]
set power [expr {-[final ibias] * $vdd}]

# Levels before BIAS_EN rose
set index [measure::sample_index $time [expr {$enable_at - 1e-9}]]
set off_vbp [lindex [dict get $data vbp] $index]
set off_unit [lindex [dict get $data unit] $index]

# Settling from the BIAS_EN edge: last time outside 1 % of the final value
set edge [lindex [measure::crossings $time [dict get $data enable] [expr {$vdd / 2}] rise] 0]
if {$edge eq ""} {
    puts stderr "vref: BIAS_EN never rose"
    exit 1
}
proc settle {name final sign} {
    global data time edge
    set last $edge
    foreach t $time v [dict get $data $name] {
        if {$t > $edge && abs($sign * $v - $final) > 0.01 * abs($final)} { set last $t }
    }
    return [expr {$last - $edge}]
}
# Bias filter's bypass opening
set opened [lindex [measure::crossings $time [dict get $data bypass] [expr {$vdd / 2}] fall] 0]
if {$opened eq ""} {
    puts stderr "vref: the bias filter's bypass never opened"
    exit 1
}

set settle_vref [settle vref $vref 1]
set settle_unit [settle unit $unit 1]
if {$settle_vref > $stop - $edge - 20e-9 || $settle_unit > $stop - $edge - 20e-9} {
    puts stderr "vref: the bias had not settled by the end of the run"
    exit 1
}

puts [format "vref_mv = %.2f" [expr {$vref * 1e3}]]
puts [format "ratio = %.4f" [expr {$vref / $vdd}]]
puts [format "vbp_mv = %.2f" [expr {$vbp * 1e3}]]
puts [format "unit_ua = %.3f" [expr {$unit * 1e6}]]
puts [format "settle_vref_us = %.3f" [expr {$settle_vref * 1e6}]]
puts [format "settle_unit_us = %.3f" [expr {$settle_unit * 1e6}]]
puts [format "settle_us = %.3f" [expr {max($settle_vref, $settle_unit) * 1e6}]]
puts [format "bypass_open_us = %.3f" [expr {($opened - $edge) * 1e6}]]
puts [format "power_uw = %.2f" [expr {$power * 1e6}]]
puts [format "off_vbp_mv = %.1f" [expr {$off_vbp * 1e3}]]
puts [format "off_unit_na = %.2f" [expr {$off_unit * 1e9}]]

# Restart with a one-cycle drop of BIAS_EN
# The run starts from the operating point with BIAS_EN high, which is the
# settled bias with the timer charged and the bypass open. BIAS_EN then falls
# for one reference cycle, and the unit current is read at the end of the
# sequencer's bias wait of 250 reference cycles after it rises again.
set drop_at 20e-9
set drop_length 4e-9
set bias_wait 1e-6
set rise_at [expr {$drop_at + $drop_length}]
set restart_stop [expr {$rise_at + 0.5e-9 + $bias_wait + 10e-9}]
set enable [list 0 {vdd} [format %g $drop_at] {vdd} [format %g [expr {$drop_at + 0.5e-9}]] 0 \
    [format %g $rise_at] 0 [format %g [expr {$rise_at + 0.5e-9}]] {vdd}]
set deck [file join $dir vref_restart.sp]
write_deck $deck "Reference bias through a one-cycle drop of BIAS_EN" $enable $restart_stop vref_restart.txt

puts "vref: running the restart case"
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} {
    puts stderr $log
    exit 1
}
puts "vref: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
set data [measure::read_wrdata [file join $dir vref_restart.txt] {vref vbp unit ibias enable bypass timer}]
set time [dict get $data time]
if {[lindex $time end] < $restart_stop * 0.999} {
    puts stderr "vref: the restart run ended at [lindex $time end] s"
    exit 1
}

# Find the drop and the end of the bias wait
set falls [measure::crossings $time [dict get $data enable] [expr {$vdd / 2}] fall]
set rises [measure::crossings $time [dict get $data enable] [expr {$vdd / 2}] rise]
if {[llength $falls] != 1 || [llength $rises] != 1} {
    puts stderr "vref: BIAS_EN fell [llength $falls] and rose [llength $rises] times in the restart run"
    exit 1
}
set wait_end [expr {[lindex $rises 0] + $bias_wait}]

# Take the settled levels just before the drop
set index [measure::sample_index $time [expr {$drop_at - 1e-9}]]
set settled_unit [lindex [dict get $data unit] $index]
set settled_vref [lindex [dict get $data vref] $index]
set settled_timer [lindex [dict get $data timer] $index]
if {abs($settled_unit / $unit - 1) > 0.01} {
    puts stderr [format "vref: the settled unit current %.4f uA differs from the start-up run's %.4f uA" \
        [expr {$settled_unit * 1e6}] [expr {$unit * 1e6}]]
    exit 1
}

# Read the errors after the drop
set unit_end [lindex [dict get $data unit] [measure::sample_index $time $wait_end]]
set unit_peak $settled_unit
set vref_peak $settled_vref
set timer_low $settled_timer
foreach t $time u [dict get $data unit] v [dict get $data vref] timer [dict get $data timer] {
    if {$t < $drop_at || $t > $wait_end} continue
    if {abs($u - $settled_unit) > abs($unit_peak - $settled_unit)} { set unit_peak $u }
    if {abs($v - $settled_vref) > abs($vref_peak - $settled_vref)} { set vref_peak $v }
    set timer_low [expr {min($timer_low, $timer)}]
}
set closed [measure::crossings $time [dict get $data bypass] [expr {$vdd / 2}] rise]
set opened [measure::crossings $time [dict get $data bypass] [expr {$vdd / 2}] fall]
set closed_for 0.0
if {[llength $closed] > 0} {
    if {[llength $opened] == 0 || [lindex $opened end] < [lindex $closed 0]} {
        puts stderr "vref: the bypass closed at the drop and never opened again"
        exit 1
    }
    set closed_for [expr {[lindex $opened end] - [lindex $closed 0]}]
}

puts [format "restart_unit_error_pct = %.3f" [expr {($unit_end / $settled_unit - 1) * 100}]]
puts [format "restart_unit_peak_pct = %.3f" [expr {($unit_peak / $settled_unit - 1) * 100}]]
puts [format "restart_vref_mv = %.2f" [expr {($vref_peak - $settled_vref) * 1e3}]]
puts [format "restart_timer_low_mv = %.1f" [expr {$timer_low * 1e3}]]
puts [format "restart_timer_settled_mv = %.1f" [expr {$settled_timer * 1e3}]]
puts [format "restart_bypass_closed_us = %.3f" [expr {$closed_for * 1e6}]]
