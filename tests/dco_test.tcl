#!/usr/bin/env tclsh
# DCO bench tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib dco.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Build a sawtooth from 0 to peak, reset at each period
proc sawtooth {period peak count step} {
    set time {}
    set values {}
    for {set t 0.0} {$t <= $period * $count} {set t [expr {$t + $step}]} {
        lappend time $t
        lappend values [expr {$peak * fmod($t, $period) / $period}]
    }
    return [list $time $values]
}

# Ramp slope
test slope-known "slope of a 0.3 V ramp over 100 ps" -body {
    lassign [sawtooth 100e-12 0.3 5 0.5e-12] time values
    near [dco::ramp_slope $time $values 0.06 0.24 0] 3.0e9 1e7
} -result 1

test slope-not-half "a ramp twice as slow is told apart" -body {
    lassign [sawtooth 200e-12 0.3 5 0.5e-12] time values
    near [dco::ramp_slope $time $values 0.06 0.24 0] 3.0e9 1e8
} -result 0

test slope-start "ramps before the start time are left out" -body {
    lassign [sawtooth 100e-12 0.3 5 0.5e-12] time values
    dco::ramp_slope $time $values 0.06 0.24 450e-12
} -returnCodes error -match glob -result {*no whole ramp*}

test slope-levels "levels out of order fail" -body {
    dco::ramp_slope {0 1 2} {0 1 2} 0.5 0.2 0
} -returnCodes error -match glob -result {*not in order*}

# Window mean
test mean-known "mean of a ramp over part of it" -body {
    near [dco::window_mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} -result 1

test mean-empty "an empty window fails" -body {
    dco::window_mean {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*ends before*}

# Band overlap
test overlap-known "45 % overlap of two bands" -body {
    near [dco::overlap_pct {0 {1.00e9 1.29e9} 1 {1.16e9 1.45e9}}] 44.83 0.01
} -result 1

test overlap-worst "the least overlap wins, in either order" -body {
    set a [dco::overlap_pct {0 {1.0e9 1.3e9} 1 {1.1e9 1.4e9} 2 {1.35e9 1.7e9}}]
    set b [dco::overlap_pct {0 {1.0e9 1.3e9} 1 {1.25e9 1.6e9} 2 {1.3e9 1.7e9}}]
    list [near $a 16.67 0.01] [near $b 16.67 0.01]
} -result {1 1}

test overlap-gap "a gap between bands is negative overlap" -body {
    expr {[dco::overlap_pct {0 {1.0e9 1.2e9} 1 {1.3e9 1.5e9}}] < 0}
} -result 1

test overlap-swapped "a band that falls with the fine code fails" -body {
    dco::overlap_pct {0 {1.3e9 1.0e9} 1 {1.2e9 1.5e9}}
} -returnCodes error -match glob -result {*does not rise*}

test overlap-single "one band alone fails" -body {
    dco::overlap_pct {0 {1.0e9 1.3e9}}
} -returnCodes error -match glob -result {*no two adjacent*}

# Locating a frequency
test locate-centre "the band nearer its centre is chosen" -body {
    lassign [dco::locate {13 {2.79e9 3.01e9} 14 {2.91e9 3.13e9}} 3.0e9] band code
    list $band [near $code 104.32 0.01]
} -result {14 1}

test locate-none "no band holds the frequency" -body {
    dco::locate {0 {1.0e9 1.3e9}} 3.0e9
} -result {}

test nearest-order "nearest centre, either key order" -body {
    list [dco::nearest {3 2.9e9 4 3.05e9} 3.0e9] [dco::nearest {4 3.05e9 3 2.9e9} 3.0e9]
} -result {4 4}

# Delay fit
test td-known "40 ps from exact pairs" -body {
    set pairs {}
    foreach ideal {1e9 2e9 4e9} { lappend pairs [list [expr {$ideal / (1 + 40e-12 * $ideal)}] $ideal] }
    near [dco::fit_td $pairs] 40e-12 1e-15
} -result 1

test td-sign "swapped frequencies give a negative delay" -body {
    expr {[dco::fit_td {{3.4e9 3.0e9}}] < 0}
} -result 1

test td-garbled "a zero frequency fails" -body {
    dco::fit_td {{0 3e9}}
} -returnCodes error -match glob -result {*not positive*}

# Deck
test deck-code "band 5 and fine 3 set the right inputs" -setup {
    set env(SIGNOFF_HEADER) /dev/null
    set env(SIGNOFF_NETLIST) /dev/null
} -body {
    set deck [dco::deck tt 5 3 1e-9]
    set levels {}
    foreach pin {BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE2 FINE1 FINE0} {
        regexp -line "^V$pin ${pin}_in 0 (\\S+)" $deck -> level
        lappend levels [expr {$level eq "0" ? 1 : 0}]
    }
    set levels
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {0 0 1 0 1 0 0 1 1}

test deck-range "a band past 31 fails" -body {
    dco::deck tt 32 0 1e-9
} -returnCodes error -match glob -result {*out of range*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "dco: $passed passed, $failed failed"
exit [expr {$failed > 0}]
