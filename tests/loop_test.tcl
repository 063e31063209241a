#!/usr/bin/env tclsh
# Loop deck tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib loop.tcl]
configure -verbose {pass error}

proc progress {message} {
    puts "loop_test: $message"
    flush stdout
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

set run_dir [file join $loop::root build work loop_test]
file mkdir $run_dir

# Bias guess
progress "bias guess"
test bias-nodeset-level "both nodes sit at 26.25 / 70 of the supply" -body {
    regexp {^\.nodeset v\(x\.vref\)=(\S+) v\(x\.xbias\.x\)=(\S+)$} [loop::bias_nodeset x 0.7] -> vref x
    list [near $vref 0.2625 1e-4] [near $x 0.2625 1e-4]
} -result {1 1}

test bias-nodeset-supply "the guess follows the supply" -body {
    regexp {vref\)=(\S+)} [loop::bias_nodeset xlawtick 0.735] -> level
    near $level 0.2756 1e-4
} -result 1

test bias-nodeset-garbled "a missing or garbled supply fails" -body {
    list [catch {loop::bias_nodeset x ""}] [catch {loop::bias_nodeset x 0.7V}] [catch {loop::bias_nodeset x 0}]
} -result {1 1 1}

# Step bound of the settling deck
# A resistor deck with the bound alone: every step from the start of a window
# about a rising or falling reference edge to its hold must be the fine one,
# the step may grow no faster than the window's growth in its tail, and it
# must grow between windows.
progress "compiling the step bound"
set helpers [loop::compile_helpers [file join $run_dir va]]
set tref0 5e-9
set stop 21e-9
set dir [file join $run_dir step]
file mkdir $dir
set handle [open [file join $dir step.sp] w]
puts $handle [join [list "Step bound test" "V1 a 0 pwl(0 0 1n 1)" "R1 a b 1k" "C1 b 0 1f" \
    [loop::step_card [expr {$tref0 - $loop::window_before}] $tref0] \
    "Nstep step_node step_bound" ".control" \
    [format "tran %.6g %.6g 0 %.6g" $loop::sample_step $stop $loop::coarse_step] \
    "wrdata step.txt v(b)" "echo analysis_done" "quit" ".endc" ".end"] \n]
close $handle
progress "running the step bound deck"
spice::run $dir step.sp "" $helpers
set times {}
set handle [open [file join $dir step.txt]]
foreach line [split [read $handle] \n] {
    if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend times [lindex $line 0] }
}
close $handle

proc in_window {a b} {
    global tref0 stop
    set half [expr {$loop::reference_period / 2.0}]
    for {set edge $tref0} {$edge < $stop} {set edge [expr {$edge + $half}]} {
        if {$a >= $edge - $loop::window_before && $b <= $edge + $loop::window_hold} { return 1 }
    }
    return 0
}

# Time since the last edge when a step starts in a window's tail, else empty
proc in_tail {a b} {
    global tref0 stop
    set half [expr {$loop::reference_period / 2.0}]
    for {set edge $tref0} {$edge < $stop} {set edge [expr {$edge + $half}]} {
        if {$a >= $edge + $loop::window_hold && $b <= $edge + $loop::window_after} {
            return [expr {$a - $edge}]
        }
    }
    return ""
}

test step-windows "steps within every window are the fine step" -body {
    set inside 0
    set worst 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$a < $tref0 - $loop::window_before || ![in_window $a $b]} continue
        incr inside
        set worst [expr {max($worst, $b - $a)}]
    }
    list [expr {$inside > 0.9 * 8 * ($loop::window_before + $loop::window_hold) / $loop::max_step}] \
        [expr {$worst <= 1.001 * $loop::max_step}]
} -result {1 1}

test step-tail "steps in a window's tail grow, no faster than the growth" -body {
    set largest 0.0
    set excess 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        set since [in_tail $a $b]
        if {$since eq ""} continue
        set bound [expr {$loop::max_step + $loop::window_growth * ($since - $loop::window_hold)}]
        set largest [expr {max($largest, $b - $a)}]
        set excess [expr {max($excess, ($b - $a) - 1.001 * $bound)}]
    }
    list [expr {$largest > 1.5 * $loop::max_step}] [expr {$excess <= 0.0}]
} -result {1 1}

test step-between "the step grows to the coarse one between windows" -body {
    set largest 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$a > $tref0} { set largest [expr {max($largest, $b - $a)}] }
    }
    near $largest $loop::coarse_step [expr {0.01 * $loop::coarse_step}]
} -result 1

