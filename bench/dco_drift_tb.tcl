#!/usr/bin/env tclsh
# DCO drift over temperature and supply

source [file join [file dirname [info script]] lib dco.tcl]

set dir [spice::run_dir dco_drift tt]
set band [expr {$argc > 0 ? [lindex $argv 0] : 14}]
set fine [expr {$argc > 1 ? [lindex $argv 1] : 106}]

# Hold the typical process and passives, and move temperature and supply
# The fine code stays where a lock at 25 C and 0.7 V put it, so the
# frequency change shows how many codes the loop would need afterwards.
puts "dco_drift: band $band, fine $fine, typical process"
set results {}
foreach {name temp vdd} {nominal 25 0.70 cold -40 0.70 hot 125 0.70 cold_high -40 0.735 hot_low 125 0.665} {
    set header [open [file join $dir $name.spice] w]
    puts $header "* $name"
    puts $header ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm"
    puts $header ".temp $temp"
    puts $header ".param vdd=$vdd"
    puts $header ".param res_factor=1.0\n.param cap_factor=1.0\n.param wire_ff=0.15\n.param vt_sigma_mv=25"
    close $header
    set env(SIGNOFF_HEADER) [file join $dir $name.spice]
    set env(SIGNOFF_VDD) $vdd
    if {[catch {dco::frequency [file join $dir $name] $band $fine} frequency]} {
        puts "dco_drift: $name failed: $frequency"
        exit 1
    }
    dict set results $name $frequency
    puts [format "dco_drift: %-9s %4d C %.3f V  %.4f GHz" $name $temp $vdd [expr {$frequency / 1e9}]]
}

# Fine gain at the nominal point
set env(SIGNOFF_HEADER) [file join $dir nominal.spice]
set env(SIGNOFF_VDD) 0.70
if {[catch {dco::frequency [file join $dir nominal_step] $band [expr {$fine + 32}]} stepped]} {
    puts "dco_drift: fine step failed: $stepped"
    exit 1
}
set nominal [dict get $results nominal]
set kdco_hz [expr {($stepped - $nominal) / 32.0}]
if {$kdco_hz <= 0} { puts "dco_drift: the fine code does not raise the frequency"; exit 1 }
puts [format "kdco_mhz = %.4f" [expr {$kdco_hz / 1e6}]]

# Codes the loop would need from the nominal lock
foreach name {cold hot cold_high hot_low} {
    set shift [expr {([dict get $results $name] - $nominal) / $kdco_hz}]
    puts [format "codes_%s = %.1f" $name [expr {-$shift}]]
}
