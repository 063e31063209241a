#!/usr/bin/env tclsh
# Divider sweep above the top band with every wire load doubled

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here run_log.tcl]
source [file join $here wireload_report.tcl]

proc progress {message} {
    puts "wireload_divider: $message"
    flush stdout
}

# Read the corner and the clocks
if {[llength $argv] < 2} {
    puts stderr "usage: wireload_divider.tcl CORNER GHZ ..."
    exit 2
}
set corner [lindex $argv 0]
set clocks [lrange $argv 1 end]
foreach ghz $clocks {
    if {![string is double -strict $ghz] || $ghz < 1.0 || $ghz > 20.0} {
        puts stderr "wireload_divider: a clock is given in GHz from 1 to 20, not '$ghz'"
        exit 2
    }
}
if {[info exists env(SIGNOFF_CORNER)]} {
    puts stderr "wireload_divider: SIGNOFF_CORNER is set; run this outside signoff"
    exit 2
}

# Show the top band beside the sweep
set runs [file join $root build work wireload]
if {[catch {wirereport::top_band_hz [file join $runs $corner dco.log]} top]} {
    progress "no doubled top band at $corner yet: $top"
} else {
    progress [format "doubled top band at %s: %.4g GHz" $corner [expr {$top / 1e9}]]
}

# Run the fast clock alone at each clock, one after another
# The runs share the bench's folder, so they must not run side by side.
set env(LAWTICK_WIRE_SCALE) 2
set folder [file join $runs $corner divider_sweep]
set failures 0
foreach ghz $clocks {
    set log [file join $folder [format %.3f $ghz].log]
    progress "$ghz GHz at $corner, log $log"
    set command [list tclsh bench/divider_tb.tcl $corner --fast [format %.6g [expr {$ghz * 1e9}]] --runs fast]
    if {[runlog::run $root $log $command [list "wire scale: 2"]] != 0} {
        progress "$ghz GHz failed"
        incr failures
        continue
    }
    set run [runlog::parse $log]
    progress "$ghz GHz: [dict get $run figures count_errors] wrong periods"
}
unset env(LAWTICK_WIRE_SCALE)

# Sum up every run in the folder
if {[catch {wirereport::sweep $folder} result]} {
    puts stderr $result
    exit 1
}
lassign $result points highest
progress [expr {$highest eq "" ? "miscounted at every clock" : "counted right at every clock up to $highest GHz"}]
exit [expr {$failures > 0}]
