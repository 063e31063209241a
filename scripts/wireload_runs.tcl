#!/usr/bin/env tclsh
# Sign-off benches with every wire load doubled

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here config.tcl]
source [file join $here run_log.tcl]
source [file join $here wireload_report.tcl]

proc progress {message} {
    puts "wireload: $message"
    flush stdout
}

# Read the options
set corners {tt ss ff}
set only {}
set loop 1
set report 1
set run 1
set scale 2
set values build/signoff/lawtick/spec/values.csv
set values_source ""
set keep ""
foreach {option value} $argv {
    switch -- $option {
        --corners { set corners $value }
        --benches { set only $value }
        --loop {
            # yes: the benches and the whole loop at tt; no: the benches; only: the loop
            if {$value ni {yes no only}} { puts stderr "wireload: --loop takes yes, no or only"; exit 2 }
            set loop $value
        }
        --report {
            # no: run and log only, for runs split over several processes;
            # a last call with --run no writes the page from their logs
            if {$value ni {yes no}} { puts stderr "wireload: --report takes yes or no"; exit 2 }
            set report [expr {$value eq "yes"}]
        }
        --run {
            if {$value ni {yes no}} { puts stderr "wireload: --run takes yes or no"; exit 2 }
            set run [expr {$value eq "yes"}]
        }
        --values { set values $value }
        --values-source { set values_source $value }
        --keep { set keep $value }
        default { puts stderr "wireload: unknown option $option"; exit 2 }
    }
}
if {[info exists env(SIGNOFF_CORNER)]} {
    puts stderr "wireload: SIGNOFF_CORNER is set; run this outside signoff"
    exit 2
}

# Take the benches with corners from the configuration
set config [file join $root signoff lawtick.toml]
if {[catch {config::read_all $config $root} tables]} { puts stderr $tables; exit 1 }
set benches {}
foreach bench [config::entries $tables bench] {
    if {[dict exists $bench no_corners] || $loop eq "only"} continue
    if {[llength $only] && [dict get $bench name] ni $only} continue
    lappend benches $bench
}
if {$loop eq "only" && [llength $only]} { puts stderr "wireload: --loop only runs no bench"; exit 2 }
foreach name $only {
    if {$name ni [lmap bench $benches { dict get $bench name }]} {
        puts stderr "wireload: no bench with corners named $name in $config"
        exit 1
    }
}
set known [lmap corner [config::entries $tables corner] { dict get $corner name }]
foreach corner $corners {
    if {$corner ni $known} { puts stderr "wireload: no corner $corner in the configuration"; exit 1 }
}

# Fail on a missing sign-off report or bench script, before anything runs
# A page kept from runs not redone stands in for a sign-off report that is not here
if {$report && $keep ne ""} {
    if {[catch {wirereport::read_page [file join $root $keep]} message]} { puts stderr $message; exit 1 }
}
if {$report && ($keep eq "" || [file exists [file join $root $values]])
    && [catch {wirereport::read_values [file join $root $values]} message]} { puts stderr $message; exit 1 }
foreach bench $benches {
    set command [dict get $bench command]
    set script [lindex $command 1]
    if {[lindex $command 0] ne "tclsh" || ![file exists [file join $root $script]]} {
        puts stderr "wireload: bench [dict get $bench name] runs '$command', and its script is missing"
        exit 1
    }
}

# Run every bench at every corner, then the whole loop at tt
set env(LAWTICK_WIRE_SCALE) $scale
set runs [file join $root build work wireload]
set failures 0
if {!$run} { set corners {}; set loop no }
foreach corner $corners {
    foreach bench $benches {
        set name [dict get $bench name]
        set log [file join $runs $corner $name.log]
        set command [concat [dict get $bench command] $corner]
        set notes [list "wire scale: $scale"]

        # Clock the divider at the top band of the doubled DCO run
        if {$name eq "divider"} {
            set dco_log [file join $runs $corner dco.log]
            if {[catch {wirereport::top_band_hz $dco_log} top]} {
                progress "divider at $corner not run: $top"
                set handle [open $log w]
                puts $handle "# command: $command"
                puts $handle "# commit: [runlog::commit $root]"
                puts $handle "# reason: $top"
                puts $handle "# exit: 1"
                close $handle
                incr failures
                continue
            }
            lappend command --fast [format %.6g $top]
            lappend notes "fast clock: top band of $corner/dco.log"
        }

        progress "$name at $corner with wire_ff times $scale, log $log"
        set status [runlog::run $root $log $command $notes]
        if {$status != 0} {
            progress "$name at $corner failed with exit $status"
            incr failures
        }
    }
}
if {$loop ne "no"} {
    set log [file join $runs tt loop.log]
    progress "whole transistor loop at tt with wire_ff times $scale, log $log"
    if {[runlog::run $root $log [list tclsh bench/lawtick_tb.tcl loop tt] [list "wire scale: $scale"]] != 0} {
        progress "the whole loop failed"
        incr failures
    }
}
unset env(LAWTICK_WIRE_SCALE)
if {!$report} {
    progress "$failures runs failed; no page written"
    exit [expr {$failures > 0}]
}

# Write the report from every log in the folder
set settings [dict create config $config root $root values $values values_source $values_source \
    runs build/work/wireload loop_normal build/work/loop/tt/loop.log output [file join $root doc wire_load.md] keep $keep]
cd $root
if {[catch {wirereport::write $settings} findings]} {
    puts stderr $findings
    exit 1
}
progress "wrote doc/wire_load.md: [llength $findings] rows fail at double load, $failures runs failed"
exit [expr {$failures > 0}]
