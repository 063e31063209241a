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

test wrdata-single-scale "a table with a header and one time column" -setup {
    set path [makeFile " time v(a) v(b)\n 0 0.1 1\n 1e-12 0.2 2\n" single.txt]
} -body {
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data time] [dict get $data a] [dict get $data b]
} -cleanup { removeFile single.txt } -result {{0 1e-12} {0.1 0.2} {1 2}}

test wrdata-header-count "a header with too few vectors fails" -setup {
    set path [makeFile "time v(a) v(b)\n0 0.1 1\n1e-12 0.2 2\n" header.txt]
} -body {
    measure::read_wrdata $path {a b c}
} -cleanup { removeFile header.txt } -returnCodes error -match glob -result {*header names 2 columns*}

test samples-after "samples at or before the time are dropped" -body {
    set data [measure::samples_after [dict create time {0 1 2 3} a {5 6 7 8}] 1]
    list [dict get $data time] [dict get $data a]
} -result {{2 3} {7 8}}

test samples-after-end "a time near the end fails" -body {
    measure::samples_after [dict create time {0 1 2 3} a {5 6 7 8}] 2.5
} -returnCodes error -match glob -result {*fewer than two samples*}

# Edge counts
test count-between "the window is open at its start and closed at its end" -body {
    list [measure::count_between {1 2 3 4} 1 3] [measure::count_between {1 2 3 4} 0 0.5]
} -result {2 0}

test count-between-reversed "a window that ends before it starts fails" -body {
    measure::count_between {1 2 3} 3 1
} -returnCodes error -match glob -result {*ends before it starts*}

test edge-index "clock edges at or before a time" -body {
    set clock {1e-9 2e-9 3e-9 4e-9 5e-9}
    lmap time {0.5e-9 1e-9 2.5e-9 9e-9} { measure::edge_index $clock $time }
} -result {0 1 2 5}

test window-no-clock "no clock edge fails" -body {
    measure::edges_outside {} {{1 2}} {1e-9}
} -returnCodes error -match glob -result {*no clock edge*}

test edge-delay "delay from the last clock edge before" -body {
    set clock {1e-9 2e-9 3e-9}
    list [near [measure::edge_delay $clock 2.038e-9] 38e-12 1e-18] [near [measure::edge_delay $clock 3.01e-9] 10e-12 1e-18]
} -result {1 1}

test edge-delay-early "an edge before every clock edge fails" -body {
    measure::edge_delay {1e-9 2e-9} 0.5e-9
} -returnCodes error -match glob -result {*no clock edge before*}

# Divided clock
test period-known "divide by 6 reads no error" -body {
    lassign [square 1e-9 0.5 20e-12 32 10e-12] time values
    set clock [measure::crossings $time $values 0.5 rise]
    lassign [square 6e-9 0.5 20e-12 5 10e-12 30e-12] time values
    set divided [measure::crossings $time $values 0.5 rise]
    list [llength $divided] [measure::period_errors $clock $divided {6 6 6 6}]
} -result {5 0}

test period-wrong-ratio "a period checked against 7 is an error" -body {
    lassign [square 1e-9 0.5 20e-12 32 10e-12] time values
    set clock [measure::crossings $time $values 0.5 rise]
    lassign [square 6e-9 0.5 20e-12 5 10e-12 30e-12] time values
    set divided [measure::crossings $time $values 0.5 rise]
    measure::period_errors $clock $divided {6 6 7 6}
} -result 1

test period-stretched "one period of 7 among periods of 6" -body {
    lassign [square 1e-9 0.5 20e-12 32 10e-12] time values
    set clock [measure::crossings $time $values 0.5 rise]
    measure::period_errors $clock {0.04e-9 6.04e-9 13.04e-9 19.04e-9} {6 6 6}
} -result 1

test period-factor-two "divide by 12 is not divide by 6" -body {
    lassign [square 1e-9 0.5 20e-12 32 10e-12] time values
    set clock [measure::crossings $time $values 0.5 rise]
    lassign [square 12e-9 0.5 20e-12 2.5 10e-12 30e-12] time values
    measure::period_errors $clock [measure::crossings $time $values 0.5 rise] {6 6}
} -result 2

