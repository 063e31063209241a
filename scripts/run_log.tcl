#!/usr/bin/env tclsh
# Logged runs of a bench

# A run log holds the command and the commit above the bench's own output,
# and the exit status and CPU time below it. A log without an exit line is
# a run that did not finish.

namespace eval runlog {}

# Commit of the tree, marked when files differ from it
proc runlog::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return "unknown" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit "+changes"
    }
    return $commit
}

# CPU seconds of the finished child processes
proc runlog::child_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
            error "runlog: no clock tick rate for the CPU count"
        }
    }
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [::read $handle] )] end]]
    close $handle
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}

# Run a command from root, copy its output to stdout and the log, and
# return its exit status
proc runlog::run {root log command {notes {}}} {
    file mkdir [file dirname $log]
    set out [open $log w]
    puts $out "# command: $command"
    puts $out "# commit: [commit $root]"
    foreach note $notes { puts $out "# $note" }
    flush $out
    set began [child_cpu]
    set here [pwd]
    cd $root
    set failed [catch {open |[list {*}$command 2>@1] r} pipe]
    cd $here
    if {$failed} {
        puts $out "# exit: 127"
        puts $out "# reason: $pipe"
        close $out
        return 127
    }
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        puts $out $line
        flush $out
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            puts $out "# reason: $message"
        }
    }
    puts $out "# exit: $status"
    puts $out [format "# cpu_s: %.0f" [expr {[child_cpu] - $began}]]
    close $out
    return $status
}

# Read a run log: a dict of exit (empty when the run did not finish), reason,
# commit, command, cpu_s and figures, where figures maps each name printed as
# "name = number" to its last value
proc runlog::parse {log} {
    if {![file exists $log]} { error "runlog: no log $log" }
    set handle [open $log]
    set text [::read $handle]
    close $handle
    set result [dict create exit "" reason "" commit "" command "" cpu_s "" figures [dict create] last ""]
    foreach line [split $text \n] {
        if {[regexp {^# (command|commit|exit|reason|cpu_s): (.*)$} $line -> key value]} {
            dict set result $key [string trim $value]
            continue
        }
        if {[string match "#*" $line]} continue
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set result figures $name $value
        }
        if {[string trim $line] ne ""} { dict set result last [string trim $line] }
    }
    if {[dict get $result command] eq ""} { error "runlog: $log has no command line, so it is not a run log" }
    set exit [dict get $result exit]
    if {$exit ne "" && ![string is integer -strict $exit]} { error "runlog: $log has exit '$exit'" }
    if {$exit ne "" && $exit != 0 && [dict get $result reason] eq ""} {
        dict set result reason [dict get $result last]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "run_log.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: run_log.tcl LOG COMMAND ..."
        exit 2
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    exit [runlog::run $root [file normalize [lindex $argv 0]] [lrange $argv 1 end]]
}
