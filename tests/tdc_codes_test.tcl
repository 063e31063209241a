#!/usr/bin/env tclsh
# TDC code width tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib tdc_codes.tcl]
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

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tdc_codes: $passed passed, $failed failed"
exit [expr {$failed > 0}]