test period-missing-extra "missing and extra periods are errors" -body {
    set clock {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
    list [measure::period_errors $clock {0.5e-9 2.5e-9} {2 2 2}] [measure::period_errors $clock {0.5e-9 2.5e-9 4.5e-9 6.5e-9} {2}]
} -result {2 2}

test period-garbled-ratio "a ratio that is not a count fails" -body {
    measure::period_errors {1e-9 2e-9 3e-9} {0.5e-9 2.5e-9} {2.0}
} -returnCodes error -match glob -result {*not a count*}

test period-unordered "divided-clock edges out of order fail" -body {
    measure::period_errors {1e-9 2e-9 3e-9 4e-9} {2.5e-9 0.5e-9} {2}
} -returnCodes error -match glob -result {*not in time order*}

test period-garbled-edge "an edge that is not a time fails" -body {
    measure::period_errors {1e-9 2e-9 3e-9 4e-9} {0.5e-9 nan} {2}
} -returnCodes error -match glob -result {*not a time*}

test high-known "divide by 7 is high for 3 cycles" -body {
    lassign [square 7e-9 [expr {3.0 / 7}] 20e-12 3 10e-12 30e-12] time values
    set rises [measure::crossings $time $values 0.5 rise]
    set falls [measure::crossings $time $values 0.5 fall]
    set highs [measure::high_times $rises $falls]
    list [llength $highs] [near [lindex $highs 0] 3e-9 1e-12] [near [lindex $highs end] 3e-9 1e-12]
} -result {2 1 1}

test high-swapped "swapped edges read the low time" -body {
    lassign [square 7e-9 [expr {3.0 / 7}] 20e-12 3 10e-12 30e-12] time values
    set rises [measure::crossings $time $values 0.5 rise]
    set falls [measure::crossings $time $values 0.5 fall]
    near [lindex [measure::high_times $falls $rises] 0] 4e-9 1e-12
} -result 1

test high-no-fall "a period without a falling edge fails" -body {
    measure::high_times {0 1e-9 2e-9} {0.5e-9}
} -returnCodes error -match glob -result {*no falling edge*}

# Runts
test runt-short-first "a 30 % pulse before a 45 % one" -body {
    set rises {0.1e-9 1.1e-9}
    set falls {0.4e-9 1.55e-9}
    list [measure::runts $rises $falls 0.4e-9] [near [measure::shortest_pulse $rises $falls] 0.3e-9 1e-18]
} -result {1 1}

test runt-long-first "a 45 % pulse before a 30 % one" -body {
    set rises {0.1e-9 1.1e-9}
    set falls {0.55e-9 1.4e-9}
    list [measure::runts $rises $falls 0.4e-9] [near [measure::shortest_pulse $rises $falls] 0.3e-9 1e-18]
} -result {1 1}

test runt-low "a short low pulse is a runt" -body {
    set rises {0 0.8e-9}
    set falls {0.5e-9 1.3e-9}
    list [measure::runts $rises $falls 0.4e-9] [near [measure::shortest_pulse $rises $falls] 0.3e-9 1e-18]
} -result {1 1}

test runt-clean "a 3.0 GHz clock has no runt" -body {
    lassign [square 333.333e-12 0.5 10e-12 8 1e-12] time values
    set rises [measure::crossings $time $values 0.5 rise]
    set falls [measure::crossings $time $values 0.5 fall]
    list [measure::runts $rises $falls 133.333e-12] [near [measure::shortest_pulse $rises $falls] 166.667e-12 1e-12]
} -result {0 1}

test runt-no-pulse "a lone edge gives no pulse" -body {
    measure::runts {1e-9} {} 0.4e-9
} -returnCodes error -match glob -result {*no whole pulse*}

# Enable windows
test window-outside "edges inside and outside a window" -body {
    set clock {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
    list [measure::edges_outside $clock {{3 5}} {2.5e-9 3.5e-9 5.5e-9 6.5e-9}] \
        [measure::edges_outside $clock {{3 5}} {3e-9 4.5e-9 5.9e-9}] \
        [measure::edges_outside $clock {} {4.5e-9}]
} -result {2 0 1}

test window-two "an edge between two windows is outside" -body {
    set clock {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
    list [measure::edges_outside $clock {{2 3} {6 7}} {4.5e-9}] [measure::edges_outside $clock {{6 7} {2 3}} {2.5e-9 6.5e-9}]
} -result {1 0}

test window-missing "a clock edge that no pulse follows is missing" -body {
    set clock {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
    list [measure::missing_pulses $clock {{3 6}} {3.2e-9 4.2e-9 6.2e-9}] [measure::missing_pulses $clock {{3 6}} {3.2e-9 4.2e-9 5.2e-9 6.2e-9}]
} -result {1 0}

test window-reversed "a window that ends before it starts fails" -body {
    measure::edges_outside {1e-9 2e-9 3e-9} {{3 1}} {1.5e-9}
} -returnCodes error -match glob -result {*ends before it starts*}

test window-garbled "a window of one index fails" -body {
    measure::missing_pulses {1e-9 2e-9 3e-9} {{3}} {1.5e-9}
} -returnCodes error -match glob -result {*not a first and a last*}

# Edge rates
test transition-known "10 to 90 % of a 10 ps rise and a 20 ps fall" -body {
    set time {0 100e-12 110e-12 200e-12 220e-12 300e-12 400e-12 440e-12 500e-12}
    set values {0 0 1 1 0 0 0 1 1}
    set rise [measure::transition $time $values 0.1 0.9 rise 0 300e-12]
    set fall [measure::transition $time $values 0.1 0.9 fall 0 300e-12]
    list [near $rise 8e-12 1e-18] [near $fall 16e-12 1e-18]
} -result {1 1}

test transition-window "only edges that start in the window count" -body {
    set time {0 100e-12 110e-12 200e-12 220e-12 300e-12 400e-12 440e-12 500e-12}
    set values {0 0 1 1 0 0 0 1 1}
    list [near [measure::transition $time $values 0.1 0.9 rise 0 500e-12] 20e-12 1e-18] \
        [near [measure::transition $time $values 0.1 0.9 rise 300e-12 500e-12] 32e-12 1e-18]
} -result {1 1}

test transition-none "a window without an edge fails" -body {
    measure::transition {0 1e-9 2e-9} {0 0 0} 0.1 0.9 rise 0 2e-9
} -returnCodes error -match glob -result {*no rise edge*}

test transition-levels "levels in the wrong order fail" -body {
    measure::transition {0 1e-9 2e-9} {0 1 1} 0.9 0.1 rise 0 2e-9
} -returnCodes error -match glob -result {*not in order*}

# Sign of the corrections
test sign-right "corrections that follow the error" -body {
    measure::sign_errors {{14 100} {12 101} {8 103} {4 106} {2 108}} 104
} -result {0 4}

test sign-wrong "a late edge answered by a lower code" -body {
    measure::sign_errors {{2 100} {3 101} {13 110}} 104
} -result {3 3}

test sign-dead-zone "codes next to 8 are not judged" -body {
    measure::sign_errors {{7 90} {9 120} {8 50}} 104
} -result {0 0}

test sign-garbled "a code above 16 fails" -body {
    measure::sign_errors {{17 100}} 104
} -returnCodes error -match glob -result {*not 0 to 16*}

# Agreement of two step responses
# A PI loop with one cycle of delay, Kp G = 0.14 and Ki G = 1.5e-3, started
# 6 steps late. The gains are scaled for G0 and the loop runs with G.
proc step_response {gain {nominal 0.19} {offset 0.0} {count 20}} {
    set kp [expr {0.14 / $nominal}]
    set ki [expr {1.5e-3 / $nominal}]
    set error [expr {6.0}]
    set integral 0.0
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors $error
        set integral [expr {$integral + $ki * $error}]
        set fine [expr {$integral + $kp * $error}]
        set error [expr {$error - $gain * $fine + $offset}]
    }
    return [lrange $errors 1 end]
}

test agreement-identical "an identical pair reads zero" -body {
    set a [step_response 0.19]
    near [measure::agreement_pct $a $a 6.0] 0.0 1e-9
} -result 1

test agreement-half-gain "half the loop gain reads above 20 %" -body {
    expr {[measure::agreement_pct [step_response 0.095] [step_response 0.19] 6.0] > 20.0}
} -result 1

test agreement-double-gain "twice the loop gain reads above 20 %" -body {
    expr {[measure::agreement_pct [step_response 0.38] [step_response 0.19] 6.0] > 20.0}
} -result 1

test agreement-both-orders "the figure does not depend on the order" -body {
    set a [step_response 0.38]
    set b [step_response 0.19]
    near [measure::agreement_pct $a $b 6.0] [measure::agreement_pct $b $a 6.0] 1e-9
} -result 1

test agreement-offset-both "an offset given to both runs reads zero" -body {
    set offset [expr {0.19 * 1.0}]
    set a [step_response 0.19 0.19 $offset]
    near [measure::agreement_pct $a $a 6.0] 0.0 1e-9
} -result 1

test agreement-offset-one "an offset of one code given to one run alone is seen" -body {
    set a [step_response 0.34 0.34 0.34]
    set b [step_response 0.34 0.34]
    expr {[measure::agreement_pct $a $b 6.0] > 20.0}
} -result 1

test agreement-window "only the first twelve edges count" -body {
    set a [concat [lrepeat 12 1.0] [lrepeat 5 9.0]]
    set b [lrepeat 17 1.0]
    near [measure::agreement_pct $a $b 6.0] 0.0 1e-9
} -result 1

test agreement-short "a trajectory shorter than the window fails" -body {
    measure::agreement_pct {1 2 3} {1 2 3} 6.0
} -returnCodes error -match glob -result {*fewer than the window*}

test agreement-garbled "a garbled edge error fails" -body {
    measure::agreement_pct [concat x [lrepeat 11 1.0]] [lrepeat 12 1.0] 6.0
} -returnCodes error -match glob -result {*not a number*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
