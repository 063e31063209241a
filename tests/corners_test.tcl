#!/usr/bin/env tclsh
# Corner table and wire load factor tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib spice.tcl]
configure -verbose {pass error}

foreach name [array names env SIGNOFF_*] { unset env($name) }
unset -nocomplain env(LAWTICK_WIRE_SCALE)

test limits-corners "the corners of the limits file come first" -body {
    lrange [dict keys [spice::corners]] 0 2
} -result {tt ss ff}

test crossing-cold "the slow and cold crossing" -body {
    set corner [dict get [spice::corners] ss_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner params res_factor]
} -result {ss 0.665 -40 1.15}

test crossing-rc "the passives against the fast transistors" -body {
    set corner [dict get [spice::corners] ff_rc_high]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
        [dict get $corner params res_factor] [dict get $corner params cap_factor]
} -result {ff 0.735 -40 1.15 1.10}

test header-crossing "a crossing's header takes its models and temperature" -body {
    set header [spice::header ff_hot]
    list [string match *7nm_FF.pm* $header] [string match "*.temp 125*" $header] [string match "*.param vdd=0.665*" $header]
} -result {1 1 1}

test scale-doubles "a factor of 2 doubles wire_ff in the header and in param" -setup {
    set env(LAWTICK_WIRE_SCALE) 2
} -body {
    list [string match "*.param wire_ff=0.3\n*" [spice::header ss]] [spice::param wire_ff tt] [spice::param res_factor ss]
} -cleanup {
    unset env(LAWTICK_WIRE_SCALE)
} -result {1 0.3 1.15}

test scale-run-dir "a scaled run has its own folder" -setup {
    set env(LAWTICK_WIRE_SCALE) 2
} -body {
    set dir [spice::run_dir corners_test tt]
    file delete $dir
    file tail $dir
} -cleanup {
    unset env(LAWTICK_WIRE_SCALE)
    file delete [file dirname $dir]
} -result tt_wire2

test scale-none "without the factor wire_ff is the limits file's" -body {
    spice::param wire_ff ff
} -result 0.15

test scale-garbled "a factor that is not a positive number fails" -setup {
    set env(LAWTICK_WIRE_SCALE) double
} -body {
    spice::header tt
} -cleanup {
    unset env(LAWTICK_WIRE_SCALE)
} -returnCodes error -match glob -result {*not a positive number*}

test scale-signoff "the factor is refused in a run under signoff" -setup {
    set env(LAWTICK_WIRE_SCALE) 2
    set env(SIGNOFF_CORNER) tt
} -body {
    spice::corners
} -cleanup {
    unset env(LAWTICK_WIRE_SCALE) env(SIGNOFF_CORNER)
} -returnCodes error -match glob -result {*under signoff*}

test unknown-corner "a corner that is in neither table fails" -body {
    spice::header nokit_corner
} -returnCodes error -match glob -result {*no corner named*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "corners: $passed passed, $failed failed"
exit [expr {$failed > 0}]
