#!/usr/bin/env tclsh
# TDC code width tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib tdc_codes.tcl]
source [file join $here .. bench lib model.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }
proc case {name} {
    global here
    tdc_codes::read_points [file join $here cases $name]
}

# Words
test code-known "a thermometer word of nine ones" -body {
    tdc_codes::code 0000000111111111
} -result 9

test code-bubble "a bubble fails" -body {
    tdc_codes::code 0000000111011111
} -returnCodes error -match glob -result {*not a thermometer code*}

test code-unclear "a bit between the levels fails" -body {
    tdc_codes::code 00000001111x1111
} -returnCodes error -match glob -result {*not 16 bits*}

test code-short "a word of 15 bits fails" -body {
    tdc_codes::code 000000011111111
} -returnCodes error -match glob -result {*not 16 bits*}

# Known widths
test widths-even "an even line of 7 ps codes" -body {
    set result [tdc_codes::widths [case tdc_codes_even.txt] 4 12]
    list [near [dict get $result tau] 7.0 1e-9] [near [dict get $result max_pct] 100.0 1e-6] \
        [near [dict get $result min_pct] 100.0 1e-6] [dict size [dict get $result widths]]
} -result {1 1 1 9}

test widths-odd-narrow "odd codes of 5 ps between even codes of 9 ps" -body {
    set result [tdc_codes::widths [case tdc_codes_odd_narrow.txt] 4 12]
    list [near [dict get $result tau] [expr {65.0 / 9}] 1e-9] \
        [near [dict get $result max_pct] [expr {900.0 * 9 / 65}] 1e-6] \
        [near [dict get $result min_pct] [expr {900.0 * 5 / 65}] 1e-6] \
        [dict get $result widest] [dict get $result narrowest] \
        [near [dict get $result widths 5] 5.0 1e-9] [near [dict get $result widths 8] 9.0 1e-9]
} -result {1 1 1 4 5 1 1}

test widths-even-narrow "even codes of 5 ps between odd codes of 9 ps" -body {
    set result [tdc_codes::widths [case tdc_codes_even_narrow.txt] 4 12]
    list [near [dict get $result tau] [expr {61.0 / 9}] 1e-9] \
        [near [dict get $result max_pct] [expr {900.0 * 9 / 61}] 1e-6] \
        [near [dict get $result min_pct] [expr {900.0 * 5 / 61}] 1e-6] \
        [dict get $result widest] [dict get $result narrowest]
} -result {1 1 1 5 4}

test widths-order "points in any order give the same widths" -body {
    set points [case tdc_codes_odd_narrow.txt]
    set reversed [lreverse $points]
    expr {[tdc_codes::widths $points 4 12] eq [tdc_codes::widths $reversed 4 12]}
} -result 1

# Failures
test widths-swapped "DIV and CKREF swapped make the code fall with the lead" -body {
    tdc_codes::widths [case tdc_codes_swapped.txt] 4 12
} -returnCodes error -match glob -result {*code falls*}

test widths-short "a sweep that stops within code 12 fails" -body {
    tdc_codes::widths [case tdc_codes_short.txt] 4 12
} -returnCodes error -match glob -result {*below code 13 lies outside*}

test widths-twice "a lead read twice fails" -body {
    tdc_codes::widths {{0.0 8} {0.0 8} {1.0 9}} 8 8
} -returnCodes error -match glob -result {*read twice*}

test read-garbled "a code that is not a number fails" -body {
    tdc_codes::widths [case tdc_codes_garbled.txt] 7 7
} -returnCodes error -match glob -result {*code 'seven' is not a count*}

test read-extra "a line of three fields fails" -body {
    case tdc_codes_extra_field.txt
} -returnCodes error -match glob -result {*line 2 has 3 fields*}

test read-missing "a missing table fails" -body {
    case tdc_codes_none.txt
} -returnCodes error -match glob -result {*no table*}

test widths-empty "no points fail" -body {
    tdc_codes::widths {} 4 12
} -returnCodes error -match glob -result {*outside the sweep*}

# Lead window from the calibration
test leads-known "taps 50 and 128 ps, SAMPLE 96 ps, stages of 8 ps" -body {
    tdc_codes::window 8.0 96.0 50.0 128.0
} -result {-41 43}

test leads-rounding "window ends round outwards" -body {
    tdc_codes::window 6.0 70.0 37.5 94.2
} -result {-29 33}

test leads-swapped "taps in the wrong order fail" -body {
    tdc_codes::window 8.0 96.0 128.0 50.0
} -returnCodes error -match glob -result {*does not follow*}

test leads-garbled "a stage delay that is not a number fails" -body {
    tdc_codes::window fast 96.0 50.0 128.0
} -returnCodes error -match glob -result {*stage 'fast' is not a number*}

test leads-no-stage "a line with no stage delay fails" -body {
    tdc_codes::window 0 96.0 50.0 128.0
} -returnCodes error -match glob -result {*not positive*}

# Edges of the sweep
test cycles-gap "each DIV edge comes eight stages after SAMPLE falls" -body {
    set plan [tdc_codes::cycles {-20 0 30} 10.0 100.0 100.0]
    list [dict get $plan high] [dict get $plan edges] [dict get $plan rises] [dict get $plan falls]
} -result {160.0 {0.0 340.0 710.0 990.0} {20.0 340.0 680.0} {120.0 460.0 830.0}}

