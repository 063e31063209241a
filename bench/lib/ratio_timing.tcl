# Ratio latch timing of the divider

source [file join [file dirname [info script]] measure.tcl]

namespace eval ratio_timing {}

# First crossing of any signal after a time, or an error if none crosses
#
# signals is a list of value lists on the one time axis.
proc ratio_timing::first_change {time signals level after} {
    set first {}
    foreach values $signals {
        foreach direction {rise fall} {
            foreach edge [measure::crossings $time $values $level $direction] {
                if {$edge > $after} {
                    if {$first eq "" || $edge < $first} { set first $edge }
                    break
                }
            }
        }
    }
    if {$first eq ""} { error "ratio_timing: no latch input changed after $after s" }
    return $first
}

# Hold and setup margins of one change against the latch enable
#
# The hold margin runs from the last closing of the latches before the change
# and the setup margin from the change to their next opening.
proc ratio_timing::margins {closes opens change} {
    measure::check_order $closes "latch closings"
    measure::check_order $opens "latch openings"
    set index [measure::edge_index $closes $change]
    if {$index == 0} { error "ratio_timing: the latches never closed before $change s" }
    set closed [lindex $closes [expr {$index - 1}]]
    set opened {}
    foreach edge $opens {
        if {$edge > $change} { set opened $edge; break }
    }
    if {$opened eq ""} { error "ratio_timing: the latches never opened after $change s" }
    return [list [expr {$change - $closed}] [expr {$opened - $change}]]
}

# Clock edges with frequency steps, phase continuous
#
# Each step is a time and a new period. The part of a half period left at a
# step runs at the new period. Returns one {time rising} pair an edge, the
# first a rising edge at start, up to the first edge after finish.
proc ratio_timing::stepped_edges {start period steps finish} {
    foreach value [concat [list $start $period $finish] {*}$steps] {
        if {![string is double -strict $value]} { error "ratio_timing: '$value' is not a time" }
    }
    if {$period <= 0} { error "ratio_timing: the period must be positive" }
    set previous $start
    foreach step $steps {
        if {[llength $step] != 2} { error "ratio_timing: a step is a time and a period, not '$step'" }
        lassign $step at next
        if {$next <= 0} { error "ratio_timing: the period must be positive" }
        if {$at < $previous} { error "ratio_timing: the steps are out of order at $at s" }
        set previous $at
    }

    set edges [list [list $start 1]]
    set time $start
    set rising 1
    while {$time <= $finish} {
        set next [expr {$time + $period / 2.0}]
        while {[llength $steps] > 0 && [lindex $steps 0 0] < $next} {
            lassign [lindex $steps 0] at new_period
            set steps [lrange $steps 1 end]
            set at [expr {max($at, $time)}]
            set next [expr {$at + ($next - $at) * $new_period / $period}]
            set period $new_period
        }
        set time $next
        set rising [expr {!$rising}]
        lappend edges [list $time $rising]
    }
    return $edges
}

# First edge of a polarity after a time
proc ratio_timing::next_edge {edges after rising} {
    foreach edge $edges {
        lassign $edge time polarity
        if {$time > $after && $polarity == $rising} { return $time }
    }
    error "ratio_timing: no clock edge after $after s"
}

# Pair the expected DIV rising edges with the measured ones
#
# expected holds one {time ratio} pair a rising edge, where ratio is the CK
# count of the period that starts there, or 0 where a reset cuts it short.
# A measured edge within the tolerance of an expected one is its match.
# Returns the measured edge of each expected one ("" when missing) and the
# number of missing and extra edges.
proc ratio_timing::match_rises {expected measured tolerance} {
    measure::check_order $measured "DIV rising edges"
    set times {}
    foreach pair $expected {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is integer -strict [lindex $pair 1]] || [lindex $pair 1] < 0} {
            error "ratio_timing: an expected edge is a time and a count, not '$pair'"
        }
        lappend times [lindex $pair 0]
    }
    measure::check_order $times "expected DIV rising edges"

    set matches {}
    set used 0
    set index 0
    foreach time $times {
        while {$index < [llength $measured] && [lindex $measured $index] < $time - $tolerance} {
            incr index
        }
        if {$index < [llength $measured] && abs([lindex $measured $index] - $time) <= $tolerance} {
            lappend matches [lindex $measured $index]
            incr used
            incr index
        } else {
            lappend matches ""
        }
    }
    set missing [llength [lsearch -all -exact $matches ""]]
    set extra [expr {[llength $measured] - $used}]
    return [list $matches [expr {$missing + $extra}]]
}

# Wrong periods after matching
#
# Each expected period with a count must run from its matched edge to the
# next measured DIV rising edge over exactly that many CK rising edges.
proc ratio_timing::count_errors {ck expected matches measured} {
    measure::check_order $ck "CK rising edges"
    set errors 0
    foreach pair $expected match $matches {
        set ratio [lindex $pair 1]
        if {$ratio == 0 || $match eq ""} continue
        set index [lsearch -exact -real $measured $match]
        if {$index < 0 || $index + 1 >= [llength $measured]} {
            incr errors
        } elseif {[measure::count_between $ck $match [lindex $measured $index+1]] != $ratio} {
            incr errors
        }
    }
    return $errors
}
