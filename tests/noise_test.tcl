#!/usr/bin/env tclsh
# Noise measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib noise.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a / $b - 1.0) <= $tolerance} }
set work [file join $here .. build work noise_test]
file mkdir $work

# Thermal current noise of a resistor at the corner's temperature
proc resistor_density {ohms} {
    set kelvin [expr {[dict get [spice::corners] tt temp] + 273.15}]
    return [expr {sqrt(4 * 1.380649e-23 * $kelvin / $ohms)}]
}
proc resistor_body {ohms} {
    return "Vdd vdd 0 {vdd} ac 1\nR1 vdd held $ohms\nVout held 0 0.3"
}

# Known answers
test resistor-known "10 kOhm alone gives sqrt(4kT/R)" -body {
    set result [lindex [noise::analyse $work resistor tt [resistor_body 10k] {{lin 1 1e6 1e6}}] 0]
    near [lindex [dict get $result total] 0] [resistor_density 10e3] 0.02
} -result 1

test resistor-not-half "5 kOhm is told apart from 10 kOhm" -body {
    set result [lindex [noise::analyse $work resistor tt [resistor_body 5k] {{lin 1 1e6 1e6}}] 0]
    near [lindex [dict get $result total] 0] [resistor_density 10e3] 0.02
} -result 0

test resistor-sweep "a sweep reads every point, devices add up, current is DC" -body {
    set result [lindex [noise::analyse $work resistor tt [resistor_body 10k] {{dec 2 1e3 1e5} {lin 1 2e7 2e7}}] 1]
    noise::check_sum $result
    list [llength [dict get $result frequency]] [near [dict get $result current] [expr {0.4 / 10e3}] 1e-3]
} -result {1 1}

test resistor-groups "a resistor outside the groups' cells lands in other" -body {
    set result [lindex [noise::analyse $work resistor tt [resistor_body 10k] {{lin 1 1e6 1e6}}] 0]
    set groups [noise::by_group $result]
    list [near [lindex [dict get $groups other] 0] [resistor_density 10e3] 0.02] [lindex [dict get $groups rb] 0]
} -result {1 0.0}

# Frequencies on a decade grid run as one sweep
test grid-decade "61 points from 1 kHz to 1 GHz are one sweep of 10 a decade" -body {
    set frequencies {}
    for {set k 0} {$k <= 60} {incr k} { lappend frequencies [expr {1e3 * pow(10, $k / 10.0)}] }
    noise::grid_sweeps $frequencies
} -result {{dec 10 1000.0 1000000000.0}}

test grid-one-a-decade "decades alone are one sweep of 1 a decade" -body {
    noise::grid_sweeps {1e4 1e5 1e6 1e7 1e8}
} -result {{dec 1 1e4 1e8}}

test grid-irregular "frequencies off the grid run one a sweep" -body {
    list [noise::grid_sweeps {1e4 1e7}] [noise::grid_sweeps {1e3 2e3 3e3}] [noise::grid_sweeps {1e4 1.0001e5 1e6}] \
        [noise::grid_sweeps {1e6 1e5 1e4}] [noise::grid_sweeps {1e6}]
} -result {{{lin 1 1e4 1e4} {lin 1 1e7 1e7}} {{lin 1 1e3 1e3} {lin 1 2e3 2e3} {lin 1 3e3 3e3}} {{lin 1 1e4 1e4} {lin 1 1.0001e5 1.0001e5} {lin 1 1e6 1e6}} {{lin 1 1e6 1e6} {lin 1 1e5 1e5} {lin 1 1e4 1e4}} {{lin 1 1e6 1e6}}}

test grid-garbled "a frequency that is not a number fails" -body {
    noise::grid_sweeps {1e4 ten 1e6}
} -returnCodes error -match glob -result {*not a positive number*}

proc made_up_result {frequencies totals} {
    return [dict create frequency $frequencies total $totals devices [dict create r1 $totals]]
}

