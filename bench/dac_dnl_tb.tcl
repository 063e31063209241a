#!/usr/bin/env tclsh
# Fine DAC DNL under mismatch

source [file join [file dirname [info script]] lib dco.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir dac_dnl $corner]
set seeds 32
set band 14
set drain 0.45

# Codes that lock can reach: mid-code, half a band step and the count's
# resolution either way after band search, then the widest swing between the
# temperature and supply extremes, 351 codes at ss (doc/dco.md, Lock range)
set lowest 64
set highest 960

proc fail {message} {
    puts stderr "dac_dnl: $message"
    exit 1
}

# Deck of one operating point: the idac at band 14 with its drain held, fed
# by vref_bias, at fine code 0 or at the top code
#
# The seed goes ahead of the header, because the first .option seed wins.
# With the drain held, each fine cell's current does not depend on the
# others, so the output at any code is the output at code 0 plus, for each
# cell that the code turns on, its output switch's current on less its leakage off.
# Operating points at codes 0 and 1023 give both for every cell, and their
# outputs check the sum. An empty seed gives the nominal deck, which prints
# every node for the seeds' nodesets.
proc deck {seed side nodesets} {
    global corner band drain
    set level [expr {$side eq "top" ? [spice::vdd $corner] : 0}]
    set title [expr {$seed eq "" ? "nominal" : "seed $seed"}]
    set lines [list "* Fine DAC DNL, $title, code $side"]
    if {$seed ne ""} { lappend lines ".option seed=$seed" }
    lappend lines [spice::header $corner] [spice::netlist_include {idac vref_bias}]
    if {$seed ne ""} { lappend lines ".param vt_mismatch=1" }
    lappend lines "Vdd vdd 0 {vdd}" "Xbias vdd vref vbp vdd 0 vref_bias"
    set pins {}
    for {set k 4} {$k >= 0} {incr k -1} {
        lappend lines "Vband$k band$k 0 [expr {($band >> $k) & 1 ? "{vdd}" : 0}]"
        lappend pins band$k
    }
    for {set k 9} {$k >= 0} {incr k -1} {
        lappend lines "Vfine$k fine$k 0 $level"
        lappend pins fine$k
    }
    lappend lines "Xidac [join $pins] vbp iout vdd 0 idac" "Vdrain iout 0 $drain"
    dict for {node value} $nodesets { lappend lines ".nodeset v($node)=$value" }
    lappend lines ".options @SETTINGS@" ".control" "@OPTRAN@" "op"
    if {$seed eq ""} {
        lappend lines "print all"
    } else {
        set prefix [expr {$side eq "top" ? "cell" : "leak"}]
        lappend lines "let output_$side = i(vdrain)" "print output_$side"
        foreach switch [dco::fine_switches] {
            lappend lines "let ${prefix}_$switch = -@n.xidac.$switch\[ids\]" "print ${prefix}_$switch"
        }
    }
    lappend lines "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

# Nodesets from the nominal operating point
#
# Newton fails from its own initial guess at every corner. A point found by
# source or gmin stepping stops within reltol of the solution, which moved a
# seed's DNL by up to 0.4 LSB at ff and cost up to 2 s cold. From these the
# seeds converge at once. Nodes that a source drives are left out.
proc nodesets {values} {
    set nodes [dict create]
    dict for {name value} $values {
        if {[string first . $name] < 0 && $name ni {vbp vref}} continue
        dict set nodes $name $value
    }
    foreach node {vbp vref xidac.vbpf} {
        if {![dict exists $nodes $node]} { error "the nominal operating point did not print $node" }
    }
    return $nodes
}

# Run one deck and note when it needed source or gmin stepping
proc run_op {run name script} {
    global stepped
    set log [uplevel 1 [list dco::run_deck $run $name $script]]
    if {[regexp {stepping completed} $log]} { incr stepped }
    return $log
}

puts "dac_dnl: corner $corner, $seeds seeds, band $band, drain at $drain V, codes $lowest to $highest, run folder $dir"
set began [clock milliseconds]

# Nominal operating points at both codes
set stepped 0
set starts [dict create]
foreach side {bottom top} {
    set run [file join $dir nominal]
    file mkdir $run
    if {[catch {run_op $run $side.sp {deck "" $side {}}} log]} { fail "nominal, code $side: $log" }
    if {[catch {nodesets [spice::values $log]} nodes]} { fail "nominal, code $side: $nodes" }
    dict set starts $side $nodes
}

# Run every seed and keep the worst at each end
set worst_low ""
set worst_high ""
set lsbs {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set run [file join $dir seed$seed]
    file mkdir $run
    set values [dict create]
    foreach side {bottom top} {
        if {[catch {run_op $run $side.sp {deck $seed $side [dict get $starts $side]}} log]} {
            fail "seed $seed, code $side: $log"
        }
        set values [dict merge $values [spice::values $log]]
    }
    if {[catch {dco::range_dnl [dco::code_currents $values] $lowest $highest} result]} {
        fail "seed $seed: $result"
    }
    lassign $result low low_code high high_code lsb
    lappend lsbs $lsb
    puts [format "dac_dnl: seed %2d: LSB %.2f nA, DNL %+.3f LSB at %d, %+.3f LSB at %d" \
        $seed [expr {$lsb * 1e9}] $low $low_code $high $high_code]
    if {$worst_low eq "" || $low < $worst_low} { set worst_low $low; set worst_low_at [list $seed $low_code] }
    if {$worst_high eq "" || $high > $worst_high} { set worst_high $high; set worst_high_at [list $seed $high_code] }
}
puts "dac_dnl: $seeds seeds took [expr {([clock milliseconds] - $began) / 1000}] s, $stepped of [expr {2 * $seeds + 2}] operating points needed stepping"

puts [format "dnl_min_lsb = %.4f" $worst_low]
puts [format "dnl_min_seed = %d" [lindex $worst_low_at 0]]
puts [format "dnl_min_code = %d" [lindex $worst_low_at 1]]
puts [format "dnl_max_lsb = %.4f" $worst_high]
puts [format "dnl_max_seed = %d" [lindex $worst_high_at 0]]
puts [format "dnl_max_code = %d" [lindex $worst_high_at 1]]
puts [format "lsb_min_na = %.3f" [expr {[tcl::mathfunc::min {*}$lsbs] * 1e9}]]
puts [format "cpu_s = %.0f" [spice::child_cpu]]
puts [format "lsb_max_na = %.3f" [expr {[tcl::mathfunc::max {*}$lsbs] * 1e9}]]
