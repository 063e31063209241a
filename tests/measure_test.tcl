#!/usr/bin/env tclsh
# Measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib measure.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Build a square wave with linear edges
proc square {period high_fraction rise count step {delay 0}} {
    set time {}
    set values {}
    set stop [expr {$period * $count}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t - $delay + 100 * $period, $period)}]
        set high [expr {$period * $high_fraction}]
        if {$phase < $rise} {
            set v [expr {$phase / $rise}]
        } elseif {$phase < $high} {
            set v 1.0
        } elseif {$phase < $high + $rise} {
            set v [expr {1.0 - ($phase - $high) / $rise}]
        } else {
            set v 0.0
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

# Edges and frequency
test crossing-rise "rising crossings of a known ramp" -body {
    set edges [measure::crossings {0 1 2 3 4 5} {0 0 1 1 0 0} 0.25 rise]
    near [lindex $edges 0] 1.25 1e-12
} -result 1

test crossing-fall "falling crossings are not rising ones" -body {
    set edges [measure::crossings {0 1 2 3 4 5} {0 0 1 1 0 0} 0.25 fall]
    list [llength $edges] [near [lindex $edges 0] 3.75 1e-12]
} -result {1 1}

test crossing-hysteresis "ringing about the level counts once" -body {
    llength [measure::crossings {0 1 2 3 4 5 6} {0 0.6 0.45 0.6 1 1 1} 0.5 rise 0.2]
} -result 1

test frequency-known "3.0 GHz square wave" -body {
    lassign [square 333.333e-12 0.5 10e-12 12 1e-12] time values
    set f [measure::frequency [measure::crossings $time $values 0.5 rise]]
    near $f 3.0e9 3e6
} -result 1

test frequency-not-half "a factor of two is caught" -body {
    lassign [square 666.667e-12 0.5 10e-12 8 1e-12] time values
    set f [measure::frequency [measure::crossings $time $values 0.5 rise]]
    near $f 3.0e9 0.3e9
} -result 0

test frequency-one-edge "one edge gives no frequency" -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*fewer than two edges*}

test duty-known "duty of a 40 % wave" -body {
    lassign [square 1e-9 0.4 10e-12 6 1e-12] time values
    set rises [measure::crossings $time $values 0.5 rise]
    set falls [measure::crossings $time $values 0.5 fall]
    near [measure::duty_pct $rises $falls] 40.0 0.1
} -result 1

test duty-swapped "swapped edges read the complement" -body {
    lassign [square 1e-9 0.4 10e-12 6 1e-12] time values
    set rises [measure::crossings $time $values 0.5 rise]
    set falls [measure::crossings $time $values 0.5 fall]
    near [measure::duty_pct $falls $rises] 60.0 0.1
} -result 1

# Edge errors against the reference
test edge-errors-sign "a late divided clock reads positive" -body {
    set errors [measure::edge_errors {0 4e-9 8e-9 12e-9} {30e-12 4.03e-9 8.03e-9 12.03e-9}]
    list [llength $errors] [near [lindex $errors 0] 30e-12 1e-15] [near [lindex $errors end] 30e-12 1e-15]
} -result {4 1 1}

test edge-errors-early "an early divided clock reads negative" -body {
    set errors [measure::edge_errors {4e-9 8e-9 12e-9} {3.98e-9 7.98e-9 11.98e-9}]
    near [lindex $errors 1] -20e-12 1e-15
} -result 1

test edge-errors-nearest "the nearer of two edges is taken" -body {
    set errors [measure::edge_errors {4e-9 8e-9} {3.9e-9 4.05e-9 7.9e-9 8.05e-9}]
    list [near [lindex $errors 0] 50e-12 1e-15] [near [lindex $errors 1] 50e-12 1e-15]
} -result {1 1}

test edge-errors-none "no divided-clock edge fails" -body {
    measure::edge_errors {0 4e-9} {}
} -returnCodes error -match glob -result {*no divided-clock edge*}

