#!/usr/bin/env tclsh
# DCO noise transient tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench dco_noise_tb.tcl]
configure -verbose {pass error}

puts "dco_noise_test: running"
set cases [file join $here cases]
proc near {a b tolerance} { expr {abs($a / $b - 1.0) <= $tolerance} }
proc rms {values} {
    set power 0.0
    foreach value $values { set power [expr {$power + $value * $value}] }
    return [expr {sqrt($power / [llength $values])}]
}

# Period jitter of made-up edges
test period-known "periods of 333.5 and 332.5 ps in turn give 0.5 ps rms" -body {
    set result [dco_noise::period_jitter [dco_noise::read_edges [file join $cases dco_noise_edges.txt]] 10]
    list [dict get $result count] [format %.4f [expr {[dict get $result mean] * 1e12}]] \
        [format %.4f [expr {[dict get $result rms] * 1e12}]]
} -result {10 333.0000 0.5000}

test period-doubled "doubling every period deviation doubles the rms" -body {
    set edges {}
    set time 0.0
    for {set k 0} {$k <= 10} {incr k} {
        lappend edges $time
        set time [expr {$time + ($k % 2 ? 332.0e-12 : 334.0e-12)}]
    }
    format %.4f [expr {[dict get [dco_noise::period_jitter $edges 10] rms] * 1e12}]
} -result 1.0000

test period-swapped "a swapped edge fails" -body {
    dco_noise::period_jitter [dco_noise::read_edges [file join $cases dco_noise_edges_swapped.txt]] 10
} -returnCodes error -match glob -result {*not in time order*}

test period-garbled "a garbled edge fails" -body {
    dco_noise::period_jitter [dco_noise::read_edges [file join $cases dco_noise_edges_garbled.txt]] 10
} -returnCodes error -match glob -result {*not a time*}

test period-missing "a missing edge file fails" -body {
    dco_noise::read_edges [file join $cases dco_noise_edges_none.txt]
} -returnCodes error -match glob -result {*no edge file*}

test period-short "fewer periods than asked fail" -body {
    dco_noise::period_jitter [dco_noise::read_edges [file join $cases dco_noise_edges.txt]] 1000
} -returnCodes error -match glob -result {*fewer than 1000*}

test period-repeated "two edges at one time fail" -body {
    dco_noise::period_jitter {0 3.33e-10 3.33e-10 6.66e-10} 1
} -returnCodes error -match glob -result {*two CK edges*}

# Floor taken off in power
test floor-power "5 ps over a floor of 3 ps leaves 4 ps" -body {
    format %.3f [expr {[dco_noise::comparator_jitter 5e-12 3e-12] * 1e12}]
} -result 4.000

test floor-above "a noisy run at or below the floor fails" -body {
    dco_noise::comparator_jitter 3e-12 3e-12
} -returnCodes error -match glob -result {*not above the floor*}

# Reading nearest the measured jitter
test reading-orders "the nearest reading wins in either order" -body {
    set orders [list {once 0.6e-12 crossing 0.85e-12 bare 0.35e-12} {bare 0.35e-12 crossing 0.85e-12 once 0.6e-12}]
    lmap order $orders {
        lassign [dco_noise::nearest_reading 0.32e-12 $order] name ratio
        list $name [format %.3f $ratio]
    }
} -result {{bare 0.914} {bare 0.914}}

test reading-log "the distance is taken on a log scale" -body {
    lindex [dco_noise::nearest_reading 1.0 {half 0.5 triple 3.0}] 0
} -result half

# Seeded samples
test samples-rms "20000 samples of 1 mV have 1 mV rms within 2 %" -body {
    near [rms [dco_noise::gaussian_samples 1 20000 1e-3]] 1e-3 0.02
} -result 1

test samples-mean "the samples have no offset" -body {
    expr {abs([measure::mean [dco_noise::gaussian_samples 2 20000 1e-3]]) < 3e-5}
} -result 1

test samples-seed "a seed repeats its samples whatever ran before" -body {
    set first [dco_noise::gaussian_samples 7 100 1e-3]
    expr {srand(99)}
    expr {rand()}
    set second [dco_noise::gaussian_samples 7 100 1e-3]
    expr {$first eq $second}
} -result 1

test samples-seeds-differ "two seeds give different samples" -body {
    expr {[dco_noise::gaussian_samples 1 100 1e-3] ne [dco_noise::gaussian_samples 2 100 1e-3]}
} -result 1

test samples-zero "zero sigma gives zeros" -body {
    expr {[rms [dco_noise::gaussian_samples 1 50 0]] == 0}
} -result 1

