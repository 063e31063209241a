#!/usr/bin/env tclsh
# DCO stall testbench

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib op.tcl]
op::rough_fallback dco_stall

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "ss_cold"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir dco_stall $corner]
file delete -force $dir
file mkdir $dir
puts "dco_stall: corner $corner, vdd $vdd V, run folder $dir"
flush stdout
set began [clock milliseconds]

# Codes at the slow end, where the comparator sees the slowest ramps, and
# capacitance added on IOUT beside the cell's own, so that no flip can lean
# on IOUT's jump
set bands {0 1 2}
set fines {0 512 1023}
set added {0 0.5e-12 1e-12}
set seeds 32
set periods 6
set least_edges 5

# Copy of the dco level with a capacitor added on IOUT
proc level_with_added {run farads} {
    set handle [open [file join $spice::root build spice dco.sp]]
    set text [read $handle]
    close $handle
    set end [string first "\n.ends" $text]
    if {$end < 0} { error "the dco level has no .ends" }
    set text "[string range $text 0 $end]Cadded IOUT VSS [format %g $farads]\n[string range $text [expr {$end + 1}] end]"
    set file [file join $run dco_added.sp]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Deck of one case: the DCO bench's deck, with the level swapped for the
# copy with added capacitance, or with a seed's threshold offsets
proc case_deck {run band fine stop farads seed} {
    global corner
    set text [dco::deck $corner $band $fine $stop]
    if {$farads > 0} {
        set level [file join $spice::root build spice dco.sp]
        if {[string first ".include $level" $text] < 0} { error "the DCO deck does not include $level" }
        set text [string map [list ".include $level" ".include [level_with_added $run $farads]"] $text]
    }
    if {$seed ne ""} {
        set header [spice::header $corner]
        set include [spice::netlist_include $dco::cells]
        set text [string map [list $header ".option seed=$seed\n$header" $include "$include\n.param vt_mismatch=1"] $text]
    }
    return $text
}

# Run one case and count the CK rising edges after DCO_EN
#
# A case stalls when CK gives fewer than least_edges rising edges, or when
# its last edge lies more than two of its own periods before the end.
proc run_case {name band fine farads {seed ""}} {
    global dir periods least_edges vdd
    set run [file join $dir $name]
    file mkdir $run
    set guess [dco::guess $band $fine]
    set stop [expr {$dco::enable_at + 0.1e-9 + $periods / (0.6 * $guess)}]
    dco::run_deck $run dco.sp {case_deck $run $band $fine $stop $farads $seed}
    set data [measure::read_wrdata [file join $run dco.txt] {ck v1 vref idd icharge}]
    set rises {}
    foreach t [measure::crossings [dict get $data time] [dict get $data ck] [expr {$vdd / 2}] rise [expr {$vdd / 10}]] {
        if {$t > $dco::enable_at} { lappend rises $t }
    }
    set stalled [expr {[llength $rises] < $least_edges}]
    set frequency 0.0
    if {!$stalled} {
        set frequency [measure::frequency [lrange $rises 1 end]]
        if {$stop - [lindex $rises end] > 2.0 / $frequency} { set stalled 1 }
    }
    return [list $stalled [llength $rises] $frequency [file exists [file join $run rough]]]
}

set stalls 0
set cases 0
set rough 0
proc report {label result} {
    global stalls cases rough
    lassign $result stalled edges frequency started_rough
    incr cases
    incr stalls $stalled
    incr rough $started_rough
    puts [format "dco_stall: %-36s %2d CK edges, %.4f GHz%s%s" $label $edges [expr {$frequency / 1e9}] \
        [expr {$started_rough ? ", rough start" : ""}] [expr {$stalled ? ", STALLED" : ""}]]
    flush stdout
}

# Every code and added capacitance, without mismatch
foreach band $bands {
    foreach fine $fines {
        foreach farads $added {
            set name b${band}_f${fine}_c[format %g [expr {$farads * 1e15}]]
            if {[catch {run_case $name $band $fine $farads} result]} {
                puts stderr "dco_stall: $name: $result"
                exit 1
            }
            report "band $band fine $fine, [format %g [expr {$farads * 1e15}]] fF added:" $result
        }
    }
}

# Mismatch seeds at the slowest code
for {set seed 1} {$seed <= $seeds} {incr seed} {
    if {[catch {run_case seed$seed 0 0 0 $seed} result]} {
        puts stderr "dco_stall: seed $seed: $result"
        exit 1
    }
    report "band 0 fine 0, seed $seed:" $result
}

puts "dco_stall: $cases cases took [expr {([clock milliseconds] - $began) / 1000}] s"
puts "stalls = $stalls"
puts "cases = $cases"
puts "rough_starts = $rough"
puts [format "cpu_s = %.0f" [spice::child_cpu]]
