# Duty-cycle measurement

source [file join [file dirname [info script]] measure.tcl]

namespace eval duty {}

# Duty cycle and frequency of a clock over whole periods
#
# Edges are the crossings of half of VDD with a tenth of VDD of hysteresis.
# The periods start at the first edge after start, rising or falling, so a
# clock that starts high needs no extra half period. Each period must hold
# exactly one edge of the other direction and lie within 10 % of their mean.
# Returns {duty_pct frequency}.
proc duty::measure {time values vdd start periods} {
    if {![string is double -strict $vdd] || $vdd <= 0} { error "duty: supply '$vdd' is not a positive number" }
    if {![string is integer -strict $periods] || $periods < 1} { error "duty: '$periods' is not a count of periods" }
    if {[llength $time] < 2} { error "duty: no waveform" }
    if {[llength $time] != [llength $values]} {
        error "duty: [llength $time] times against [llength $values] values"
    }
    foreach t $time v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "duty: sample '$t $v' is not a number"
        }
    }

    # Take the edges after the start
    set half [expr {$vdd / 2.0}]
    foreach direction {rise fall} {
        set $direction {}
        foreach edge [measure::crossings $time $values $half $direction [expr {$vdd / 10.0}]] {
            if {$edge > $start} { lappend $direction $edge }
        }
    }
    if {[llength $rise] > 0 && ([llength $fall] == 0 || [lindex $rise 0] < [lindex $fall 0])} {
        set bounds $rise
        set inner $fall
        set first rising
    } else {
        set bounds $fall
        set inner $rise
        set first falling
    }
    if {[llength $bounds] < $periods + 1} {
        error "duty: [llength $bounds] $first edges after [format %g $start] s, fewer than $periods whole periods"
    }
    set bounds [lrange $bounds 0 $periods]

    # Add up the time from each bounding edge to the edge inside its period
    set part 0.0
    foreach edge [lrange $bounds 0 end-1] next [lrange $bounds 1 end] {
        set inside {}
        foreach candidate $inner {
            if {$candidate > $edge && $candidate < $next} { lappend inside $candidate }
        }
        if {[llength $inside] != 1} {
            error "duty: [llength $inside] inner edges between [format %g $edge] and [format %g $next] s"
        }
        set part [expr {$part + [lindex $inside 0] - $edge}]
    }
    set span [expr {[lindex $bounds end] - [lindex $bounds 0]}]

    # Fail on a missing or extra pulse, which makes one period far from the rest
    foreach edge [lrange $bounds 0 end-1] next [lrange $bounds 1 end] {
        if {abs(($next - $edge) * $periods / $span - 1.0) > 0.1} {
            error "duty: period from [format %g $edge] s is [format %.3g [expr {$next - $edge}]] s, more than 10 % from the mean"
        }
    }
    set high [expr {$first eq "rising" ? $part : $span - $part}]
    return [list [expr {100.0 * $high / $span}] [expr {$periods / $span}]]
}

# Lowest and highest duty over runs
#
# runs is a list of {name duty_pct}. Returns a dict with min, min_run, max
# and max_run; the first run wins a tie.
proc duty::extremes {runs} {
    if {[llength $runs] == 0} { error "duty: no run to compare" }
    set result {}
    foreach run $runs {
        if {[llength $run] != 2} { error "duty: run '$run' is not a name and a duty" }
        lassign $run name value
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            error "duty: run $name has duty '$value'"
        }
        if {$result eq ""} {
            set result [dict create min $value min_run $name max $value max_run $name]
            continue
        }
        if {$value < [dict get $result min]} { dict set result min $value; dict set result min_run $name }
        if {$value > [dict get $result max]} { dict set result max $value; dict set result max_run $name }
    }
    return $result
}