test cycles-shortest "the REF_IN edges set the shortest cycle and the least high time" -body {
    set plan [tdc_codes::cycles {0 10} 5.0 50.0 100.0]
    list [dict get $plan high] [dict get $plan edges]
} -result {110.0 {0.0 230.0 460.0}}

test cycles-order "a late lead then an early one, and the reverse" -body {
    set late_first [dict get [tdc_codes::cycles {-80 30} 10.0 100.0 100.0] edges]
    set early_first [dict get [tdc_codes::cycles {30 -80} 10.0 100.0 100.0] edges]
    list $late_first $early_first
} -result {{0.0 370.0 650.0} {0.0 280.0 560.0}}

test cycles-empty "no leads fail" -body {
    tdc_codes::cycles {} 10.0 100.0 100.0
} -returnCodes error -match glob -result {*no leads*}

test cycles-garbled "a lead that is not a number fails" -body {
    tdc_codes::cycles {0 early} 10.0 100.0 100.0
} -returnCodes error -match glob -result {*lead 'early'*}

test cycles-no-sample "a missing SAMPLE delay fails" -body {
    tdc_codes::cycles {0 1} 10.0 {} 100.0
} -returnCodes error -match glob -result {*sample_delay '' is not a positive number*}

# Window of the model's TDC sweep
# staircase gives {lead code} pairs at the pins and the skews of edges placed
# at the given source leads, for a TDC with code 8 centred on zero.
proc staircase {offsets skew zero tau} {
    set points {}
    set skews {}
    foreach offset $offsets {
        set lead [expr {$offset + $skew}]
        lappend points [list $lead [expr {min(16, max(0, 8 + round(($lead - $zero) / $tau)))}]]
        lappend skews $skew
    }
    return [dict create points $points skews $skews]
}

test window-centre "a window of ten 5 ps steps about zero less skew, zero 3 ps, skew -15 ps" -body {
    set coarse [staircase {-5e-12 10e-12 25e-12 40e-12} -15e-12 3e-12 6e-12]
    set offsets [model::tdc_window $coarse 5e-12 10]
    list [llength $offsets] [near [measure::mean $offsets] 18e-12 1.5e-12] \
        [near [expr {[lindex $offsets 1] - [lindex $offsets 0]}] 5e-12 1e-18] \
        [near [lindex $offsets 0] [expr {18e-12 - 22.5e-12}] 1.5e-12]
} -result {10 1 1 1}

test window-skew-sign "a positive skew moves the window the other way" -body {
    set coarse [staircase {-30e-12 -15e-12 0 15e-12} 15e-12 3e-12 6e-12]
    near [measure::mean [model::tdc_window $coarse 5e-12 10]] -12e-12 1.5e-12
} -result 1

test window-saturated "a coarse pass of saturated codes fails" -body {
    model::tdc_window [staircase {-5e-12 10e-12 25e-12 40e-12} 100e-12 3e-12 6e-12] 5e-12 10
} -returnCodes error -match glob -result {*inside the range*}

test window-garbled "a garbled skew fails" -body {
    set coarse [staircase {-5e-12 10e-12 25e-12 40e-12} -15e-12 3e-12 6e-12]
    dict set coarse skews {-15e-12 -15e-12 late -15e-12}
    model::tdc_window $coarse 5e-12 10
} -returnCodes error -match glob -result {*skew 'late'*}

test window-skews-missing "fewer skews than points fail" -body {
    set coarse [staircase {-5e-12 10e-12 25e-12 40e-12} -15e-12 3e-12 6e-12]
    dict set coarse skews {-15e-12 -15e-12}
    model::tdc_window $coarse 5e-12 10
} -returnCodes error -match glob -result {*2 skews for 4 points*}

test window-check-centred "code 8 half a step off the middle passes" -body {
    set points [dict get [staircase {-20e-12 -10e-12 0 10e-12 20e-12} 0 2.5e-12 6e-12] points]
    model::check_window [model::fit_tdc $points] $points 5e-12
} -result {}

test window-check-early "code 8 three steps below the middle fails" -body {
    set points [dict get [staircase {-20e-12 -10e-12 0 10e-12 20e-12 30e-12} 0 -10e-12 6e-12] points]
    model::check_window {tau 6e-12 zero -10e-12} $points 5e-12
} -returnCodes error -match glob -result {*-15.0 ps off the middle*}

test window-check-late "code 8 three steps above the middle fails" -body {
    set points [dict get [staircase {-30e-12 -20e-12 -10e-12 0 10e-12 20e-12} 0 10e-12 6e-12] points]
    model::check_window {tau 6e-12 zero 10e-12} $points 5e-12
} -returnCodes error -match glob -result {*+15.0 ps off the middle*}

test window-merge "coarse points inside the span join the window, in order of lead" -body {
    model::in_window {{-10 6} {0 8} {10 9}} {{-20 4} {-5 7} {5 8} {30 12}}
} -result {{-10 6} {-5 7} {0 8} {5 8} {10 9}}

test window-merge-edges "coarse points on the window's edges stay out" -body {
    model::in_window {{-10 6} {10 9}} {{-10 6} {10 9}}
} -result {{-10 6} {10 9}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tdc_codes: $passed passed, $failed failed"
exit [expr {$failed > 0}]
