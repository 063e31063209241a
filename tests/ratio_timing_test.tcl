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

# Clock edges with frequency steps
test stepped-known "a step halfway through a half period finishes it at the new period" -body {
    set edges [ratio_timing::stepped_edges 0 2e-9 {{0.5e-9 1e-9}} 3e-9]
    lmap edge [lrange $edges 0 4] { list [format %.3g [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1] }
} -result {{0 1} {0.75 0} {1.25 1} {1.75 0} {2.25 1}}

test stepped-none "without a step the edges are half a period apart" -body {
    set edges [ratio_timing::stepped_edges 1e-9 1e-9 {} 2.2e-9]
    lmap edge $edges { format %.3g [expr {[lindex $edge 0] * 1e9}] }
} -result {1 1.5 2 2.5}

test stepped-order "steps out of order fail" -body {
    ratio_timing::stepped_edges 0 1e-9 {{2e-9 0.5e-9} {1e-9 1e-9}} 3e-9
} -returnCodes error -match glob -result {*out of order*}

test stepped-garbled "a garbled step fails" -body {
    ratio_timing::stepped_edges 0 1e-9 {{1e-9 fast}} 3e-9
} -returnCodes error -match glob -result {*not a time*}

test next-edge "the first edge of a polarity after a time" -body {
    set edges [ratio_timing::stepped_edges 0 1e-9 {} 3e-9]
    list [format %.3g [ratio_timing::next_edge $edges 1e-9 0]] [format %.3g [ratio_timing::next_edge $edges 1e-9 1]]
} -result {1.5e-09 2e-09}

# DIV rising edges against the expected ones
set ck {}
for {set k 0} {$k < 40} {incr k} { lappend ck [expr {$k * 1e-9 + 0.1e-9}] }
set expected {{1.11e-9 6} {7.11e-9 0} {12.11e-9 12} {24.11e-9 0}}

test match-known "edges near their expected times match, and each period counts its ratio" -body {
    set div {1.12e-9 7.12e-9 12.12e-9 24.12e-9}
    lassign [ratio_timing::match_rises $expected $div 100e-12] matches errors
    list $errors [ratio_timing::count_errors $ck $expected $matches $div]
} -result {0 0}

test match-wrong-count "a period one CK short is one error" -body {
    set div {1.12e-9 7.12e-9 12.12e-9 23.12e-9}
    set shifted {{1.11e-9 6} {7.11e-9 0} {12.11e-9 12} {23.11e-9 0}}
    lassign [ratio_timing::match_rises $shifted $div 100e-12] matches errors
    list $errors [ratio_timing::count_errors $ck $shifted $matches $div]
} -result {0 1}

test match-extra "an edge while the divider is held is an extra edge" -body {
    set div {1.12e-9 7.12e-9 9.12e-9 12.12e-9 24.12e-9}
    lindex [ratio_timing::match_rises $expected $div 100e-12] 1
} -result 1

test match-missing "a late edge is both missing and extra" -body {
    set div {1.12e-9 7.12e-9 12.45e-9 24.12e-9}
    lindex [ratio_timing::match_rises $expected $div 100e-12] 1
} -result 2

test match-swapped "swapped edges fail" -body {
    ratio_timing::match_rises $expected {1.12e-9 12.12e-9 7.12e-9 24.12e-9} 100e-12
} -returnCodes error -match glob -result {*not in time order*}

test match-garbled "a garbled expected edge fails" -body {
    ratio_timing::match_rises {{1.11e-9 six}} {1.12e-9} 100e-12
} -returnCodes error -match glob -result {*a time and a count*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "ratio_timing: $passed passed, $failed failed"
exit [expr {$failed > 0}]
