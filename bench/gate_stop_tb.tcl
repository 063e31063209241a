#!/usr/bin/env tclsh
# DCO stop through the output gate in 1 ps steps

source [file join [file dirname [info script]] lib gate_stop.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : [spice::corner_name tt]}]
set dir [spice::run_dir gate_stop $corner]

proc fail {message} {
    puts stderr "gate_stop_tb: $message"
    exit 1
}

# Compile the step bound
set step_library [file join $dir lawtick_step.osdi]
if {[catch {exec openvaf [file join [file dirname [info script]] .. model lawtick_step.va] -o $step_library 2>@1} message]} {
    fail "openvaf failed on lawtick_step.va: $message"
}
if {![file exists $step_library]} { fail "openvaf wrote no $step_library" }

# Run the window from S rising to CK rising in 1 ps steps
# One coarse phase runs first, so that the delay of DCO_EN's inverter is
# known before the window.
lassign [gate_stop::code $corner] band fine
puts "gate_stop_tb: $corner, DCO at band $band, fine $fine, DCO_EN falling in 1 ps steps from S rising to CK rising"
set cpu_started [spice::child_cpu]
if {[catch {gate_stop::run $dir $corner 1e-12 $step_library 1} result]} { fail $result }
set cpu [expr {[spice::child_cpu] - $cpu_started}]

# Sum the window's phases
set phases [lmap phase [dict get $result phases] { expr {[dict get $phase kind] eq "fine" ? $phase : [continue]} }]
if {[llength $phases] == 0} { fail "no phase of the window ran" }
set runts 0
set glitch 0.0
set shortest ""
set leads {}
foreach phase $phases {
    incr runts [dict get $phase runts]
    set glitch [expr {max($glitch, [dict get $phase glitch])}]
    set width [dict get $phase shortest]
    if {$width ne "" && ($shortest eq "" || $width < $shortest)} { set shortest $width }
    lappend leads [dict get $phase lead]
}
if {$shortest eq ""} { fail "no CKOUT pulse ended after DCO_EN fell in the window" }

puts "phases = [llength $phases]"
puts "window_ps = [format %.1f [expr {1e12 * [gate_stop::window [dict get $result ck] [dict get $result s]]}]]"
puts "first_lead_ps = [format %.1f [expr {1e12 * [tcl::mathfunc::min {*}$leads]}]]"
puts "last_lead_ps = [format %.1f [expr {1e12 * [tcl::mathfunc::max {*}$leads]}]]"
puts "runts = $runts"
puts "glitch_mv = [format %.2f [expr {1e3 * $glitch}]]"
puts "shortest_ps = [format %.1f [expr {1e12 * $shortest}]]"
puts "whole_ps = [format %.1f [expr {1e12 * [dict get $result whole]}]]"
puts "cpu_s = [format %.0f $cpu]"