test samples-bad-seed "a seed that is not a positive integer fails" -body {
    dco_noise::gaussian_samples one 10 1e-3
} -returnCodes error -match glob -result {*seed*}

# Source sizing and the PWL
test size-density "the source's density 2 sigma^2 interval is Vn^2 over the band" -body {
    lassign [dco_noise::source_size 0.44e-3 13.7e9 1.666e-12] interval sigma
    list [format %.3f [expr {$interval * 1e12}]] [near [expr {2 * $sigma ** 2 * $interval}] [expr {0.44e-3 ** 2 / 13.7e9}] 1e-9]
} -result {8.330 1}

test size-wide-band "a band past the step gives one step" -body {
    format %.3f [expr {[lindex [dco_noise::source_size 1e-3 1e12 1e-12] 0] * 1e12}]
} -result 1.000

test size-bad "a band of zero fails" -body {
    dco_noise::source_size 1e-3 0 1e-12
} -returnCodes error -match glob -result {*not positive*}

test pwl-points "the PWL starts at zero and places each sample on the grid" -body {
    set text [dco_noise::pwl_source Vnoise a b 1e-10 1e-11 {1e-3 -2e-3 3e-3}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {{Vnoise a b pwl(} {+ 0 0 1.000000e-10 0 1.100000e-10 1.000000e-03 1.200000e-10 -2.000000e-03 1.300000e-10 3.000000e-03} {+ )}}

# Noise band of a single pole
proc single_pole {corner} {
    set frequency {}
    set onoise {}
    set inoise {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e4 * pow(10, $k / 20.0)}]
        lappend frequency $f
        lappend inoise 4e-9
        lappend onoise [expr {15 * 4e-9 / sqrt(1 + ($f / $corner) ** 2)}]
    }
    return [list $frequency $onoise $inoise]
}

test band-pole "a pole at 10 GHz has a band of 10 GHz times atan(100)" -body {
    near [dco_noise::noise_band {*}[single_pole 10e9]] [expr {10e9 * atan(100.0)}] 0.01
} -result 1

test band-pole-double "a pole at 20 GHz is told apart" -body {
    near [dco_noise::noise_band {*}[single_pole 20e9]] [expr {10e9 * atan(100.0)}] 0.5
} -result 0

test band-no-rolloff "a gain that has not fallen fails" -body {
    dco_noise::noise_band {*}[single_pole 1e13]
} -returnCodes error -match glob -result {*not fallen*}

test band-garbled "a garbled density fails" -body {
    lassign [single_pole 10e9] frequency onoise inoise
    dco_noise::noise_band $frequency $onoise [lreplace $inoise 5 5 4e-9x]
} -returnCodes error -match glob -result {*holds*}

test band-short "a short sweep fails" -body {
    dco_noise::noise_band {1e4 1e5} {1e-8 1e-9} {1e-9 1e-9}
} -returnCodes error -match glob -result {*noise points*}

test share-zero "a source sampled without interval gives the whole of Vn" -body {
    format %.4f [dco_noise::source_share {*}[single_pole 10e9] 0]
} -result 1.0000

test share-falls "a longer interval gives less of Vn" -body {
    set short [dco_noise::source_share {*}[single_pole 10e9] 5e-12]
    set long [dco_noise::source_share {*}[single_pole 10e9] 20e-12]
    list [expr {$short < 1 && $short > 0.8}] [expr {$long < $short}]
} -result {1 1}

# Deck of the DCO with the sources in series
test subcircuit-inputs "the comparator takes its inputs behind the sources" -body {
    set text [dco_noise::subcircuit "Vnoise_v1 V1N V1 0\nVnoise_v2 V2N V2 0" [file join $cases dco_noise_level.sp]]
    list [regexp -line {^\.subckt dco_noise } $text] [regexp -line {^Xddlc V1N V2N } $text] \
        [regexp -line {^Vnoise_v1 V1N V1 } $text] [string match *.ends $text]
} -result {1 1 1 1}

test subcircuit-no-comparator "a dco level without the comparator on V1 and V2 fails" -body {
    dco_noise::subcircuit "" [file join $cases dco_noise_level_swapped.sp]
} -returnCodes error -match glob -result {*no Xddlc on V1 and V2*}

test subcircuit-missing "a missing netlist fails" -body {
    dco_noise::subcircuit "" [file join $cases dco_noise_level_none.sp]
} -returnCodes error -match glob -result {*no *dco_noise_level_none.sp*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
