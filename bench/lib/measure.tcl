# Waveform measurements for Lawtick benches

namespace eval measure {}

# Read a table written by ngspice's wrdata
#
# wrdata writes a time column before every vector, so a file of k vectors has
# 2k numbers a row. Returns a dict with the key time and one key per name.
proc measure::read_wrdata {path names} {
    if {![file exists $path]} { error "measure: no waveform file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set columns [expr {2 * [llength $names]}]
    set time {}
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path row $row has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "measure: $path row $row holds '$field', not a number"
            }
        }
        lappend time [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend data $name [lindex $fields $index]
            incr index 2
        }
    }
    if {$row < 2} { error "measure: $path holds fewer than two rows" }
    dict set data time $time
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
