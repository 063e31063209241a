#!/usr/bin/env tclsh
# Preset start measurement tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib preset_start.tcl]
configure -verbose {pass error}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] preset_start_test.[pid]]
file mkdir $scratch

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Waveform file as plain wrdata writes it, a time column before each vector
#
# CK is a square wave with 20 ps edges at period from first to halt (none
# when period is 0), BIAS_EN and DCO_EN step up at their times, and VBP
# settles from VDD to vbp with time constant tau from BIAS_EN on.
proc start_file {name settings} {
    global scratch
    set defaults [dict create stop 120e-9 step 10e-12 vdd 0.7 bias_at 5e-9 dco_at 60e-9 \
        first 60.5e-9 period 333.333e-12 halt 1.0 vbp 0.3 tau 10e-9]
    dict with defaults {}
    dict with settings {}
    set edge 20e-12
    set lines {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set ck 0.0
        if {$period > 0 && $t >= $first && $t < $halt} {
            set phase [expr {fmod($t - $first, $period)}]
            set high [expr {$period / 2.0}]
            if {$phase < $edge} {
                set ck [expr {$vdd * $phase / $edge}]
            } elseif {$phase < $high} {
                set ck $vdd
            } elseif {$phase < $high + $edge} {
                set ck [expr {$vdd * (1.0 - ($phase - $high) / $edge)}]
            }
        }
        set bias [expr {$t < $bias_at ? 0.0 : $t < $bias_at + $edge ? $vdd * ($t - $bias_at) / $edge : $vdd}]
        set enable [expr {$t < $dco_at ? 0.0 : $t < $dco_at + $edge ? $vdd * ($t - $dco_at) / $edge : $vdd}]
        set level [expr {$t < $bias_at ? $vdd : $vbp + ($vdd - $vbp) * exp(-($t - $bias_at) / $tau)}]
        set row {}
        foreach value [list $ck $level $bias $enable] { lappend row [format %.9e $t] [format %.9e $value] }
        lappend lines [join $row " "]
    }
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Known answers
test figures-known "3.0 GHz against a 2.97 GHz reference, the bias settled" -body {
    set path [start_file known.txt {}]
    set figures [preset_start::figures $path 0.7 120e-9 2.97e9]
    list [near [dict get $figures preset_start_error_pct] 1.0101 0.01] \
        [dict get $figures ck_rises_end] \
        [near [dict get $figures dco_en_after_bias_ns] 55.0 0.01] \
        [near [dict get $figures vbp_end_v] 0.3 1e-4] \
        [expr {abs([dict get $figures vbp_move_mv]) < 0.01}]
} -result {1 60 1 1 0}

test figures-vbp-moving "VBP that still settles over the last 100 ns" -body {
    set path [start_file moving.txt {tau 200e-9}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    expr {[dict get $figures vbp_move_mv] < -100}
} -result 1

test error-double "a CK at twice the reference reads +100 %" -body {
    set rises {}
    for {set k 0} {$k < 200} {incr k} { lappend rises [expr {100e-9 + $k / 6e9}] }
    lassign [preset_start::ck_error $rises 132.95e-9 20e-9 3e9] error count
    list [near $error 100.0 0.01] $count
} -result {1 120}

test error-half "a CK at half the reference reads -50 %" -body {
    set path [start_file half.txt {period 666.667e-12}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    list [near [dict get $figures preset_start_error_pct] -50.0 0.01] [dict get $figures ck_rises_end]
} -result {1 30}

# Stopped clocks are figures, not failures
test figures-stalled "one CK edge after DCO_EN and none after it" -body {
    set path [start_file stalled.txt {halt 60.6e-9}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    list [dict get $figures preset_start_error_pct] [dict get $figures ck_rises_end] [dict get $figures ck_rises]
} -result {-100.0 0 1}

test figures-stops-late "a CK that stops 8 ns before the end" -body {
    set path [start_file stops.txt {halt 112e-9}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    list [dict get $figures preset_start_error_pct] [expr {[dict get $figures ck_rises_end] > 30}]
} -result {-100.0 1}

test figures-never "a CK that never starts" -body {
    set path [start_file never.txt {period 0}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    list [dict get $figures preset_start_error_pct] [dict get $figures ck_first_ns]
} -result {-100.0 -1}

# Enables in the wrong order or missing
test figures-swapped "DCO_EN 55 ns before BIAS_EN reads a negative wait" -body {
    set path [start_file swapped.txt {bias_at 60e-9 dco_at 5e-9}]
    set figures [preset_start::figures $path 0.7 120e-9 3e9]
    near [dict get $figures dco_en_after_bias_ns] -55.0 0.01
} -result 1

test figures-no-enable "DCO_EN that never rises" -body {
    set path [start_file no_enable.txt {dco_at 1.0}]
    preset_start::figures $path 0.7 120e-9 3e9
} -returnCodes error -match glob -result {*DCO_EN rises 0 times*}

# Missing, short and garbled inputs
test figures-missing "no waveform file" -body {
    preset_start::figures [file join $scratch absent.txt] 0.7 120e-9 3e9
} -returnCodes error -match glob -result {*no waveform file*}

test figures-short "a run that ends before its stop" -body {
    set path [start_file short.txt {stop 100e-9}]
    preset_start::figures $path 0.7 120e-9 3e9
} -returnCodes error -match glob -result {*before 120.000 ns*}

test figures-garbled "a row with a word in it" -body {
    set path [start_file garbled.txt {}]
    set handle [open $path a]
    puts $handle "1.2e-07 0.7 1.2e-07 nan 1.2e-07 0.7 1.2e-07 0.7"
    close $handle
    preset_start::figures $path 0.7 120e-9 3e9
} -returnCodes error -match glob -result {*not a number*}

test figures-columns "a file of three vectors" -body {
    set path [file join $scratch columns.txt]
    set handle [open $path w]
    puts $handle "0 0 0 0.7 0 0\n1e-9 0 1e-9 0.7 1e-9 0"
    close $handle
    preset_start::figures $path 0.7 1e-9 3e9
} -returnCodes error -match glob -result {*has 6 fields, not 8*}

test error-reference "a reference frequency that is not a number" -body {
    preset_start::ck_error {1e-9 2e-9} 3e-9 20e-9 fast
} -returnCodes error -match glob -result {*'fast' is not positive*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "preset_start: $passed passed, $failed failed"
exit [expr {$failed > 0}]
