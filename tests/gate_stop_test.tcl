#!/usr/bin/env tclsh
# Output gate stop tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib gate_stop.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Start run of the cases: S rose 15 ps before the snapshot
set base [dict create snapshot 1000e-12 s {655e-12 985e-12} whole 165e-12 period 330e-12]
proc case {name} {
    global here base
    gate_stop::phase_figures [file join $here cases $name] 0.7 $base 3e-12
}

# Plan
set ck {100e-12 433e-12 766e-12}
set s {61e-12 394e-12 727e-12}

test plan-known "coarse phases over a period and 5 ps steps from S to CK" -body {
    set falls [gate_stop::plan $ck $s 800e-12 5e-12 8 60e-12]
    set coarse [lmap fall $falls { expr {[lindex $fall 0] eq "coarse" ? [lindex $fall 1] : [continue]} }]
    set fine [lmap fall $falls { expr {[lindex $fall 0] eq "fine" ? [lindex $fall 1] : [continue]} }]
    list [llength $coarse] [near [lindex $coarse 0] 60e-12 1e-15] [near [lindex $coarse 1] 101.625e-12 1e-15] \
        [llength $fine] [near [lindex $fine 0] 260e-12 1e-15] [near [lindex $fine end] 300e-12 1e-15]
} -result {8 1 1 9 1 1}

test plan-swapped "CK and S swapped put S a period minus the window before CK" -body {
    gate_stop::plan $s $ck 800e-12 5e-12 8 60e-12
} -returnCodes error -match glob -result {*outside half a period*}

test plan-one-edge "one CK rise gives no period" -body {
    gate_stop::plan {766e-12} $s 800e-12 5e-12
} -returnCodes error -match glob -result {*fewer than two CK rises*}

test plan-garbled "a snapshot that is not a time fails" -body {
    gate_stop::plan $ck $s 800p 5e-12
} -returnCodes error -match glob -result {*not a positive time*}

# Whole pulse
test whole-known "median high pulse of a known wave" -body {
    set data [measure::read_wrdata [file join $here cases gate_stop_whole.txt] {ck ckout s run dco_en}]
    near [gate_stop::whole_pulse [dict get $data time] [dict get $data ckout] 0.7] 165e-12 0.01e-12
} -result 1

test whole-none "a flat CKOUT has no whole pulse" -body {
    gate_stop::whole_pulse {0 1e-12 2e-12} {0 0 0} 0.7
} -returnCodes error -match glob -result {*no whole CKOUT pulse*}

# Phase runs
test phase-known "a clean stop" -body {
    set result [case gate_stop_whole.txt]
    list [dict get $result runts] [dict get $result glitch] [dict get $result pulses] \
        [near [dict get $result shortest] 165e-12 0.01e-12] [near [dict get $result fall] 250e-12 0.01e-12] \
        [near [dict get $result lead] 265e-12 0.01e-12] [dict get $result ck_after] \
        [near [dict get $result parked] 30e-12 0.01e-12]
} -result {0 0.0 1 1 1 1 1 1}

test phase-runt "a last pulse of half the width is a runt" -body {
    set result [case gate_stop_runt.txt]
    list [dict get $result runts] [near [dict get $result shortest] 82.5e-12 0.01e-12]
} -result {1 1}

test phase-glitch "a bump to 0.2 V after the stop is no runt but reads as the glitch" -body {
    set result [case gate_stop_glitch.txt]
    list [dict get $result runts] [near [dict get $result glitch] 0.2 1e-6]
} -result {0 1}

test phase-running "a CK that rises after RUN falls fails" -body {
    case gate_stop_running.txt
} -returnCodes error -match glob -result {*CK rose after RUN fell*}

test phase-garbled "a sample that is not a number fails" -body {
    case gate_stop_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test phase-missing "a missing waveform fails" -body {
    case gate_stop_none.txt
} -returnCodes error -match glob -result {*no waveform file*}

# Judge
test judge-stuck "a rise that no fall follows is a runt" -body {
    dict get [gate_stop::judge {0 10e-12 20e-12 30e-12 40e-12} {0 0 0.7 0.7 0.7} 0.7 0 5e-12 165e-12 3e-12] runts
} -result 1

test judge-swapped-levels "a tolerance as long as the pulse fails" -body {
    gate_stop::judge {0 10e-12 20e-12} {0 0 0} 0.7 0 5e-12 3e-12 165e-12
} -returnCodes error -match glob -result {*tolerance is not less*}

test judge-short "samples and times of unequal length fail" -body {
    gate_stop::judge {0 10e-12 20e-12} {0 0} 0.7 0 5e-12 165e-12 3e-12
} -returnCodes error -match glob -result {*3 times against 2*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "gate_stop: $passed passed, $failed failed"
exit [expr {$failed > 0}]