# Wider windows in the stretched period
# A resistor deck with the reference source, a DIV pulse 40 ps after each
# slow reference edge and the settling deck's placed transient. Steps from
# window_after to window_after_stretch after an edge must stay in the tail's
# growth from the pause to the restore, and grow past it before and after.
progress "running the placed step bound deck"
set fast_edges 17
set stretch 22
set placement [dict create fast_edges $fast_edges stretch $stretch target 50e-12 stop 40e-9 vth 0.35]
set dir [file join $run_dir placed]
file mkdir $dir
set handle [open [file join $dir placed.sp] w]
puts $handle [join [concat [list "Placed step bound test" ".param vdd=0.7"] \
    [loop::reference_source $fast_edges $stretch 0.0] \
    [list "Rref ref_source ckref 1k" "Cref ckref 0 1f" \
        "Vdiv div 0 pulse(0 0.7 9.04n 10p 10p 1.99n 4n)" \
        [loop::step_card [expr {$tref0 - $loop::window_before}] $tref0] \
        "Nstep step_node step_bound" ".control"] \
    [loop::placed_tran $placement $loop::sample_step $loop::coarse_step $tref0] \
    [list "print step_restore" "wrdata placed.txt v(ckref)" "echo analysis_done" "quit" ".endc" ".end"]] \n]
close $handle
set log [spice::run $dir placed.sp "" $helpers]
regexp -line {^stretch_delay\s*=\s*(\S+)} $log -> stretch_delay
regexp -line {^step_restore\s*=\s*(\S+)} $log -> step_restore
set times {}
set handle [open [file join $dir placed.txt]]
foreach line [split [read $handle] \n] {
    if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend times [lindex $line 0] }
}
close $handle
set pause [expr {[lindex [loop::reference_edges 50e-9 $fast_edges] $stretch-2] + 2.5e-9}]

# Largest step from window_after to window_after_stretch after an edge, from
# and to the given times, on the edge grid that starts at origin
proc late_tail {origin from to} {
    global times
    set half [expr {$loop::reference_period / 2.0}]
    set largest 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$a < $from || $b > $to} continue
        set since [expr {$a - $origin - floor(($a - $origin) / $half) * $half}]
        if {$since >= $loop::window_after && $since + ($b - $a) <= $loop::window_after_stretch} {
            set largest [expr {max($largest, $b - $a)}]
        }
    }
    return $largest
}

test stretch-window-restore "the deck restores the window half a period after the stretched edge" -body {
    set edge [expr {[lindex [loop::reference_edges 50e-9 $fast_edges] $stretch-1] + $stretch_delay}]
    near $step_restore [expr {$edge + $loop::reference_period / 2.0 - $loop::window_before}] 1e-15
} -result 1

test stretch-window-held "the step stays in the tail's growth up to the wider window's end" -body {
    set bound [expr {$loop::max_step + $loop::window_growth * ($loop::window_after_stretch - $loop::window_hold)}]
    set largest [late_tail [expr {$tref0 + $stretch_delay}] $pause $step_restore]
    list [expr {$largest > 0.0}] [expr {$largest <= 1.001 * $bound}]
} -result {1 1}

test stretch-window-outside "the step grows past the tail before the pause and after the restore" -body {
    set bound [expr {$loop::max_step + $loop::window_growth * ($loop::window_after_stretch - $loop::window_hold)}]
    list [expr {[late_tail $tref0 $tref0 $pause] > 1.5 * $bound}] \
        [expr {[late_tail [expr {$tref0 + $stretch_delay}] $step_restore 50e-9] > 1.5 * $bound}]
} -result {1 1}

test stretch-window-transistor "the transistor deck, with no step bound, alters none" -body {
    string match "*step_bound*" [join [loop::placed_tran $placement $loop::sample_step $loop::max_step] \n]
} -result 0

test held-lines "held nodes come from every nodeset line, eight to a line, and nothing else" -body {
    set lines [list ".nodeset v(xlawtick.run)=1e-8 v(xlawtick.xdco.xstop.da)=0.7 v(xlawtick.vref)=0.27" \
        ".nodeset v(xlawtick.xdco.xstopflop.m)=0 v(xlawtick.xdco.xcore.v1)=0.1"]
    loop::held_lines $lines {\.xstop(flop)?\.|run$}
} -result {{.ic v(xlawtick.run)=1e-8 v(xlawtick.xdco.xstop.da)=0.7 v(xlawtick.xdco.xstopflop.m)=0}}

test held-lines-none "a pattern that matches no node fails" -body {
    loop::held_lines {".nodeset v(xlawtick.vref)=0.27"} {\.xstop\.}
} -returnCodes error -match glob -result {*holds no node*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "loop: $passed passed, $failed failed"
exit [expr {$failed > 0}]
