# Waveform measurements for Lawtick benches

namespace eval measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a table written by ngspice's wrdata
#
# Plain wrdata writes a time column before every vector, so a file of k vectors
# has 2k numbers a row. With wr_vecnames the first line names the columns, and
# with wr_singlescale as well there is one time column and k + 1 numbers a row.
# Returns a dict with the key time and one key per name.
proc measure::read_wrdata {path names} {
    if {![file exists $path]} { error "measure: no waveform file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    variable number
    set columns [expr {2 * [llength $names]}]
    set stride 2
    set time {}
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set row 0
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]

        # Take the layout from a header line
        if {$row == 0 && !$header && ![regexp $number [lindex $fields 0]]} {
            set header 1
            if {[lindex $fields 0] ne "time"} { error "measure: $path header does not start with time" }
            if {[llength $fields] == [llength $names] + 1} {
                set columns [llength $fields]
                set stride 1
            } elseif {[llength $fields] != $columns} {
                error "measure: $path header names [expr {[llength $fields] - 1}] columns for [llength $names] vectors"
            }
            continue
        }

        incr row
        if {[llength $fields] != $columns} {
            error "measure: $path row $row has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: $path row $row holds '$field', not a number"
            }
        }
        lappend time [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend data $name [lindex $fields $index]
            incr index $stride
        }
    }
    if {$row < 2} { error "measure: $path holds fewer than two rows" }
    dict set data time $time
    return $data
}

# Keep the samples after a time
proc measure::samples_after {data start} {
    set time [dict get $data time]
    set first [llength $time]
    for {set index 0} {$index < [llength $time]} {incr index} {
        if {[lindex $time $index] > $start} { set first $index; break }
    }
    if {[llength $time] - $first < 2} { error "measure: fewer than two samples after $start" }
    dict for {name values} $data {
        dict set data $name [lrange $values $first end]
    }
    return $data
}

# Times where a waveform crosses a level, interpolated linearly
#
# direction is rise or fall. A crossing needs the waveform to leave a band of
# hysteresis on the far side, so that ringing about the level counts once.
proc measure::crossings {time values level direction {hysteresis 0}} {
    if {[llength $time] != [llength $values]} {
        error "measure: [llength $time] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} { error "measure: direction '$direction' is not rise or fall" }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set armed 0
    set edges {}
    set previous_time {}
    set previous {}
    foreach t $time v $values {
        set x [expr {$sign * ($v - $level)}]
        if {$x < -$hysteresis} { set armed 1 }
        if {$armed && $previous ne "" && $previous < 0 && $x >= 0} {
            set fraction [expr {-$previous / ($x - $previous)}]
            lappend edges [expr {$previous_time + $fraction * ($t - $previous_time)}]
            set armed 0
        }
        set previous_time $t
        set previous $x
    }
    return $edges
}

# Mean frequency from rising edges
proc measure::frequency {edges} {
    if {[llength $edges] < 2} { error "measure: fewer than two edges for a frequency" }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} { error "measure: edges are not in time order" }
    return [expr {([llength $edges] - 1) / $span}]
}

# Duty cycle in percent from rising and falling edges
proc measure::duty_pct {rises falls} {
    if {[llength $rises] < 2} { error "measure: fewer than two rising edges for a duty cycle" }
    set high 0.0
    set period 0.0
    set count 0
    foreach start [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$next <= $start} { error "measure: rising edges are not in time order" }
        set fall ""
        foreach candidate $falls {
            if {$candidate > $start && $candidate < $next} { set fall $candidate; break }
        }
        if {$fall eq ""} continue
        set high [expr {$high + $fall - $start}]
        set period [expr {$period + $next - $start}]
        incr count
    }
    if {$count == 0} { error "measure: no falling edge between rising edges" }
    return [expr {100.0 * $high / $period}]
}

# Divided-clock edge minus reference edge, one value a reference edge
#
# Each reference edge is paired with the nearest divided-clock edge within half
# a reference period. A positive value means the divided clock is late.
proc measure::edge_errors {reference divided} {
    if {[llength $reference] < 2} { error "measure: fewer than two reference edges" }
    if {[llength $divided] < 1} { error "measure: no divided-clock edge" }
    set period [expr {([lindex $reference end] - [lindex $reference 0]) / ([llength $reference] - 1)}]
    if {$period <= 0} { error "measure: reference edges are not in time order" }
    set errors {}
    foreach ref $reference {
        set best ""
        foreach edge $divided {
            set difference [expr {$edge - $ref}]
            if {abs($difference) < $period / 2.0 && ($best eq "" || abs($difference) < abs($best))} {
                set best $difference
            }
        }
        if {$best ne ""} { lappend errors $best }
    }
    return $errors
}

