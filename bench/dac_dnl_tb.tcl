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

# Deck of one seed: the idac at band 14 with its drain held, fed by vref_bias
#
# The seed goes ahead of the header, because the first .option seed wins.
# With the drain held, each fine cell's current does not depend on the
# others, so the output at any code is the output at code 0 plus, for each
# cell that the code turns on, its output switch's current on less its leakage off.
# Operating points at codes 0 and 1023 give both for every cell, and their
# outputs check the sum.
proc deck {seed} {
    global corner band drain
    set lines [list "* Fine DAC DNL, seed $seed" ".option seed=$seed" [spice::header $corner] \
        [spice::netlist_include {idac vref_bias}] ".param vt_mismatch=1" \
        "Vdd vdd 0 {vdd}" "Xbias vdd vref vbp vdd 0 vref_bias"]
    set pins {}
    for {set k 4} {$k >= 0} {incr k -1} {
        lappend lines "Vband$k band$k 0 [expr {($band >> $k) & 1 ? "{vdd}" : 0}]"
        lappend pins band$k
    }
    for {set k 9} {$k >= 0} {incr k -1} {
        lappend lines "Vfine$k fine$k 0 0"
        lappend pins fine$k
    }
    lappend lines "Xidac [join $pins] vbp iout vdd 0 idac" "Vdrain iout 0 $drain"
    lappend lines ".options @SETTINGS@" ".control" "@OPTRAN@" "op" "let output_bottom = i(vdrain)" "print output_bottom"
    foreach switch [dco::fine_switches] {
        lappend lines "let leak_$switch = -@n.xidac.$switch\[ids\]" "print leak_$switch"
    }
    for {set k 9} {$k >= 0} {incr k -1} { lappend lines "alter vfine$k [spice::vdd $corner]" }
    lappend lines "op" "let output_top = i(vdrain)" "print output_top"
    foreach switch [dco::fine_switches] {
        lappend lines "let cell_$switch = -@n.xidac.$switch\[ids\]" "print cell_$switch"
    }
    lappend lines "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

puts "dac_dnl: corner $corner, $seeds seeds, band $band, drain at $drain V, codes $lowest to $highest, run folder $dir"
set began [clock milliseconds]

# Run every seed and keep the worst at each end
set worst_low ""
set worst_high ""
set lsbs {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set run [file join $dir seed$seed]
    file mkdir $run
    if {[catch {dco::run_deck $run dnl.sp {deck $seed}} log]} { fail "seed $seed: $log" }
    if {[catch {dco::range_dnl [dco::code_currents [spice::values $log]] $lowest $highest} result]} {
        fail "seed $seed: $result"
    }
    lassign $result low low_code high high_code lsb
    lappend lsbs $lsb
    puts [format "dac_dnl: seed %2d: LSB %.2f nA, DNL %+.3f LSB at %d, %+.3f LSB at %d" \
        $seed [expr {$lsb * 1e9}] $low $low_code $high $high_code]
    if {$worst_low eq "" || $low < $worst_low} { set worst_low $low; set worst_low_at [list $seed $low_code] }
    if {$worst_high eq "" || $high > $worst_high} { set worst_high $high; set worst_high_at [list $seed $high_code] }
}
puts "dac_dnl: $seeds seeds took [expr {([clock milliseconds] - $began) / 1000}] s"

puts [format "dnl_min_lsb = %.4f" $worst_low]
puts [format "dnl_min_seed = %d" [lindex $worst_low_at 0]]
puts [format "dnl_min_code = %d" [lindex $worst_low_at 1]]
puts [format "dnl_max_lsb = %.4f" $worst_high]
puts [format "dnl_max_seed = %d" [lindex $worst_high_at 0]]
puts [format "dnl_max_code = %d" [lindex $worst_high_at 1]]
puts [format "lsb_min_na = %.3f" [expr {[tcl::mathfunc::min {*}$lsbs] * 1e9}]]
puts [format "cpu_s = %.0f" [spice::child_cpu]]
puts [format "lsb_max_na = %.3f" [expr {[tcl::mathfunc::max {*}$lsbs] * 1e9}]]
