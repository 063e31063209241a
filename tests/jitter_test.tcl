#!/usr/bin/env tclsh
# Jitter estimate tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib model.tcl]
configure -verbose {pass error}

puts "jitter_test: running"
proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Points of an even TDC of 6 ps with code 8 from 0 to 6 ps, read every 5 ps
proc even_points {} {
    set points {}
    for {set k -4} {$k <= 5} {incr k} {
        set lead [expr {($k - 0.5) * 5e-12}]
        lappend points [list $lead [expr {min(16, max(0, 8 + int(floor($lead / 6e-12))))}]]
    }
    return $points
}

# TDC thresholds
test thresholds-even "boundaries fall midway between the straddling leads" -body {
    set thresholds [jitter::tdc_thresholds [even_points] 6e-12]
    list [llength $thresholds] [format %.1f [expr {[lindex $thresholds 7] * 1e12}]] \
        [format %.1f [expr {[lindex $thresholds 8] * 1e12}]] [format %.1f [expr {[lindex $thresholds 15] * 1e12}]]
} -result {16 0.0 5.0 50.0}

test thresholds-order "points in any order give the same thresholds" -body {
    expr {[jitter::tdc_thresholds [lreverse [even_points]] 6e-12] eq [jitter::tdc_thresholds [even_points] 6e-12]}
} -result 1

test thresholds-two-codes "a jump of two codes splits its interval" -body {
    set thresholds [jitter::tdc_thresholds {{0 8} {10e-12 10}} 5e-12]
    lmap value [lrange $thresholds 8 9] { format %.2f [expr {$value * 1e12}] }
} -result {2.50 7.50}

test thresholds-falling "a code that falls as the lead rises fails" -body {
    jitter::tdc_thresholds {{0 9} {5e-12 8}} 6e-12
} -returnCodes error -match glob -result {*falls*}

test thresholds-garbled "a garbled point fails" -body {
    jitter::tdc_thresholds {{0 8} {5e-12 nine}} 6e-12
} -returnCodes error -match glob -result {*garbled*}

test thresholds-one-code "points of one code fail" -body {
    jitter::tdc_thresholds {{0 8} {5e-12 8}} 6e-12
} -returnCodes error -match glob -result {*one code*}

# Node of most gain
test gain-node-orders "the largest node wins in either order" -body {
    set lines [list "xddlc.a1 = 1.12e+00,4.1e-05" "xcore.steer = 9.0e+01,0" "xddlc.x1 = 2.65e+01,-5.7e-03" "xddlc.t1 = 1.15e+00,-2.2e-04"]
    lmap order [list $lines [lreverse $lines]] {
        lassign [jitter::gain_node [join $order \n] Xddlc] node gain
        list $node [format %.3f $gain]
    }
} -result {{x1 26.500} {x1 26.500}}

test gain-node-garbled "a garbled value fails" -body {
    jitter::gain_node "xddlc.x1 = 2.65e+01,nan5" xddlc
} -returnCodes error -match glob -result {*reads*}

test gain-node-missing "a log without the instance fails" -body {
    jitter::gain_node "xcore.steer = 9.0e+01,0" xddlc
} -returnCodes error -match glob -result {*no node of xddlc*}