test grid-pairs "each frequency asked takes its own density, in the order asked" -body {
    noise::grid_pairs {1e5 1e3} [list [made_up_result {1e3 1e4 1e5} {3.0 2.0 1.0}]]
} -result {1e5 1.0 1e3 3.0}

test grid-pairs-missing "a frequency that no sweep ran fails" -body {
    noise::grid_pairs {1e3 2e3} [list [made_up_result {1e3 1e4} {3.0 2.0}]]
} -returnCodes error -match glob -result {*asked for 2e3 Hz*}

test grid-pairs-sum "devices that do not add up to the total fail" -body {
    noise::grid_pairs {1e3} [list [dict create frequency {1e3} total {3.0} devices [dict create r1 {1.5}]]]
} -returnCodes error -match glob -result {*add up*}

test grid-resistor "10 kOhm over a decade grid gives sqrt(4kT/R) at every point" -body {
    set frequencies {1e3 1e4 1e5 1e6}
    set results [noise::analyse $work grid tt [resistor_body 10k] [noise::grid_sweeps $frequencies]]
    list [llength $results] [lmap {f d} [noise::grid_pairs $frequencies $results] { near $d [resistor_density 10e3] 0.02 }]
} -result {1 {1 1 1 1}}

# Missing or broken inputs
test missing-output "a deck without the held output fails" -body {
    noise::analyse $work broken tt "Vdd vdd 0 {vdd} ac 1\nR1 vdd 0 10k" {{lin 1 1e6 1e6}}
} -returnCodes error -match glob -result {*unknown controlling source vout*}

test no-ac-input "an analysis that aborts for want of an AC input fails" -body {
    noise::analyse $work aborted tt "Vdd vdd 0 {vdd}\nR1 vdd held 10k\nVout held 0 0.3" {{lin 1 1e6 1e6}}
} -returnCodes error -match glob -result {*no such plot*}

test garbled-table "a table with a word in place of a number fails" -body {
    set path [file join $work garbled.txt]
    set handle [open $path w]
    puts $handle " frequency       onoise_spectrum\n 1.0e+06  1.2x-12"
    close $handle
    noise::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test missing-table "a missing table fails" -body {
    noise::read_table [file join $work nothing_here.txt]
} -returnCodes error -match glob -result {*did not finish*}

test bad-code "a code out of range fails before any run" -body {
    noise::charging_current $work tt 32 0 {1e6}
} -returnCodes error -match glob -result {*out of range*}

test bad-frequency "a frequency that is not a number fails" -body {
    noise::charging_current $work tt 11 493 {1e6 ten}
} -returnCodes error -match glob -result {*not a positive number*}

# Flicker corner
proc flicker_case {a b} {
    set frequency {}
    set flicker {}
    set white {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e3 * pow(10, $k / 10.0)}]
        lappend frequency $f
        lappend flicker [expr {$a / sqrt($f)}]
        lappend white $b
    }
    return [list $frequency $flicker $white]
}

test corner-known "a / sqrt(f) meets b at (a / b)^2" -body {
    near [noise::flicker_corner {*}[flicker_case 1e-8 1e-11]] 1e6 0.01
} -result 1

test corner-swapped "flicker and white swapped give no corner" -body {
    lassign [flicker_case 1e-8 1e-11] frequency flicker white
    noise::flicker_corner $frequency $white $flicker
} -result {}

test corner-short "spectra of unequal length fail" -body {
    noise::flicker_corner {1 2 3} {1 1} {1 1 1}
} -returnCodes error -match glob -result {*unequal*}

# Current and threshold read together
#
# VREF sits at vdd / 2 between two 10 kOhm resistors, and the held current
# follows it as the body asks. Each case asks the same sweep.
proc threshold_body {current} {
    return "Vdd vdd 0 {vdd} ac 1\nR1 vdd vref 10k\nR2 vref 0 10k\n$current\nVout held 0 0.3"
}
proc threshold_density {name current {factor 1.0}} {
    set result [lindex [noise::relative_analyse $::work $name tt [threshold_body $current] $factor {{lin 1 1e6 1e6}}] 0]
    noise::check_sum $result
    return [lindex [dict get $result total] 0]
}
set lone [expr {[resistor_density 5e3] * 5e3 / ([spice::vdd tt] / 2.0)}]