# Drift and spread
test drift-known "drift between two windows" -body {
    set errors [concat [lrepeat 20 10e-12] [lrepeat 20 13e-12]]
    near [measure::lock_drift $errors 20] 3e-12 1e-18
} -result 1

test drift-both-orders "drift is the same size either way" -body {
    set up [concat [lrepeat 20 10e-12] [lrepeat 20 13e-12]]
    set down [concat [lrepeat 20 13e-12] [lrepeat 20 10e-12]]
    list [near [measure::lock_drift $up 20] 3e-12 1e-18] [near [measure::lock_drift $down 20] 3e-12 1e-18]
} -result {1 1}

test drift-last-windows "only the last two windows count" -body {
    set errors [concat [lrepeat 10 500e-12] [lrepeat 20 10e-12] [lrepeat 20 10e-12]]
    near [measure::lock_drift $errors 20] 0.0 1e-18
} -result 1

test drift-short "too few errors fail" -body {
    measure::lock_drift [lrepeat 30 1e-12] 20
} -returnCodes error -match glob -result {*fewer than two windows*}

test spread-both-orders "spread holds whichever extreme comes first" -body {
    set rising [concat [lrepeat 19 0.0] 25e-12]
    set falling [concat 25e-12 [lrepeat 18 0.0] -5e-12]
    list [near [measure::lock_spread $rising 20] 25e-12 1e-18] [near [measure::lock_spread $falling 20] 30e-12 1e-18]
} -result {1 1}

test spread-window "values before the window are left out" -body {
    set errors [concat 900e-12 [lrepeat 20 1e-12]]
    near [measure::lock_spread $errors 20] 0.0 1e-18
} -result 1

# Power
test power-known "1 mA at 0.7 V" -body {
    near [measure::average_power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 0.7 0 2e-9] 0.7e-3 1e-12
} -result 1

test power-sign "current into the source is power drawn" -body {
    expr {[measure::average_power {0 1e-9 2e-9} {-2e-3 -2e-3 -2e-3} 0.7 0.5e-9 1.5e-9] > 0}
} -result 1

test power-window "the window is honoured" -body {
    near [measure::average_power {0 1e-9 1e-9 2e-9} {0 0 -2e-3 -2e-3} 0.7 1e-9 2e-9] 1.4e-3 1e-12
} -result 1

test power-outside "a window beyond the waveform fails" -body {
    measure::average_power {0 1e-9} {0 0} 0.7 0 2e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# Sampling
test sample-index "last sample at or before a time" -body {
    list [measure::sample_index {0 1 2 3} 2.5] [measure::sample_index {0 1 2 3} 2] [measure::sample_index {0 1 2 3} 0]
} -result {2 2 0}

test sample-outside "a time beyond the samples fails" -body {
    measure::sample_index {0 1 2} 5
} -returnCodes error -match glob -result {*outside the samples*}

# Waveform files
test wrdata-read "a wrdata table of two vectors" -setup {
    set path [makeFile "0 0.1 0 1\n1e-12 0.2 1e-12 2\n" wave.txt]
} -body {
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data time] [dict get $data a] [dict get $data b]
} -cleanup { removeFile wave.txt } -result {{0 1e-12} {0.1 0.2} {1 2}}

test wrdata-missing "a missing file fails" -body {
    measure::read_wrdata /nonexistent/wave.txt {a}
} -returnCodes error -match glob -result {*no waveform file*}

test wrdata-garbled "a garbled row fails" -setup {
    set path [makeFile "0 0.1\n1e-12 nan\n" bad.txt]
} -body {
    measure::read_wrdata $path {a}
} -cleanup { removeFile bad.txt } -returnCodes error -match glob -result {*not a number*}

test wrdata-short-row "a short row fails" -setup {
    set path [makeFile "0 0.1 0 1\n1e-12 0.2\n" short.txt]
} -body {
    measure::read_wrdata $path {a b}
} -cleanup { removeFile short.txt } -returnCodes error -match glob -result {*fields*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
