#!/usr/bin/env tclsh
# Wire load tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set argv0 test
source [file join $here .. scripts wireload.tcl]
configure -verbose {pass error}

proc wires {text} {
    set result {}
    foreach line [split [add_wire_load $text] \n] {
        if {[string match Cwire* $line]} { lappend result [lrange $line 1 2] }
    }
    return $result
}

test internal-nets "internal nets get a wire, ports do not" -body {
    wires ".subckt buf A Y VDD VSS\nN1 MID A VDD VDD pmos_lvt l=20n nfin=1\nN2 MID A VSS VSS nmos_lvt l=20n nfin=1\nN3 Y MID VDD VDD pmos_lvt l=20n nfin=2\n.ends"
} -result {{MID VSS}}

test each-net-once "a net used by many devices is loaded once" -body {
    llength [wires ".subckt x A VSS\nR1 A B 1k\nR2 B C 1k\nR3 B VSS 1k\nC1 C VSS 1f\n.ends"]
} -result 2

test instance-nodes "subcircuit nodes stop before the cell name and parameters" -body {
    wires ".subckt top A VSS\nX1 A N1 VSS inner p=1\nX2 N1 A VSS inner\n.ends"
} -result {{N1 VSS}}

test continuation "continued lines are read whole" -body {
    wires ".subckt top A VSS\nX1 A\n+ N2 VSS inner\n.ends"
} -result {{N2 VSS}}

test ground-fallback "a cell without VSS loads to node 0" -body {
    wires ".subckt t A B\nR1 A M 1k\nR2 M B 1k\n.ends"
} -result {{M 0}}

test unknown-element "an element kind it can't read fails" -body {
    add_wire_load ".subckt t A VSS\nQ1 A B VSS npn\n.ends"
} -returnCodes error -match glob -result {*not known*}

test unterminated "a subcircuit without .ends fails" -body {
    add_wire_load ".subckt t A VSS\nR1 A B 1k\n"
} -returnCodes error -match glob -result {*without .ends*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "wireload: $passed passed, $failed failed"
exit [expr {$failed > 0}]