test threshold-alone "VREF alone gives its own relative noise" -body {
    near [threshold_density alone "Icur 0 held 0.2m"] $lone 0.02
} -result 1

test threshold-equal "equal relative noise on I and VREF cancels" -body {
    expr {[threshold_density equal "Gcur 0 held vref 0 1m"] < 0.01 * $lone}
} -result 1

test threshold-swapped "a current that falls as VREF rises doubles the noise" -body {
    near [threshold_density swapped "Gcur 0 held vdd vref 1m"] [expr {2.0 * $lone}] 0.02
} -result 1

test threshold-factor "the delay factor scales the output" -body {
    near [threshold_density factor "Icur 0 held 0.2m" 0.7] [expr {0.7 * $lone}] 0.02
} -result 1

test threshold-bad-factor "a delay factor outside (0, 1] fails before any run" -body {
    threshold_density bad "Icur 0 held 0.2m" 1.3
} -returnCodes error -match glob -result {*not in (0, 1]*}

test threshold-no-vref "a body without VREF fails" -body {
    noise::relative_analyse $work novref tt "Vdd vdd 0 {vdd} ac 1\nR1 vdd held 10k\nVout held 0 0.3" 1.0 {{lin 1 1e6 1e6}}
} -returnCodes error -match glob -result {*v(vref)*invalid*}

test threshold-bad-code "a code out of range fails before any run" -body {
    noise::frequency_noise $work tt 11 1024 0.8 {1e6}
} -returnCodes error -match glob -result {*out of range*}

test threshold-load-group "the comparator's devices land in load" -body {
    set result [dict create frequency {1e6} devices [dict create n.xddlc.nr1 {3.0} n.xbias.rtop {4.0}]]
    set groups [noise::by_group $result]
    list [lindex [dict get $groups load] 0] [lindex [dict get $groups ladder] 0]
} -result {3.0 4.0}

# Jitter through the loop
test jitter-open "white noise with no loop gives its closed form" -body {
    set pairs {1e3 1e-11 1e9 1e-11}
    set current 100e-6
    set pi [expr {acos(-1.0)}]
    set expected [expr {sqrt(pow(1e-11 / $current / (2 * $pi), 2) * (1 / 1e4 - 1 / 1e8))}]
    near [noise::loop_jitter $pairs $current 0 0 250e6 1 1e4 1e8 4000] $expected 0.01
} -result 1

test jitter-double "twice the current halves the jitter" -body {
    set pairs {1e3 1e-11 1e9 1e-11}
    set one [noise::loop_jitter $pairs 100e-6 0 0 250e6 1 1e4 1e8]
    set two [noise::loop_jitter $pairs 200e-6 0 0 250e6 1 1e4 1e8]
    near [expr {$one / $two}] 2.0 1e-6
} -result 1

test jitter-loop "the loop takes out noise well below its bandwidth" -body {
    set pairs {1e3 1e-11 1e9 1e-11}
    set open [noise::loop_jitter $pairs 100e-6 0 0 250e6 1 1e4 1e6]
    set closed [noise::loop_jitter $pairs 100e-6 0.14 1.5e-3 250e6 1 1e4 1e6]
    expr {$closed < 0.1 * $open}
} -result 1

test jitter-outside "a band outside the spectrum fails" -body {
    noise::loop_jitter {1e4 1e-11 1e8 1e-11} 100e-6 0.14 1.5e-3 250e6 1 1e3 1e8
} -returnCodes error -match glob -result {*outside*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "noise: $passed passed, $failed failed"
exit [expr {$failed > 0}]