proc measure::mean {values} {
    if {[llength $values] == 0} { error "measure: mean of nothing" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# Change of the mean edge error between the last two windows
proc measure::lock_drift {errors window} {
    if {[llength $errors] < 2 * $window} {
        error "measure: [llength $errors] edge errors, fewer than two windows of $window"
    }
    set last [lrange $errors end-[expr {$window - 1}] end]
    set before [lrange $errors end-[expr {2 * $window - 1}] end-$window]
    return [expr {abs([mean $last] - [mean $before])}]
}

# Peak-to-peak edge error over the last window
proc measure::lock_spread {errors window} {
    if {[llength $errors] < $window} {
        error "measure: [llength $errors] edge errors, fewer than a window of $window"
    }
    set last [lrange $errors end-[expr {$window - 1}] end]
    set low [lindex $last 0]
    set high $low
    foreach value $last {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    return [expr {$high - $low}]
}

# Mean power drawn from a supply between two times
#
# current is the current into the supply source's positive node as ngspice
# reports it, which is negative while the source delivers power.
proc measure::average_power {time current vdd start stop} {
    if {$stop <= $start} { error "measure: power window ends before it starts" }
    if {[lindex $time 0] > $start || [lindex $time end] < $stop} {
        error "measure: power window lies outside the waveform"
    }
    set energy 0.0
    set previous_time {}
    set previous {}
    foreach t $time i $current {
        set p [expr {-$vdd * $i}]
        if {$previous_time ne ""} {
            set a [expr {max($previous_time, $start)}]
            set b [expr {min($t, $stop)}]
            if {$b > $a} {
                set slope [expr {($p - $previous) / ($t - $previous_time)}]
                set pa [expr {$previous + $slope * ($a - $previous_time)}]
                set pb [expr {$previous + $slope * ($b - $previous_time)}]
                set energy [expr {$energy + 0.5 * ($pa + $pb) * ($b - $a)}]
            }
        }
        set previous_time $t
        set previous $p
    }
    return [expr {$energy / ($stop - $start)}]
}

# Index of the last sample at or before a time
proc measure::sample_index {time at} {
    if {[llength $time] == 0 || $at < [lindex $time 0] || $at > [lindex $time end]} {
        error "measure: time $at lies outside the samples"
    }
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $time $middle] <= $at} { set low $middle } else { set high [expr {$middle - 1}] }
    }
    return $low
}

# Fail unless edges are times in order
proc measure::check_order {edges what} {
    variable number
    set previous {}
    foreach edge $edges {
        if {![regexp $number $edge]} { error "measure: $what holds '$edge', not a time" }
        if {$previous ne "" && $edge < $previous} { error "measure: $what are not in time order" }
        set previous $edge
    }
}

# Edges after from and at or before to
proc measure::count_between {edges from to} {
    if {$to < $from} { error "measure: count window ends before it starts" }
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} { incr count }
    }
    return $count
}

# Edges at or before a time, which is the index from 1 of the edge it follows
proc measure::edge_index {edges time} {
    if {[llength $edges] == 0 || $time < [lindex $edges 0]} { return 0 }
    if {$time >= [lindex $edges end]} { return [llength $edges] }
    return [expr {[sample_index $edges $time] + 1}]
}

# Time from the last clock edge at or before an edge
proc measure::edge_delay {clock edge} {
    set index [edge_index $clock $edge]
    if {$index == 0} { error "measure: no clock edge before $edge" }
    return [expr {$edge - [lindex $clock [expr {$index - 1}]]}]
}

# Divided-clock periods of the wrong length
#
# ratios holds the expected count of clock edges for each period that starts at
# a divided-clock edge. A missing or an extra period is an error too.
proc measure::period_errors {clock divided ratios} {
    if {[llength $clock] < 2} { error "measure: fewer than two clock edges" }
    check_order $clock "clock edges"
    check_order $divided "divided-clock edges"
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} { error "measure: ratio '$ratio' is not a count" }
    }
    if {[llength $ratios] == 0} { error "measure: no period to check" }

    set errors 0
    set index 0
    foreach ratio $ratios {
        if {$index + 1 >= [llength $divided]} {
            incr errors
        } elseif {[count_between $clock [lindex $divided $index] [lindex $divided $index+1]] != $ratio} {
            incr errors
        }
        incr index
    }
    incr errors [expr {max(0, [llength $divided] - [llength $ratios] - 1)}]
    return $errors
}

# High time of each period between successive rising edges
proc measure::high_times {rises falls} {
    if {[llength $rises] < 2} { error "measure: fewer than two rising edges for a high time" }
    check_order $rises "rising edges"
    check_order $falls "falling edges"
    set times {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lindex $falls [edge_index $falls $rise]]
        if {$fall eq "" || $fall > $next} { error "measure: no falling edge between $rise and $next" }
        lappend times [expr {$fall - $rise}]
    }
    return $times
}

# Widths of the high and the low pulses
proc measure::pulse_widths {rises falls} {
    check_order $rises "rising edges"
    check_order $falls "falling edges"
    set widths {}
    foreach {starts ends} [list $rises $falls $falls $rises] {
        foreach start $starts {
            set index [edge_index $ends $start]
            if {$index < [llength $ends]} {
                lappend widths [expr {[lindex $ends $index] - $start}]
            }
        }
    }
    if {[llength $widths] == 0} { error "measure: no whole pulse" }
    return $widths
}

