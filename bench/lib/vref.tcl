# Reference and bias measurements

namespace eval vref {}

# Time from an edge until a waveform stays within a tolerance of its final value
#
# tolerance is a fraction of the final value. A waveform that never leaves the
# band after the edge settles at once and gives 0.
proc vref::settle {time values final edge tolerance} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "vref: waveform of [llength $time] times and [llength $values] values"
    }
    if {$final == 0 || $tolerance <= 0} { error "vref: settling to $tolerance of $final is undefined" }
    if {$edge < [lindex $time 0] || $edge >= [lindex $time end]} {
        error "vref: edge at $edge s lies outside the waveform"
    }
    set last $edge
    foreach t $time v $values {
        if {$t > $edge && abs($v - $final) > $tolerance * abs($final)} { set last $t }
    }
    if {$last >= [lindex $time end]} { error "vref: the waveform had not settled by its end" }
    return [expr {$last - $edge}]
}

# Density of a noise table at one frequency, which the sweep must hold
proc vref::density_at {result frequency} {
    foreach f [dict get $result frequency] d [dict get $result total] {
        if {abs($f / $frequency - 1.0) < 1e-6} { return $d }
    }
    error "vref: the noise sweep has no point at [format %g $frequency] Hz"
}

# Drop across the filter resistor with the comparator's gate current scaled
#
# drop is the measured drop in V, load the comparator's share of the current
# into the filtered node in A, resistance the filter resistor in Ohm.
proc vref::scaled_drop {drop load resistance scale} {
    foreach value [list $drop $load $resistance $scale] {
        if {![string is double -strict $value]} { error "vref: '$value' is not a number" }
    }
    if {$resistance <= 0 || $scale < 1} { error "vref: resistance $resistance or scale $scale out of range" }
    return [expr {$drop + ($scale - 1) * $load * $resistance}]
}

# Value without shunts from runs with shunts of R and R/2
#
# A shunt's current is linear in its conductance, so the value at no shunt
# is 2 a - b, with a taken at R and b at R/2.
proc vref::no_shunt {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value]} { error "vref: '$value' is not a number" }
    }
    return [expr {2.0 * $a - $b}]
}
