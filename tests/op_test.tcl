#!/usr/bin/env tclsh
# Operating-point table tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib op.tcl]
configure -verbose {pass error}

set scratch [file join [temporaryDirectory] op_test]
file mkdir $scratch

# Write a table as wrdata does with wr_vecnames: a header of scale and name
# pairs, then one row of scale and value pairs
proc write_table {name pairs} {
    global scratch
    set header {}
    set row {}
    foreach {node value} $pairs {
        lappend header vdd $node
        lappend row 0.665 $value
    }
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle " [join $header {    }]"
    puts $handle " [join $row {    }]"
    close $handle
    return $path
}

# Nodes n1 to n120 at k millivolts, with internal and device entries
proc known_pairs {} {
    set pairs {}
    for {set k 1} {$k <= 120} {incr k} { lappend pairs n$k [format %.6e [expr {$k * 1e-3}]] }
    lappend pairs n.xdco.nd1#dint 0.5 @n.xdco.xcore.ncas\[ids\] -4e-5 i(vdd) -1e-4
    return $pairs
}

# Known answers
test table-known "node voltages come back and other entries are left out" -body {
    set voltages [op::table [write_table known.txt [known_pairs]]]
    list [dict size $voltages] [dict get $voltages n1] [dict get $voltages n120] \
        [dict exists $voltages n.xdco.nd1#dint] [dict exists $voltages i(vdd)]
} -result {120 1.000000e-03 1.200000e-01 0 0}

test nodeset-lines "eight pairs a line, in order" -body {
    set lines [op::nodeset_lines [dict create a 0.1 b 0.2 c 0.3 d 0.4 e 0.5 f 0.6 g 0.7 h 0.8 k 0.9]]
    list [llength $lines] [lindex $lines 1]
} -result {2 {.nodeset v(k)=0.9}}

test circuit-cut "the circuit ends before the analysis options" -body {
    op::circuit "* title\nVdd vdd 0 0.7\n.nodeset v(a)=0\n.options method=trap @SETTINGS@\n.tran 1p 1n\n.end"
} -result "* title\nVdd vdd 0 0.7\n.nodeset v(a)=0"

# Count of fallback starts
test report-counts "each kind of start is counted apart" -body {
    set op::starts {first 0 setting 0 rough 0}
    foreach kind {first first first setting rough rough} { op::count_start $kind }
    op::report bench
} -result {bench: 3 of 6 decks needed a fallback start (1 a later solver setting, 2 the solution with shunts)}

test report-none "no deck run" -body {
    set op::starts {first 0 setting 0 rough 0}
    op::report bench
} -result {bench: 0 of 0 decks needed a fallback start (0 a later solver setting, 0 the solution with shunts)}

# Missing or garbled input fails
test table-missing "no table" -body {
    op::table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test table-garbled "a value that is not a number" -body {
    op::table [write_table garbled.txt [lreplace [known_pairs] 9 9 nan?]]
} -returnCodes error -match glob -result {*gives 'nan?' for n5*}

test table-short "too few nodes for a whole circuit" -body {
    op::table [write_table short.txt [lrange [known_pairs] 0 19]]
} -returnCodes error -match glob -result {*only 10 node voltages*}

test table-rows "a second row of values" -body {
    set path [write_table rows.txt [known_pairs]]
    set handle [open $path a]
    puts $handle " 0.665 1e-3"
    close $handle
    op::table $path
} -returnCodes error -match glob -result {*not one row*}

test count-unknown "a kind of start that is not counted" -body {
    op::count_start guess
} -returnCodes error -match glob -result {*unknown kind of start 'guess'*}

test circuit-no-options "a deck without its options line" -body {
    op::circuit "* title\nVdd vdd 0 0.7\n.end"
} -returnCodes error -match glob -result {*no '.options method=trap' line*}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "op: $passed passed, $failed failed"
exit [expr {$failed > 0}]
