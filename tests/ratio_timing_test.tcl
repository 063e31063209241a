#!/usr/bin/env tclsh
# Ratio latch timing tests

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib ratio_timing.tcl]
puts "ratio_timing: running tests"

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Ramps on a 1 ps grid
set time {}
for {set k 0} {$k <= 100} {incr k} { lappend time [expr {$k * 1e-12}] }
proc step_at {time at high} {
    lmap t $time { expr {$t < $at ? ($high ? 0.0 : 0.7) : ($high ? 0.7 : 0.0)} }
}

# First change over several inputs
test change-earliest "the earliest crossing of any input after the time" -body {
    set late [step_at $time 60.5e-12 1]
    set early [step_at $time 40.5e-12 0]
    near [ratio_timing::first_change $time [list $late $early] 0.35 10e-12] 40.5e-12 0.6e-12
} -result 1

test change-order "the inputs give the same answer in both orders" -body {
    set late [step_at $time 60.5e-12 0]
    set early [step_at $time 40.5e-12 1]
    expr {[ratio_timing::first_change $time [list $late $early] 0.35 10e-12] == [ratio_timing::first_change $time [list $early $late] 0.35 10e-12]}
} -result 1

test change-after "a crossing before the time is skipped" -body {
    set early [step_at $time 20.5e-12 1]
    set late [step_at $time 70.5e-12 1]
    near [ratio_timing::first_change $time [list $early $late] 0.35 30e-12] 70.5e-12 0.6e-12
} -result 1

test change-none "no crossing after the time fails" -body {
    ratio_timing::first_change $time [list [step_at $time 20.5e-12 1]] 0.35 30e-12
} -returnCodes error -match glob -result {*no latch input changed*}

# Margins against the enable
test margins-known "hold from the last closing, setup to the next opening" -body {
    lassign [ratio_timing::margins {1e-9 5e-9} {4.6e-9 8.6e-9} 3e-9] hold setup
    list [near $hold 2e-9 1e-15] [near $setup 1.6e-9 1e-15]
} -result {1 1}

test margins-swapped "a change just after the closing gives a small hold margin" -body {
    lassign [ratio_timing::margins {1e-9 5e-9} {4.6e-9 8.6e-9} 5.02e-9] hold setup
    list [near $hold 20e-12 1e-15] [near $setup 3.58e-9 1e-15]
} -result {1 1}

test margins-no-close "a change before any closing fails" -body {
    ratio_timing::margins {1e-9} {4.6e-9} 0.5e-9
} -returnCodes error -match glob -result {*never closed*}

test margins-no-open "a change after the last opening fails" -body {
    ratio_timing::margins {1e-9} {0.6e-9} 2e-9
} -returnCodes error -match glob -result {*never opened*}

test margins-garbled "a garbled edge fails" -body {
    ratio_timing::margins {1e-9 abc} {4.6e-9} 2e-9
} -returnCodes error -match glob -result {*not a time*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "ratio_timing: $passed passed, $failed failed"
exit [expr {$failed > 0}]
