#!/usr/bin/env tclsh
# DCO stall testbench

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib op.tcl]
op::rough_fallback dco_stall

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "ss_cold"}]]
set parts [expr {$argc > 1 ? [lindex $argv 1] : "all"}]
if {$parts ni {all codes seeds}} {
    puts stderr "dco_stall: parts '$parts' is not all, codes or seeds"
    exit 1
}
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
        set options ".options method=trap"
        set text [string map [list $header ".option seed=$seed\n$header" $include "$include\n.param vt_mismatch=1" \
            $options [join [list {*}[nominal_nodeset] $options] \n]] $text]
    }
    return $text
}

# Node voltages of the nominal deck at band 0, fine 0, as .nodeset lines
#
# A seed's own operating point can fail through every setting and even with
# shunts (seed 2 at ss_cold), so each seed starts Newton from the nominal
# solution, as the duty bench's seeds do.
proc nominal_nodeset {} {
    global dir corner nominal_lines
    if {[info exists nominal_lines]} { return $nominal_lines }
    set run [file join $dir nominal_op]
    file mkdir $run
    set text [dco::deck $corner 0 0 1e-9]
    set deck [file join $run op.sp]
    set handle [open $deck w]
    puts $handle [join [list [op::circuit $text] ".options method=trap" .control "optran 1 1 1 0 1n 0" op \
        "set wr_vecnames" "wrdata op.txt all" "echo analysis_done" .endc .end] \n]
    close $handle
    if {[catch {spice::run $run $deck} message]} {
        set nominal_lines [op::rough_nodeset $run $text]
    } else {
        set nominal_lines [op::nodeset_lines [op::table [file join $run op.txt]]]
    }
    return $nominal_lines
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
    # Retry a run that the solver aborts with half the time step, which the
    # kit's models sometimes need (ss_cold, band 1, fine 512 stopped at 6.3 ns)
    if {[catch {dco::run_deck $run dco.sp {case_deck $run $band $fine $stop $farads $seed}} message]} {
        puts "dco_stall: $name stopped in the solver ([string range $message 0 160] ...), so it runs again with a 1 ps step"
        set step [list ".tran 1p [format %g $stop] 0 2p" ".tran 0.5p [format %g $stop] 0 1p"]
        dco::run_deck $run dco.sp {string map $step [case_deck $run $band $fine $stop $farads $seed]}
        incr ::retries
    }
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
set retries 0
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
if {$parts eq "seeds"} { set bands {} }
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
if {$parts eq "codes"} { set seeds 0 }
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
puts "retries = $retries"
puts [format "cpu_s = %.0f" [spice::child_cpu]]
