#!/usr/bin/env tclsh
# Output gate stop test cases

set cases [file join [file dirname [file normalize [info script]]] cases]
set vdd 0.7
set edge 10.0

# Level of a signal made of high pulses {start end} in ps with linear edges
#
# Each edge takes edge ps, so a pulse crosses VDD/2 at start + 5 and end + 5.
proc level {pulses t} {
    global vdd edge
    set value 0.0
    foreach pulse $pulses {
        lassign $pulse start end height
        if {$height eq ""} { set height $vdd }
        if {$t >= $start && $t < $start + $edge} {
            set value [expr {max($value, $height * ($t - $start) / $edge)}]
        } elseif {$t >= $start + $edge && $t < $end} {
            set value [expr {max($value, $height)}]
        } elseif {$t >= $end && $t < $end + $edge} {
            set value [expr {max($value, $height * (1.0 - ($t - $end) / $edge))}]
        }
    }
    return $value
}

# Write a phase run's waveform as wrdata does, 2 ps a row
#
# CK runs at 330 ps with its rises at 20 ps and every 330 ps after, S rises
# 40 ps ahead of CK, and CKOUT follows CK 25 ps later. DCO_EN falls at 250 ps,
# CK parks low after its fall at 520 ps and RUN falls at 550 ps.
proc write_case {name ckout {ck ""} {garble ""}} {
    global cases
    if {$ck eq ""} { set ck {{20 185} {350 515}} }
    set s {{-20 160} {310 490}}
    set run {{-100 545}}
    set dco_en {{-100 245}}
    set handle [open [file join $cases $name] w]
    puts $handle " time            v(ck)           v(ckout)        v(xdco.s)       v(run)          v(dco_en)"
    for {set t 0} {$t <= 1300} {incr t 2} {
        set row [list [format %.6e [expr {$t * 1e-12}]]]
        foreach pulses [list $ck $ckout $s $run $dco_en] {
            lappend row [format %.6e [level $pulses $t]]
        }
        if {$t == $garble} { lset row 2 nan }
        puts $handle " [join $row {  }]"
    }
    close $handle
    puts "make_gate_stop_cases: wrote $name"
}

write_case gate_stop_whole.txt {{45 210} {375 540}}
write_case gate_stop_runt.txt {{45 210} {375 457.5}}
write_case gate_stop_glitch.txt {{45 210} {375 540} {700 740 0.2}}
write_case gate_stop_running.txt {{45 210} {375 540} {705 870}} {{20 185} {350 515} {680 845}}
write_case gate_stop_garbled.txt {{45 210} {375 540}} "" 600
