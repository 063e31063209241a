#!/usr/bin/env tclsh
# DCO start-up measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib dco_start.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Enable step and a square CK with linear edges
#
# CK stays low until first, and each period in periods follows in turn; the
# last one repeats up to stop. DCO_EN rises at enable_at.
proc start_wave {enable_at first periods stop step vdd} {
    set rises [list $first]
    set t $first
    set index 0
    while {$t < $stop} {
        set period [lindex $periods [expr {min($index, [llength $periods] - 1)}]]
        set t [expr {$t + $period}]
        lappend rises $t
        incr index
    }
    set edge 10e-12
    set time {}
    set enable {}
    set ck {}
    set cycle 0
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set t [expr {$index * $step}]
        while {$cycle + 1 < [llength $rises] && $t >= [lindex $rises [expr {$cycle + 1}]]} { incr cycle }
        set begin [lindex $rises $cycle]
        set high [expr {0.5 * ([lindex $rises [expr {$cycle + 1}]] - $begin)}]
        set phase [expr {$t - $begin}]
        if {$phase < 0} {
            set v 0.0
        } elseif {$phase < $edge} {
            set v [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set v 1.0
        } elseif {$phase < $high + $edge} {
            set v [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set v 0.0
        }
        lappend time $t
        lappend enable [expr {$t < $enable_at ? 0.0 : $t < $enable_at + $edge ? $vdd * ($t - $enable_at) / $edge : $vdd}]
        lappend ck [expr {$vdd * $v}]
    }
    return [list $time $enable $ck]
}

# Known answers
test start-known "a 3.0 GHz clock that starts 200 ps after DCO_EN" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    set result [dco_start::measure $time $enable $ck 0.7 0.01]
    list [near [dict get $result first] 200e-12 1e-12] [near [dict get $result start] 200e-12 1e-12] \
        [near [dict get $result frequency] 3.0e9 3e6] [expr {[dict get $result idle] < 0.01}]
} -result {1 1 1 1}

test start-settle "a long first period moves the start to the second edge" -body {
    lassign [start_wave 50e-12 250e-12 {400e-12 333.333e-12} 2.2e-9 0.5e-12 0.7] time enable ck
    set result [dco_start::measure $time $enable $ck 0.7 0.01]
    list [near [dict get $result first] 200e-12 1e-12] [near [dict get $result start] 600e-12 1e-12] \
        [near [dict get $result frequency] 3.0e9 3e6]
} -result {1 1 1}

test start-half "a 1.5 GHz clock is not read as 3.0 GHz" -body {
    lassign [start_wave 50e-12 250e-12 {666.667e-12} 4.0e-9 0.5e-12 0.7] time enable ck
    near [dict get [dco_start::measure $time $enable $ck 0.7 0.01] frequency] 1.5e9 1.5e6
} -result 1

test start-idle "CK high before DCO_EN is reported" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    set ck [lmap t $time v $ck { expr {$t > 10e-12 && $t < 30e-12 ? 0.7 : $v} }]
    near [dict get [dco_start::measure $time $enable $ck 0.7 0.01] idle] 0.7 1e-6
} -result 1

# The latest start in either order
test latest-order "latest start whatever the order" -body {
    set runs {{low {start 1.2e-9}} {high {start 0.3e-9}} {middle {start 0.8e-9}}}
    list [dco_start::latest $runs] [dco_start::latest [lreverse $runs]]
} -result {{low 1.2e-9} {low 1.2e-9}}

test latest-two "two runs in both orders" -body {
    list [dco_start::latest {{a {start 1e-10}} {b {start 2e-10}}}] [dco_start::latest {{b {start 2e-10}} {a {start 1e-10}}}]
} -result {{b 2e-10} {b 2e-10}}

# Missing or garbled input fails
test start-empty "no waveform" -body {
    dco_start::measure {} {} {} 0.7 0.01
} -returnCodes error -match glob -result {*no waveform*}

test start-garbled "a sample that is not a number" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time $enable [lreplace $ck 20 20 x] 0.7 0.01
} -returnCodes error -match glob -result {*not a number*}

test start-lengths "times and values of unequal length" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time $enable [lrange $ck 1 end] 0.7 0.01
} -returnCodes error -match glob -result {*times against*}

test start-no-enable "DCO_EN never rises" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time [lmap v $enable { expr {0.0} }] $ck 0.7 0.01
} -returnCodes error -match glob -result {*rises 0 times*}

test start-stalled "CK that never starts" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time $enable [lmap v $ck { expr {0.0} }] 0.7 0.01
} -returnCodes error -match glob -result {*rose 0 times*}

test start-unsettled "a run that ends while the period still moves" -body {
    lassign [start_wave 50e-12 250e-12 {600e-12 500e-12 420e-12 370e-12 340e-12} 2.3e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time $enable $ck 0.7 0.01
} -returnCodes error -match glob -result {*still differ*}

test start-tolerance "a tolerance that is not a fraction" -body {
    lassign [start_wave 50e-12 250e-12 {333.333e-12} 2.0e-9 0.5e-12 0.7] time enable ck
    dco_start::measure $time $enable $ck 0.7 1
} -returnCodes error -match glob -result {*not a fraction*}

test latest-empty "no run" -body {
    dco_start::latest {}
} -returnCodes error -match glob -result {*no runs*}

test latest-garbled "a start that is not a number" -body {
    dco_start::latest {{a {start 1e-10}} {b {start soon}}}
} -returnCodes error -match glob -result {*start time 'soon'*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "dco_start: $passed passed, $failed failed"
exit [expr {$failed > 0}]
