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
    list $band [near $code 418.50 0.01]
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
test deck-code "band 5 and fine 515 set the right inputs" -setup {
    set env(SIGNOFF_HEADER) /dev/null
    set env(SIGNOFF_NETLIST) /dev/null
} -body {
    set deck [dco::deck tt 5 515 1e-9]
    set levels {}
    foreach pin {BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE2 FINE1 FINE0} {
        regexp -line "^V$pin ${pin}_in 0 (\\S+)" $deck -> level
        lappend levels [expr {$level eq "0" ? 1 : 0}]
    }
    set levels
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {0 0 1 0 1 1 0 0 0 1 1}

test deck-range "a band past 31 fails" -body {
    dco::deck tt 32 0 1e-9
} -returnCodes error -match glob -result {*out of range*}

test deck-fine-range "a fine code past 1023 fails" -body {
    dco::deck tt 14 1024 1e-9
} -returnCodes error -match glob -result {*out of range*}

test deck-fine-garbled "a fine code that is not a number fails" -body {
    dco::deck tt 14 5x2 1e-9
} -returnCodes error -match glob -result {*out of range*}

# Transient operating point turned off
test optran-source "source stepping alone keeps gmin stepping off" -body {
    dco::optran_off {rshunt=1e10 gminsteps=0}
} -result {optran 1 0 1 0 1n 0}

test optran-gmin "a setting without gminsteps=0 keeps gmin stepping on" -body {
    dco::optran_off {rshunt=1e9}
} -result {optran 1 1 1 0 1n 0}

test optran-deck "the deck asks for the command ahead of the run" -setup {
    set env(SIGNOFF_HEADER) /dev/null
    set env(SIGNOFF_NETLIST) /dev/null
} -body {
    set lines [split [dco::deck tt 5 515 1e-9] \n]
    expr {[lsearch -exact $lines @OPTRAN@] >= 0 && [lsearch -exact $lines @OPTRAN@] < [lsearch -exact $lines run]}
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result 1

# DAC currents from cell currents
# Ideal cells of one LSB a fin, with a leak of 0.01 LSB on every off cell
proc ideal_values {lsb {changes {}}} {
    set values [dict create output_bottom 1e-4]
    set total 0.0
    foreach switch [dco::fine_switches] {
        set fins [expr {[string match nfw* $switch] ? 1 << [string range $switch 3 end] : 64}]
        dict set values cell_$switch [expr {$fins * $lsb + 0.01 * $lsb}]
        dict set values leak_$switch [expr {0.01 * $lsb}]
        set total [expr {$total + $fins * $lsb}]
    }
    dict set values output_top [expr {1e-4 + $total}]
    return [dict merge $values $changes]
}

test currents-known "code 600 is 600 LSB above code 0" -body {
    set currents [dco::code_currents [ideal_values 40e-9]]
    list [llength $currents] [near [expr {[lindex $currents 600] - [lindex $currents 0]}] [expr {600 * 40e-9}] 1e-15]
} -result {1024 1}

test currents-missing "a cell that was not printed fails" -body {
    dco::code_currents [dict remove [ideal_values 40e-9] cell_nuw7]
} -returnCodes error -match glob -result {*cell_nuw7 was not printed*}

test currents-garbled "a garbled value fails" -body {
    dco::code_currents [ideal_values 40e-9 {leak_nfw2 1.2e-9x}]
} -returnCodes error -match glob -result {*leak_nfw2 is*}

test currents-sum "cells that do not add up to the output fail" -body {
    dco::code_currents [ideal_values 40e-9 {output_top 1.2e-4}]
} -returnCodes error -match glob -result {*add up*}

# DNL over a range
test dnl-ideal "an ideal DAC has no DNL" -body {
    lassign [dco::range_dnl [dco::code_currents [ideal_values 40e-9]] 1 1023] low - high - lsb
    list [near $low 0 1e-9] [near $high 0 1e-9] [near $lsb 40e-9 1e-15]
} -result {1 1 1}

test dnl-carry "a unary cell 1.5 LSB short gives -1.5 LSB at its carry" -body {
    set values [ideal_values 40e-9]
    dict set values cell_nuw8 [expr {[dict get $values cell_nuw8] - 1.5 * 40e-9}]
    dict set values output_top [expr {[dict get $values output_top] - 1.5 * 40e-9}]
    lassign [dco::range_dnl [dco::code_currents $values] 160 864] low low_code
    list [near $low -1.5 0.01] $low_code
} -result {1 512}

test dnl-order "the worst of two faults is found in either order" -body {
    set results {}
    foreach {first second} {nuw4 nuw10 nuw10 nuw4} {
        set values [ideal_values 40e-9]
        dict set values cell_$first [expr {[dict get $values cell_$first] - 0.8 * 40e-9}]
        dict set values cell_$second [expr {[dict get $values cell_$second] - 0.3 * 40e-9}]
        dict set values output_top [expr {[dict get $values output_top] - 1.1 * 40e-9}]
        lappend results [lindex [dco::range_dnl [dco::code_currents $values] 160 864] 1]
    }
    set results
} -result {256 640}

test dnl-range "a range past the codes fails" -body {
    dco::range_dnl [dco::code_currents [ideal_values 40e-9]] 0 1023
} -returnCodes error -match glob -result {*out of range*}

test dnl-short "a list of the wrong length fails" -body {
    dco::range_dnl {1 2 3} 1 2
} -returnCodes error -match glob -result {*codes, not 1024*}

# Fine code of a target
test crossing-known "3.0 GHz halfway between two codes" -body {
    near [dco::crossing 400 2.95e9 528 3.05e9 3.0e9] 464 1e-9
} -result 1

test crossing-down "a target below is reached by stepping down" -body {
    near [dco::crossing 500 3.10e9 372 2.99e9 3.0e9] [expr {500 - 128 * 0.10 / 0.11}] 1e-9
} -result 1

test crossing-falling "a frequency that falls with the code fails" -body {
    dco::crossing 400 3.05e9 528 2.95e9 3.0e9
} -returnCodes error -match glob -result {*falls*}

test crossing-flat "two equal frequencies fail" -body {
    dco::crossing 400 3.0e9 528 3.0e9 3.0e9
} -returnCodes error -match glob -result {*same frequency*}

# Steps across a carry
test step-known "a carry that gives no step reads -1 LSB" -body {
    lmap value [dco::step_dnl {447 448 449} {3.0010e9 3.0010e9 3.0019e9} 0.9e6] { format %.3f $value }
} -result {-1.000 0.000}

test step-sign "a step twice the mean reads +1 LSB, and a fall reads below -1" -body {
    lmap value [dco::step_dnl {10 11 12} {1.0e9 1.0018e9 1.0009e9} 0.9e6] { format %.3f $value }
} -result {1.000 -2.000}

test step-gaps "codes that skip fail" -body {
    dco::step_dnl {10 12} {1.0e9 1.0018e9} 0.9e6
} -returnCodes error -match glob -result {*not consecutive*}

test step-short "one code gives no step" -body {
    dco::step_dnl {10} {1.0e9} 0.9e6
} -returnCodes error -match glob -result {*give no steps*}

test step-garbled "a garbled frequency fails" -body {
    dco::step_dnl {10 11} {1.0e9 nan} 0.9e6
} -returnCodes error -match glob -result {*not a number*}

test step-gain "a gain of zero fails" -body {
    dco::step_dnl {10 11} {1.0e9 1.0009e9} 0
} -returnCodes error -match glob -result {*not a positive gain*}

test carry-codes "codes either side of the carry nearest 462" -body {
    dco::carry_codes 462
} -result {446 447 448 449}

test carry-codes-low "the lowest carry is 64" -body {
    dco::carry_codes 10
} -result {62 63 64 65}

# Steps judged near the lock code
test judged-codes "16 steps up to the 16-code carry and the steps across the unary carry nearest 462.5" -body {
    dco::judged_codes 462.5
} -result {{448 449 450 451 452 453 454 455 456 457 458 459 460 461 462 463 464} {446 447 448 449}}

test judged-codes-top "the 16-code run stays within the fine range" -body {
    lindex [dco::judged_codes 1023] 0 end
} -result 1008

test judged-known "half an LSB a cell reads -0.5 LSB a trailing one cleared" -body {
    set table [dco::read_frequencies [file join $here cases dco_steps_sawtooth.txt]]
    lassign [dco::runs_dnl [dco::judged_codes 462.5] $table 1e6] low low_code high high_code
    list [format %.3f $low] $low_code [format %.3f $high] $high_code
} -result {-2.500 448 0.500 449}

test judged-one-bad "a single step down among even steps is caught at its code" -body {
    set table [dco::read_frequencies [file join $here cases dco_steps_one_bad.txt]]
    lassign [dco::runs_dnl [dco::judged_codes 462.5] $table 1e6] low low_code high high_code
    list [format %.3f $low] $low_code [format %.3f $high]
} -result {-1.200 457 0.000}

test judged-garbled "a garbled frequency fails" -body {
    dco::read_frequencies [file join $here cases dco_steps_garbled.txt]
} -returnCodes error -match glob -result {*3.00x6e9*not a number*}

test judged-missing "a code that was not measured fails" -body {
    dco::runs_dnl {{10 11 12}} {10 1.0e9 11 1.001e9} 1e6
} -returnCodes error -match glob -result {*code 12 was not measured*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "dco: $passed passed, $failed failed"
exit [expr {$failed > 0}]
