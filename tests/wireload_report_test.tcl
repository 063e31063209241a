#!/usr/bin/env tclsh
# Wire load report tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set argv0 test
source [file join $root scripts wireload_report.tcl]
configure -verbose {pass error}

set cases tests/cases/wireload
set work [file join $root build work wireload_test]
file mkdir $work
cd $root

proc settings {args} {
    global cases work
    return [dict merge [dict create config $cases/config.toml root $::root values $cases/values.csv \
        runs $cases/runs loop_normal $work/no_loop.log output $work/wire_load.md] $args]
}

proc report {args} {
    wirereport::write [settings {*}$args]
    set handle [open [dict get [settings {*}$args] output]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Margins of a min and a max row
test margin-min "a min row's margin is the value less the limit" -body {
    near [wirereport::margin {min 3.0 max {}} 3.3] 0.3
} -result 1

test margin-max "a max row's margin is the limit less the value" -body {
    near [wirereport::margin {min {} max 20} 12] 8
} -result 1

test margin-fails "a value beyond a max row has a negative margin" -body {
    near [wirereport::margin {min {} max 20} 25] -5
} -result 1

# Known answers of the whole report
test report-min-row "the min row at tt, normal and doubled" -body {
    string match "*| speed | at least 3 GHz | tt | 3.3 | +0.3 | 2.9 | -0.1 | tt/blk.log, 0000000 |*" [report]
} -result 1

test report-max-row "the max row at tt, normal and doubled" -body {
    string match "*| delay | at most 20 ps | tt | 12 | +8 | 25 | -5 | tt/blk.log, 0000000 |*" [report]
} -result 1

test report-own-row "a row of the project's own is reported" -body {
    string match "*| own_margin | at least 32 | tt | 40 | +8 | 36 | +4 |*" [report]
} -result 1

test report-tt-only "a row limited to tt has no ss line" -body {
    string match "*| delay | at most 20 ps | ss |*" [report]
} -result 0

test report-findings "both rows that fail at double load are findings" -body {
    set text [report]
    list [string match "*- speed at tt: 2.9 doubled, 3.3 normal (binding).*" $text] \
        [string match "*- delay at tt: 25 doubled, 12 normal (binding).*" $text] \
        [string match "*- own_margin*" $text]
} -result {1 1 0}

test report-unfinished "a log without an exit line did not finish" -body {
    set text [report]
    list [string match "*| speed | at least 3 GHz | ss | 3.1 | +0.1 | did not finish |*" $text] \
        [string match "*- ss/blk.log: did not finish.*" $text]
} -result {1 1}

test report-no-corner "a bench with no corner is not rerun" -body {
    string match "*| checks | at most 0 | tt | 0 | +0 | not rerun: no corner |*" [report]
} -result 1

test report-loop "the whole loop's doubled figure beside a normal run that is missing" -body {
    set text [report]
    list [string match "*| lock | at most 8 ps | not run |  | 9.5 | -1.5 |*" $text] \
        [string match "*- lock (whole loop) at tt: 9.5 doubled, not run normal (binding).*" $text] \
        [string match "*| lock | at most 8 ps | tt | not in the report |  | not run |*" $text]
} -result {1 1 1}

test report-sweep "the divider sweep's table and margin, with no top band known" -body {
    set text [report]
    list [string match "*The doubled top band at ss is not known (wireload: no DCO run*" $text] \
        [string match "*Every clock of the sweep up to 5 GHz counted every ratio right.*" $text] \
        [string match "*| 4 GHz |  | 0 | 0000000 |\n| 5 GHz |  | 0 | 0000000 |*" $text]
} -result {1 1 1}

# Rows kept from an earlier page
proc kept_report {args} {
    global cases work
    report keep $cases/kept.md values $cases/no_values.csv runs $cases/runs_partial \
        loop_normal $work/no_loop.log {*}$args
}

test kept-normal "normal figures come from the kept page when the report is missing" -body {
    set text [kept_report]
    list [string match "*| speed | at least 3 GHz | tt | 3.5 | +0.5 | 2.9 | -0.1 | tt/blk.log, 0000000 |*" $text] \
        [string match "*commit 1111111, written 2026-12-01 10:00 UTC. They are kept from the earlier page*" $text]
} -result {1 1}

test kept-doubled "a run not redone keeps its doubled figure and its commit" -body {
    string match "*| speed | at least 3 GHz | ss | 3.2 | +0.2 | 2.95 | -0.05 | ss/blk.log, 1111111 |*" [kept_report]
} -result 1

test kept-findings "a kept figure beyond its limit is a finding, one within it is not" -body {
    set text [kept_report]
    list [string match "*- speed at ss: 2.95 doubled, 3.2 normal (binding).*" $text] \
        [string match "*- speed at tt: 2.9 doubled, 3.5 normal (binding).*" $text] \
        [string match "*- own_margin*" $text]
} -result {1 1 0}

test kept-failed "a kept failure stays until its run is redone" -body {
    set text [kept_report]
    list [string match "*- ss/blk.log: exit 1, blk: no band.*" $text] [string match "*an old failure*" $text]
} -result {1 0}

test kept-loop "the whole loop's rows are kept when neither log is here" -body {
    set text [kept_report]
    list [string match "*| lock | at most 8 ps | 5 | +3 | 7 | +1 |*" $text] \
        [string match "*(make wireload, commit 1111111). They are kept from the earlier page*" $text]
} -result {1 1}

test kept-values-first "a sign-off report that is here still gives the normal figures" -body {
    string match "*| speed | at least 3 GHz | tt | 3.3 | +0.3 | 2.9 | -0.1 |*" [kept_report values $cases/values.csv]
} -result 1

test kept-garbled "a kept page with a short row fails" -body {
    kept_report keep $cases/kept_garbled.md
} -returnCodes error -match glob -result {*row of 6 cells, not 8*}

test kept-missing "a kept page that is missing fails" -body {
    kept_report keep $cases/no_page.md
} -returnCodes error -match glob -result {*no earlier page*}

# Run logs
test log-figures "figures with and without a bench prefix, the last value kept" -body {
    dict get [runlog::parse $cases/figures.log] figures
} -result {tdc.code_zero 8 f_ghz 3.1}

test log-failed "a failed run keeps its exit and last line" -body {
    set run [runlog::parse $cases/failed.log]
    list [dict get $run exit] [dict get $run reason]
} -result {1 {blk: no band holds 3.0 GHz}}

test log-not-a-log "a file without a command line is not a run log" -body {
    runlog::parse $cases/values.csv
} -returnCodes error -match glob -result {*not a run log*}

# Top band of a DCO run, the divider's fast clock
test top-band "the top band in Hz from f_max_ghz" -body {
    near [wirereport::top_band_hz $cases/dco/top.log] 3.845e9
} -result 1

test top-band-failed "a failed DCO run gives no top band" -body {
    wirereport::top_band_hz $cases/dco/failed.log
} -returnCodes error -match glob -result {*failed: dco: no operating point*}

test top-band-unfinished "an unfinished DCO run gives no top band" -body {
    wirereport::top_band_hz $cases/dco/unfinished.log
} -returnCodes error -match glob -result {*did not finish*}

test top-band-garbled "a garbled f_max_ghz is not read" -body {
    wirereport::top_band_hz $cases/dco/no_top.log
} -returnCodes error -match glob -result {*printed no f_max_ghz*}

test top-band-unit "a top band in MHz is refused" -body {
    wirereport::top_band_hz $cases/dco/mhz.log
} -returnCodes error -match glob -result {*top band of 3845 GHz*}

test top-band-missing "a missing DCO run gives no top band" -body {
    wirereport::top_band_hz $cases/dco/none.log
} -returnCodes error -match glob -result {*no DCO run*}

test fast-clock "the fast clock of a divider log in GHz" -body {
    list [wirereport::fast_clock_ghz $cases/sweep/c.log] [wirereport::fast_clock_ghz $cases/failed.log]
} -result {6 {}}

# Divider sweeps
test sweep-highest "a miss in the middle stops the sweep's margin there" -body {
    lassign [wirereport::sweep $cases/sweep] points highest
    list [lmap point $points { lindex $point 0 }] $highest
} -result {{4 5 6 7} 5}

test sweep-low-miss "a miss at the lowest clock leaves no margin" -body {
    lindex [wirereport::sweep $cases/sweep_low] 1
} -result {}

test sweep-garbled "a sweep log without count_errors fails" -body {
    wirereport::sweep $cases/sweep_garbled
} -returnCodes error -match glob -result {*printed no count_errors*}

# Inputs that must fail
test values-missing "a missing sign-off report fails" -body {
    report values $cases/no_values.csv
} -returnCodes error -match glob -result {*no sign-off report*}

test values-garbled "a value that is not a number fails" -body {
    report values $cases/values_garbled.csv
} -returnCodes error -match glob -result {*not a number*}

test values-header "a report with another header fails" -body {
    report values $cases/values_header.csv
} -returnCodes error -match glob -result {*header*}

test config-garbled "a configuration line that is not TOML fails" -body {
    report config $cases/bad_config.toml
} -returnCodes error -match glob -result {*not a header or a key*}

test config-missing "a missing configuration fails" -body {
    report config $cases/no_config.toml
} -returnCodes error -match glob -result {*no file*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "wireload_report: $passed passed, $failed failed"
exit [expr {$failed > 0}]