# Bias point on a DC path: the ramp above 3 runs the input from 0.20 to 0.30 V
# in 1 mV steps, and S jumps between 0.262 and 0.263 V
proc path_table {{jump 0.2625}} {
    set table [dict create v-sweep {} v1 {} s {} r {} xddlc.x1 {} n.xddlc.na1#di {}]
    for {set k 0} {$k <= 100} {incr k} {
        set level [expr {0.20 + 0.001 * $k}]
        dict lappend table v-sweep [expr {3.0 + 0.01 * $k}]
        dict lappend table v1 $level
        dict lappend table s [expr {$level > $jump ? 0.7 : 0.0}]
        dict lappend table r 0.7
        dict lappend table xddlc.x1 [expr {$level > $jump ? 0.6 : 0.3 + 10 * ($level - 0.2)}]
        dict lappend table n.xddlc.na1#di 1e-6
    }
    return $table
}

test trip-known "the bias point lies the margin below the last level before the jump" -body {
    lassign [jitter::trip_point [path_table] v1 xddlc 0.7 5e-3 3.0] level trip nodes
    list [format %.3f $level] [format %.3f $trip] [lsort [dict keys $nodes]] [format %.3f [dict get $nodes xddlc.x1]]
} -result {0.257 0.262 {r s v1 xddlc.x1} 0.870}

test trip-before-ramp "a jump before the ramp does not count" -body {
    set table [path_table]
    dict set table v-sweep [lreplace [dict get $table v-sweep] 0 19 {*}[lrepeat 20 2.5]]
    dict set table s [lreplace [dict get $table s] 0 4 {*}[lrepeat 5 0.7]]
    lindex [jitter::trip_point $table v1 xddlc 0.7 5e-3 3.0] 1
} -result 0.262

test trip-none "a ramp that never trips fails" -body {
    jitter::trip_point [path_table 1.0] v1 xddlc 0.7 5e-3 3.0
} -returnCodes error -match glob -result {*never tripped*}

test trip-missing "a sweep without S fails" -body {
    jitter::trip_point [dict remove [path_table] s] v1 xddlc 0.7 5e-3 3.0
} -returnCodes error -match glob -result {*no column s*}

test trip-early "a trip within the margin of the ramp's start fails" -body {
    jitter::trip_point [path_table 0.2015] v1 xddlc 0.7 5e-3 3.0
} -returnCodes error -match glob -result {*less than 5.0 mV below*}

# Sources of the comparator path, read back as Tcl expressions at points of the sweep
proc path_levels {side lead_in points} {
    set lines [jitter::path_sources $side 0.26 0.001 $lead_in]
    set result {}
    foreach point $points {
        set levels {}
        foreach line [lrange $lines 1 end] {
            regexp {^B(\w+) \S+ 0 v = (.*)$} $line -> node expression
            set expression [string map [list v(path) $point "{vdd}" 0.7] $expression]
            lappend levels $node [format %.5f [expr $expression]]
        }
        lappend result $levels
    }
    return $result
}

test path-known "EN, the other input's rise and fall, then the ramp from VREF / 2 to 40 mV above VREF" -body {
    path_levels v1 0.1 {0 0.05 0.1 0.2 0.3 0.8 1.3 1.5}
} -result {{en 0.00000 v2 0.00100 v1 0.13000} {en 0.35000 v2 0.00100 v1 0.13000} {en 0.70000 v2 0.00100 v1 0.13000} {en 0.70000 v2 0.41000 v1 0.13000} {en 0.70000 v2 0.00100 v1 0.13000} {en 0.70000 v2 0.00100 v1 0.21500} {en 0.70000 v2 0.00100 v1 0.30000} {en 0.70000 v2 0.00100 v1 0.30000}}

test path-ramp-step "a sweep step of 1 mV moves the ramp by a thousandth of its span whatever the lead-in" -body {
    lmap lead_in {0.1 1.0} {
        set start [expr {3 * $lead_in}]
        lassign [path_levels v2 $lead_in [list [expr {$start + 0.5}] [expr {$start + 0.501}]]] a b
        format %.6f [expr {[dict get $b v2] - [dict get $a v2]}]
    }
} -result {0.000170 0.000170}

test path-side "on the other side V2 ramps and V1 rises and falls" -body {
    path_levels v2 0.1 {0.2 0.8}
} -result {{en 0.70000 v1 0.41000 v2 0.13000} {en 0.70000 v1 0.00100 v2 0.21500}}

test path-garbled "a lead-in that is not a length fails" -body {
    jitter::path_sources v1 0.26 0.001 none
} -returnCodes error -match glob -result {*not a length*}

# Tables of wrdata
test table-read "a named table reads by lower-case name" -body {
    set path [file join $model::root build work jitter_test table.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " v-sweep V(S) xddlc.x1\n 0 0.1 0.2\n 1 0.3 0.4"
    close $handle
    set table [jitter::read_table $path]
    list [dict get $table v(s)] [dict get $table xddlc.x1]
} -result {{0.1 0.3} {0.2 0.4}}

test table-garbled "a word in a table fails" -body {
    set path [file join $model::root build work jitter_test table.txt]
    set handle [open $path w]
    puts $handle " v-sweep s\n 0 0.1\n 1 high"
    close $handle
    jitter::read_table $path
} -returnCodes error -match glob -result {*holds 'high'*}

test table-absent "a missing table fails" -body {
    jitter::read_table [file join $model::root build work jitter_test nofile.txt]
} -returnCodes error -match glob -result {*no table*}

# Input-referred noise of a single pole
proc single_pole {density gain pole} {
    set frequency {}
    set onoise {}
    set inoise {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e4 * pow(10, $k / 20.0)}]
        lappend frequency $f
        lappend onoise [expr {$gain * $density / sqrt(1 + ($f / $pole) ** 2)}]
        lappend inoise $density
    }
    return [list $frequency $onoise $inoise]
}

