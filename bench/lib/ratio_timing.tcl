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
