#!/usr/bin/env tclsh
# Comparator bench tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib ddlc.tcl]
configure -verbose {pass error}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Write a small netlist for the node parser
proc netlist_file {text} {
    return [makeFile $text ddlc_test_[incr ::files].sp]
}
set files 0

# Input-referred noise
test noise-known "2 mV at the output over a gain of 4 is 0.5 mV" -body {
    near [ddlc::input_noise 2e-3 4.0] 0.5e-3 1e-9
} -result 1

test noise-not-product "the gain divides, it does not multiply" -body {
    near [ddlc::input_noise 2e-3 4.0] 8e-3 1e-6
} -result 0

test noise-zero-gain "a zero gain fails" -body {
    ddlc::input_noise 2e-3 0
} -returnCodes error -match glob -result {*not positive*}

test noise-garbled "a garbled level fails" -body {
    ddlc::input_noise abc 4.0
} -returnCodes error -match glob -result {*not a level*}

# Spread
test sigma-known "sample sigma of 1, 2, 3, 4 is 1.291" -body {
    near [ddlc::sigma {1 2 3 4}] 1.2910 1e-4
} -result 1

test sigma-order "the order of the values does not matter" -body {
    expr {[ddlc::sigma {4 1 3 2}] == [ddlc::sigma {1 2 3 4}]}
} -result 1

test sigma-scale "twice the spread gives twice the sigma" -body {
    near [ddlc::sigma {2 4 6 8}] [expr {2 * [ddlc::sigma {1 2 3 4}]}] 1e-12
} -result 1

test sigma-one "one value gives no spread" -body {
    ddlc::sigma {5}
} -returnCodes error -match glob -result {*no spread*}

# Internal nodes
test nodes-internal "ports and ground are left out, internal nodes named through the instance" -body {
    set path [netlist_file ".subckt cell A B VSS\nN1 X A VSS VSS nmos_lvt l=20n nfin=1\nR1 X Y 1k\nC1 Y 0 1f\n.ends"]
    ddlc::internal_nodes [list $path xc]
} -result {xc.x xc.y}

test nodes-continuation "a continued line is read whole" -body {
    set path [netlist_file ".subckt cell A VSS\nN1 X A\n+ Z VSS nmos_lvt l=20n nfin=1\n.ends"]
    ddlc::internal_nodes [list $path xc]
} -result {xc.x xc.z}

test nodes-missing "a missing netlist fails" -body {
    ddlc::internal_nodes [list [file join [tcltest::temporaryDirectory] none.sp] xc]
} -returnCodes error -match glob -result {*no netlist*}

test nodes-no-subckt "a netlist without a subcircuit fails" -body {
    ddlc::internal_nodes [list [netlist_file "* nothing here"] xc]
} -returnCodes error -match glob -result {*no subcircuit*}

# Nodeset from printed values
test nodeset-known "printed values become a nodeset" -body {
    ddlc::nodeset "v(xc.x)\[last\] = 1.5e-01\nv(s)\[last\] = 7.0e-01\n" {xc.x s}
} -result {.nodeset v(xc.x)=1.5e-01 v(s)=7.0e-01}

test nodeset-missing "a node without a value fails" -body {
    ddlc::nodeset "v(xc.x)\[last\] = 1.5e-01\n" {xc.x s}
} -returnCodes error -match glob -result {*no operating point value for s*}

test nodeset-garbled "a garbled value fails" -body {
    ddlc::nodeset "v(s)\[last\] = nan\n" {s}
} -returnCodes error -match glob -result {*no operating point value for s*}

test noise-nan "a level of nan fails" -body {
    ddlc::input_noise nan 4.0
} -returnCodes error -match glob -result {*not a level*}

test nodeset-dot "a dot in a name is not a wildcard" -body {
    ddlc::nodeset "v(xcxx)\[last\] = 0.3\n" {xc.x}
} -returnCodes error -match glob -result {*no operating point value*}

# Noise figures from a .noise log
set noise_log "v(xddlc.sl) = 3.22e-01\nv(s) = 7.09e-04\nv(r) = 5.79e-07\ngain_low = 4.0\nonoise_total = 6.0e-03\n"

test noise-result-known "output noise over the gain, with R's level" -body {
    lassign [ddlc::noise_result $noise_log 0.7] vn gain r
    list [expr {abs($vn - 1.5e-3) < 1e-9}] $gain $r
} -result {1 4.0 5.79e-07}

test noise-result-s-high "a point with S high fails" -body {
    ddlc::noise_result [string map {"v(s) = 7.09e-04" "v(s) = 6.99e-01"} $noise_log] 0.7
} -returnCodes error -match glob -result {*S at 6.99e-01 V, not low*}

test noise-result-no-s "a log without S's level fails" -body {
    ddlc::noise_result [string map {"v(s) = 7.09e-04\n" ""} $noise_log] 0.7
} -returnCodes error -match glob -result {*no S level*}

test noise-result-garbled-r "a garbled R level fails" -body {
    ddlc::noise_result [string map {"v(r) = 5.79e-07" "v(r) = nan"} $noise_log] 0.7
} -returnCodes error -match glob -result {*no R level*}

test noise-result-no-gain "a log without the gain fails" -body {
    ddlc::noise_result [string map {"gain_low = 4.0\n" ""} $noise_log] 0.7
} -returnCodes error -match glob -result {*no gain_low*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "ddlc: $passed passed, $failed failed"
exit [expr {$failed > 0}]
