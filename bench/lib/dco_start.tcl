# DCO start-up measurement

source [file join [file dirname [info script]] measure.tcl]

namespace eval dco_start {}

# Start of CK after DCO_EN rises
#
# Every time is measured from DCO_EN's rising edge. The settled period is the
# mean of the last two periods, and CK counts as started at the rising edge
# from which every period is within tolerance (a fraction) of it. Returns a
# dict: first (first rising edge), start (first edge of the settled run),
# frequency (over the settled periods), periods (settled periods) and idle
# (highest CK level before DCO_EN rose).
proc dco_start::measure {time enable ck vdd tolerance} {
    if {[llength $time] != [llength $enable] || [llength $time] != [llength $ck]} {
        error "dco_start: [llength $time] times against [llength $enable] and [llength $ck] values"
    }
    if {[llength $time] < 2} { error "dco_start: no waveform" }
    foreach t $time e $enable v $ck {
        foreach value [list $t $e $v] {
            if {![string is double -strict $value] || $value != $value} { error "dco_start: sample '$value' is not a number" }
        }
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 0.5} {
        error "dco_start: tolerance '$tolerance' is not a fraction between 0 and 0.5"
    }

    # Find DCO_EN's rising edge
    set enables [measure::crossings $time $enable [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
    if {[llength $enables] != 1} { error "dco_start: DCO_EN rises [llength $enables] times, not once" }
    set enable_at [lindex $enables 0]

    # Highest CK level before it
    set idle 0.0
    foreach t $time v $ck {
        if {$t > $enable_at} break
        if {$v > $idle} { set idle $v }
    }

    # Rising edges of CK after DCO_EN
    set rises {}
    foreach t [measure::crossings $time $ck [expr {$vdd / 2}] rise [expr {$vdd / 10}]] {
        if {$t > $enable_at} { lappend rises $t }
    }
    if {[llength $rises] < 4} { error "dco_start: CK rose [llength $rises] times after DCO_EN, fewer than 4" }
    set periods {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] { lappend periods [expr {$b - $a}] }

    # Settled period, which the run must reach before it ends
    set last [lindex $periods end]
    set before [lindex $periods end-1]
    if {abs($last - $before) > $tolerance * $last} {
        error [format "dco_start: the last two periods (%.2f and %.2f ps) still differ by more than %.1f %%" \
            [expr {$before * 1e12}] [expr {$last * 1e12}] [expr {$tolerance * 100}]]
    }
    set settled [expr {0.5 * ($last + $before)}]

    # First edge of the run of periods within tolerance
    set index [llength $periods]
    while {$index > 0 && abs([lindex $periods [expr {$index - 1}]] - $settled) <= $tolerance * $settled} {
        incr index -1
    }
    set kept [lrange $rises $index end]
    return [dict create first [expr {[lindex $rises 0] - $enable_at}] start [expr {[lindex $kept 0] - $enable_at}] \
        frequency [measure::frequency $kept] periods [expr {[llength $kept] - 1}] idle $idle]
}

# Latest start over several runs
#
# runs is a list of {name result} pairs, each result a dict from measure.
# Returns {name start} of the run that started last.
proc dco_start::latest {runs} {
    if {[llength $runs] == 0} { error "dco_start: no runs to compare" }
    set worst {}
    foreach run $runs {
        if {[llength $run] != 2} { error "dco_start: run '$run' is not a name and a result" }
        lassign $run name result
        if {![dict exists $result start]} { error "dco_start: run $name has no start time" }
        set start [dict get $result start]
        if {![string is double -strict $start]} { error "dco_start: run $name has start time '$start'" }
        if {$worst eq "" || $start > [lindex $worst 1]} { set worst [list $name $start] }
    }
    return $worst
}