test referred-single-pole "4 nV/rtHz to a 5 GHz pole integrates to 4 nV sqrt(pi/2 5 GHz)" -body {
    lassign [jitter::referred_noise {*}[single_pole 4e-9 25.0 5e9]] vn gain
    list [near [expr {$vn / (4e-9 * sqrt(acos(-1) / 2 * 5e9))}] 1.0 0.03] [near $gain 25.0 1e-9]
} -result {1 1}

test referred-not-rolled-off "a spectrum still flat at its top fails" -body {
    jitter::referred_noise {*}[single_pole 4e-9 25.0 5e13]
} -returnCodes error -match glob -result {*not rolled off*}

test referred-short "unequal lists fail" -body {
    lassign [single_pole 4e-9 25.0 5e9] frequency onoise inoise
    jitter::referred_noise $frequency [lrange $onoise 1 end] $inoise
} -returnCodes error -match glob -result {*noise points*}

# Node noise over the edge rate
test edge-sigma "kT/C of 1 fF at 27 C over 10 V/ns" -body {
    near [jitter::edge_sigma 1e-15 1e10 26.85] [expr {sqrt(1.380649e-23 * 300 / 1e-15) / 1e10}] 1e-20
} -result 1

test edge-sigma-garbled "a capacitance of zero fails" -body {
    jitter::edge_sigma 0 1e10 25
} -returnCodes error -match glob -result {*not positive*}

# Densities between points
test density-log "log-log interpolation of a 1/f density" -body {
    near [jitter::density_at {1e3 1e-9 1e5 1e-10} 1e4] [expr {1e-9 / sqrt(10)}] 1e-15
} -result 1

test density-beyond "no density beyond the points" -body {
    jitter::density_at {1e3 1e-9 1e5 1e-10} 1e6
} -returnCodes error -match glob -result {*no density*}

# Budget run through its command
test budget-garbled "a garbled input stops the budget" -body {
    set dir [file join $model::root build work jitter_test]
    file mkdir $dir
    jitter::run_budget $dir [file join $here cases noise_budget_garbled.txt]
} -returnCodes error -match glob -result {*noise budget failed*vn_v*}

test budget-known "the budget prints every source of a full input" -body {
    set figures [jitter::run_budget [file join $model::root build work jitter_test] [file join $here cases noise_budget_tt.txt]]
    expr {[dict get $figures rj_ps] >= [dict get $figures rj_bias_ps] && [dict get $figures rj_bias_ps] > 0}
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "jitter: $passed passed, $failed failed"
exit [expr {$failed > 0}]