# Pulses, high or low, shorter than a limit
proc measure::runts {rises falls limit} {
    set count 0
    foreach width [pulse_widths $rises $falls] {
        if {$width < $limit} { incr count }
    }
    return $count
}

# Shortest pulse, high or low
proc measure::shortest_pulse {rises falls} {
    return [tcl::mathfunc::min {*}[pulse_widths $rises $falls]]
}

# Fail unless a window holds a first and a last clock edge index
proc measure::check_window {window} {
    lassign $window first last
    if {[llength $window] != 2 || ![string is integer -strict $first] || ![string is integer -strict $last]} {
        error "measure: window '$window' is not a first and a last edge index"
    }
    if {$last < $first} { error "measure: window '$window' ends before it starts" }
}

# Whether a clock edge index lies in any window
proc measure::inside {windows index} {
    foreach window $windows {
        check_window $window
        lassign $window first last
        if {$index >= $first && $index <= $last} { return 1 }
    }
    return 0
}

# Edges that follow a clock edge outside every window
proc measure::edges_outside {clock windows edges} {
    if {[llength $clock] == 0} { error "measure: no clock edge" }
    check_order $clock "clock edges"
    set count 0
    foreach edge $edges {
        if {![inside $windows [edge_index $clock $edge]]} { incr count }
    }
    return $count
}

# Clock edges in the windows that no rising edge follows
proc measure::missing_pulses {clock windows rises} {
    if {[llength $clock] == 0} { error "measure: no clock edge" }
    check_order $clock "clock edges"
    set pulses [lmap rise $rises { edge_index $clock $rise }]
    set missing 0
    foreach window $windows {
        check_window $window
        lassign $window first last
        for {set index $first} {$index <= $last} {incr index} {
            if {$index ni $pulses} { incr missing }
        }
    }
    return $missing
}

# Mean transition time between two levels of the edges that start in a window
proc measure::transition {time values low high direction from to} {
    if {$high <= $low} { error "measure: transition levels $low and $high are not in order" }
    if {$to < $from} { error "measure: transition window ends before it starts" }
    if {$direction eq "rise"} {
        set starts [crossings $time $values $low rise]
        set ends [crossings $time $values $high rise]
    } else {
        set starts [crossings $time $values $high $direction]
        set ends [crossings $time $values $low $direction]
    }
    set times {}
    foreach begin $starts {
        if {$begin < $from || $begin > $to} continue
        set index [edge_index $ends $begin]
        if {$index < [llength $ends]} { lappend times [expr {[lindex $ends $index] - $begin}] }
    }
    if {[llength $times] == 0} { error "measure: no $direction edge in the window" }
    return [mean $times]
}

# Corrections of the wrong sign against the phase error
#
# Each cycle is {code fine}: the TDC code that the logic read and the fine code
# that it set from it. The correction is the fine code less the code held before
# release. Only codes at least margin steps from 8 count, where the proportional
# path outweighs the half code that the preset may be off.
proc measure::sign_errors {cycles held {margin 2}} {
    variable number
    if {[llength $cycles] == 0} { error "measure: no cycle to check the sign of" }
    if {![regexp $number $held]} { error "measure: held code '$held' is not a number" }
    set errors 0
    set judged 0
    foreach cycle $cycles {
        if {[llength $cycle] != 2} { error "measure: cycle '$cycle' is not a code and a fine code" }
        lassign $cycle code fine
        if {![string is integer -strict $code] || $code < 0 || $code > 16} {
            error "measure: TDC code '$code' is not 0 to 16"
        }
        if {![regexp $number $fine]} { error "measure: fine code '$fine' is not a number" }
        set phase_error [expr {8 - $code}]
        if {abs($phase_error) < $margin} continue
        incr judged
        if {($fine - $held) * $phase_error < 0} { incr errors }
    }
    return [list $errors $judged]
}

# RMS difference of two edge-error trajectories, in percent of the step
#
# Both lists start at the first edge after the first correction, and the
# window covers that many edges of each.
proc measure::agreement_pct {model transistor step {window 12}} {
    variable number
    if {![regexp $number $step] || $step == 0} { error "measure: step '$step' is not a non-zero number" }
    foreach list [list $model $transistor] what {model transistor} {
        if {[llength $list] < $window} {
            error "measure: [llength $list] $what edge errors, fewer than the window of $window"
        }
        foreach value [lrange $list 0 [expr {$window - 1}]] {
            if {![regexp $number $value]} { error "measure: $what edge error '$value' is not a number" }
        }
    }
    set sum 0.0
    foreach a [lrange $model 0 [expr {$window - 1}]] b [lrange $transistor 0 [expr {$window - 1}]] {
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    return [expr {100.0 * sqrt($sum / $window) / abs($step)}]
}
