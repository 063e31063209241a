#!/usr/bin/env tclsh
# Duty measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib duty.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Build a clock of 0 to vdd with linear edges, starting low unless offset
# moves its phase
proc clock_wave {period high_fraction edge count step vdd {offset 0}} {
    set time {}
    set values {}
    set high [expr {$period * $high_fraction}]
    set stop [expr {$period * $count}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {fmod($t + $offset, $period)}]
        if {$phase < $edge} {
            set v [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set v 1.0
        } elseif {$phase < $high + $edge} {
            set v [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set v 0.0
        }
        lappend time $t
        lappend values [expr {$vdd * $v}]
    }
    return [list $time $values]
}

# Known answers
test duty-known "a 45 % clock at 3.0 GHz" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 4 0.5e-12 0.7] time values
    lassign [duty::measure $time $values 0.7 0 2] duty frequency
    list [near $duty 45.0 0.05] [near $frequency 3.0e9 3e6]
} -result {1 1}

test duty-complement "the inverted clock reads 55 %, not 45 %" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 4 0.5e-12 0.7] time values
    set inverted [lmap v $values { expr {0.7 - $v} }]
    lassign [duty::measure $time $inverted 0.7 0 2] duty
    near $duty 55.0 0.05
} -result 1

test duty-starts-high "a 45 % clock that starts high is measured from its falling edge" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 3 0.5e-12 0.7 50e-12] time values
    lassign [duty::measure $time $values 0.7 0 2] duty frequency
    list [near $duty 45.0 0.05] [near $frequency 3.0e9 3e6] [expr {[lindex $values 0] > 0.6}]
} -result {1 1 1}

test duty-period-count "the frequency of a 1.5 GHz clock is not taken as 3.0 GHz" -body {
    lassign [clock_wave 666.667e-12 0.5 15e-12 4 0.5e-12 0.7] time values
    lassign [duty::measure $time $values 0.7 0 2] duty frequency
    list [near $duty 50.0 0.05] [near $frequency 1.5e9 1.5e6]
} -result {1 1}

test duty-start "edges before the start are left out" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 5 0.5e-12 0.7] time values
    # Stretch the first high pulse, which comes before the start
    set values [lmap t $time v $values { expr {$t > 100e-12 && $t < 300e-12 ? 0.7 : $v} }]
    lassign [duty::measure $time $values 0.7 320e-12 2] duty
    near $duty 45.0 0.05
} -result 1

# The worst run in either order
test extremes-order "lowest and highest whatever the order" -body {
    set runs {{{1 3.0} 49.1} {{2 3.0} 51.7} {{3 1.5} 48.2} {{4 1.5} 50.0}}
    set forward [duty::extremes $runs]
    set backward [duty::extremes [lreverse $runs]]
    list [dict get $forward min] [dict get $forward min_run] [dict get $forward max] [dict get $forward max_run] \
        [dict get $backward min] [dict get $backward min_run] [dict get $backward max] [dict get $backward max_run]
} -result {48.2 {3 1.5} 51.7 {2 3.0} 48.2 {3 1.5} 51.7 {2 3.0}}

test extremes-two "two runs in both orders" -body {
    set first [duty::extremes {{a 47.5} {b 52.5}}]
    set second [duty::extremes {{b 52.5} {a 47.5}}]
    list [dict get $first min_run] [dict get $first max_run] [dict get $second min_run] [dict get $second max_run]
} -result {a b a b}

# Missing or garbled input fails
test duty-empty "no waveform" -body {
    duty::measure {} {} 0.7 0 2
} -returnCodes error -match glob -result {*no waveform*}

test duty-garbled "a sample that is not a number" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 4 0.5e-12 0.7] time values
    duty::measure $time [lreplace $values 10 10 nan?] 0.7 0 2
} -returnCodes error -match glob -result {*not a number*}

test duty-lengths "times and values of unequal length" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 4 0.5e-12 0.7] time values
    duty::measure $time [lrange $values 1 end] 0.7 0 2
} -returnCodes error -match glob -result {*times against*}

test duty-short "fewer whole periods than asked" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 1.5 0.5e-12 0.7] time values
    duty::measure $time $values 0.7 0 2
} -returnCodes error -match glob -result {*fewer than 2 whole periods*}

test duty-flat "a clock that never switches" -body {
    duty::measure {0 1e-10 2e-10 3e-10} {0 0 0 0} 0.7 0 1
} -returnCodes error -match glob -result {*0 falling edges*}

test duty-glitch "a runt pulse splits a period" -body {
    lassign [clock_wave 333.333e-12 0.45 15e-12 4 0.5e-12 0.7] time values
    # Drop the first high pulse to zero for 20 ps and back
    set values [lmap t $time v $values { expr {$t > 60e-12 && $t < 80e-12 ? 0.0 : $v} }]
    duty::measure $time $values 0.7 0 2
} -returnCodes error -match glob -result {*more than 10 % from the mean*}

test extremes-empty "no run" -body {
    duty::extremes {}
} -returnCodes error -match glob -result {*no run*}

test extremes-garbled "a duty that is not a number" -body {
    duty::extremes {{a 49.0} {b fifty}}
} -returnCodes error -match glob -result {*duty 'fifty'*}

test extremes-range "a duty outside 0 to 100 %" -body {
    duty::extremes {{a 49.0} {b 150}}
} -returnCodes error -match glob -result {*duty '150'*}

test extremes-shape "a run without a name" -body {
    duty::extremes {{a 49.0} {51.0}}
} -returnCodes error -match glob -result {*not a name and a duty*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "duty: $passed passed, $failed failed"
exit [expr {$failed > 0}]
