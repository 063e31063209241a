#!/usr/bin/env tclsh
# Reference measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib vref.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a / $b - 1.0) <= $tolerance} }

# Exponential from 0.7 V to 0.25 V with tau = 100 ns after an edge at 10 ns
proc exponential {final tau} {
    set time {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        if {$t <= 10e-9} {
            lappend values 0.7
        } else {
            lappend values [expr {$final + (0.7 - $final) * exp(-($t - 10e-9) / $tau)}]
        }
    }
    return [list $time $values]
}

# Settling
test settle-known "1 % of 0.25 V from 0.7 V takes tau ln(180)" -body {
    lassign [exponential 0.25 100e-9] time values
    near [vref::settle $time $values 0.25 10e-9 0.01] [expr {100e-9 * log(0.45 / 0.0025)}] 0.01
} -result 1

test settle-tau "a tau of 50 ns is told apart from 100 ns" -body {
    lassign [exponential 0.25 50e-9] time values
    near [vref::settle $time $values 0.25 10e-9 0.01] [expr {100e-9 * log(0.45 / 0.0025)}] 0.1
} -result 0

test settle-rising "a rising waveform settles the same way" -body {
    lassign [exponential 0.25 100e-9] time values
    set mirrored {}
    foreach v $values { lappend mirrored [expr {0.5 - $v}] }
    near [vref::settle $time $mirrored 0.25 10e-9 0.01] [expr {100e-9 * log(0.45 / 0.0025)}] 0.01
} -result 1

test settle-never "a waveform still outside the band at its end fails" -body {
    lassign [exponential 0.25 1e-6] time values
    vref::settle $time $values 0.25 10e-9 0.001
} -returnCodes error -match glob -result {*had not settled*}

test settle-short "unequal lists fail" -body {
    vref::settle {0 1 2} {0 1} 1 0.5 0.01
} -returnCodes error -match glob -result {*waveform*}

# Noise densities
set table [dict create frequency {1e4 1e5 1e6} total {3e-9 2e-9 1e-9}]

test density-known "the density at a swept frequency" -body {
    vref::density_at $table 1e5
} -result 2e-9

test density-missing "a frequency outside the sweep fails" -body {
    vref::density_at $table 2e5
} -returnCodes error -match glob -result {*no point*}

# Drop with the comparator scaled
test drop-known "1 mV with 40 pA of 80 through 12.5 MOhm, four times the comparator" -body {
    near [vref::scaled_drop 1e-3 40e-12 12.5e6 4] 2.5e-3 1e-9
} -result 1

test drop-sign "a comparator current out of the node lowers the drop" -body {
    near [vref::scaled_drop 1e-3 -20e-12 12.5e6 4] 0.25e-3 1e-9
} -result 1

test drop-garbled "a missing resistance fails" -body {
    vref::scaled_drop 1e-3 40e-12 {} 4
} -returnCodes error -match glob -result {*not a number*}

# Extrapolation to no shunt
test shunt-known "1.0 mV at 10 GOhm and 2.17 mV at 5 GOhm give -0.16 mV" -body {
    near [vref::no_shunt 1.0e-3 2.16e-3] -0.16e-3 1e-9
} -result 1

test shunt-order "the runs taken in the other order give another answer" -body {
    near [vref::no_shunt 2.16e-3 1.0e-3] -0.16e-3 1e-3
} -result 0

test shunt-garbled "a missing value fails" -body {
    vref::no_shunt 1e-3 {}
} -returnCodes error -match glob -result {*not a number*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "vref: $passed passed, $failed failed"
exit [expr {$failed > 0}]
