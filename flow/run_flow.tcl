#!/usr/bin/env tclsh
# Lawtick control logic flow

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set threads 2

proc fail {message} {
    puts "flow: FAIL $message"
    exit 1
}

proc step {message} {
    puts "flow: $message"
    flush stdout
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one number that a report gives exactly once
proc metric {path text key} {
    set matches [regexp -all -inline -line "^\\s*\"$key\": (\[-+0-9.eE\]+),?\\s*\$" $text]
    if {[llength $matches] != 2} {
        fail "$path gives [expr {[llength $matches] / 2}] lines of $key, not one"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        fail "cannot read $key \"$value\" in $path"
    }
    return $value
}

# Check the tools and the platform
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set platform [file join $env(FLOW_HOME) platforms asap7]
if {![file isdirectory $platform]} {
    fail "the ASAP7 platform is not under $env(FLOW_HOME)"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time is missing"
}

# Check the time unit that the SDC assumes
# The SDC and the flow's reports are in the libraries' unit.
set seq_lib [lindex [glob -nocomplain -directory [file join $platform lib NLDM] \
    asap7sc7p5t_SEQ_RVT_SS_nldm_*.lib] 0]
if {$seq_lib eq "" || ![regexp {time_unit\s*:\s*"1ps"} [read_text $seq_lib]]} {
    fail "the slow SEQ library does not give its times in ps"
}

# Run the stock flow from a clean work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set times [file join $work time.txt]
set env(TMPDIR) /tmp
step "running the OpenROAD flow on $threads threads in $work (log flow.log)"
set status [catch {
    exec /usr/bin/time -f "%U %S %e" -o $times \
        make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=$threads >& $log
} result options]
if {$status} {
    set code [lindex [dict get $options -errorcode] end]
    fail "the flow exited with status $code (log $log)"
}
set timing [lindex [split [string trim [read_text $times]] \n] end]
if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $timing -> user system wall]} {
    fail "cannot read the flow's run time \"$timing\" in $times"
}
set cpu [expr {$user + $system}]
step [format "flow done in %.0f s of CPU and %.0f s of wall time" $cpu $wall]

# Read the final timing and the router's result
set logs [file join $work logs asap7 lawtick_ctrl base]
set finish_path [file join $logs 6_report.json]
set finish [read_text $finish_path]
set setup_ps [metric $finish_path $finish finish__timing__setup__ws]
set hold_ps [metric $finish_path $finish finish__timing__hold__ws]
set area [metric $finish_path $finish finish__design__instance__area__stdcell]
set cells [metric $finish_path $finish finish__design__instance__count__stdcell]

set route_path [file join $logs 5_2_route.json]
set route [read_text $route_path]
set violations [metric $route_path $route detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "cannot read the router's violations \"$violations\" in $route_path"
}
if {![file isfile [file join $work results asap7 lawtick_ctrl base 6_final.gds]]} {
    fail "the flow wrote no 6_final.gds"
}
step [format "%d cells in %.1f um2, setup %.1f ps and hold %.1f ps over both corners" \
    $cells $area $setup_ps $hold_ps]

puts [format "setup_slack_ns = %.4f" [expr {$setup_ps / 1000.0}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold_ps / 1000.0}]]
puts "route_violations = $violations"
puts [format "area_um2 = %.1f" $area]
puts [format "cpu_s = %.0f" $cpu]
puts [format "wall_s = %.0f" $wall]
