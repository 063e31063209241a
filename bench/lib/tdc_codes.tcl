# TDC code widths

namespace eval tdc_codes {}

# Code of one sampled word, most significant bit first
proc tdc_codes::code {word {length 16}} {
    if {[string length $word] != $length || ![regexp {^[01]+$} $word]} {
        error "tdc_codes: word '$word' is not $length bits of 0 and 1"
    }
    if {![regexp {^0*1*$} $word]} {
        error "tdc_codes: word $word is not a thermometer code"
    }
    return [regexp -all 1 $word]
}

# Widths of codes first to last from {lead code} pairs, lead in ps
#
# Each boundary is placed midway between the last lead below it and the first
# lead above it, so the codes first - 1 and last + 1 must both be read. The
# mean width over the codes is taken as tau, and each width is also given as
# a share of it. Returns a dict of tau, widths (code to ps), max_pct, min_pct,
# widest and narrowest.
proc tdc_codes::widths {points first last} {
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $last < $first} {
        error "tdc_codes: codes '$first' to '$last' are not a range"
    }

    # Check the pairs
    set rows {}
    foreach point $points {
        if {[llength $point] != 2} { error "tdc_codes: point '$point' is not a lead and a code" }
        lassign $point lead code
        if {![string is double -strict $lead]} { error "tdc_codes: lead '$lead' is not a number" }
        if {![string is integer -strict $code] || $code < 0} { error "tdc_codes: code '$code' is not a count" }
        lappend rows [list $lead $code]
    }
    set rows [lsort -real -index 0 $rows]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] lead_before code_before
        lassign [lindex $rows $k] lead code
        if {$lead == $lead_before} { error "tdc_codes: lead $lead is read twice" }
        if {$code < $code_before} {
            error "tdc_codes: the code falls from $code_before to $code as the lead rises from $lead_before to $lead ps"
        }
    }

    # Place the boundaries from first to last + 1
    set boundaries [dict create]
    for {set j $first} {$j <= $last + 1} {incr j} {
        set below {}
        set above {}
        foreach row $rows {
            lassign $row lead code
            if {$code < $j} { set below $lead } elseif {$above eq ""} { set above $lead }
        }
        if {$below eq "" || $above eq ""} {
            error "tdc_codes: the boundary below code $j lies outside the sweep"
        }
        dict set boundaries $j [expr {($below + $above) / 2.0}]
    }

    # Widths against their mean
    set widths [dict create]
    for {set k $first} {$k <= $last} {incr k} {
        dict set widths $k [expr {[dict get $boundaries [expr {$k + 1}]] - [dict get $boundaries $k]}]
    }
    set tau [expr {([dict get $boundaries [expr {$last + 1}]] - [dict get $boundaries $first]) / ($last - $first + 1)}]
    if {$tau <= 0} { error "tdc_codes: the codes have no width" }
    set widest $first
    set narrowest $first
    dict for {k width} $widths {
        if {$width > [dict get $widths $widest]} { set widest $k }
        if {$width < [dict get $widths $narrowest]} { set narrowest $k }
    }
    return [dict create tau $tau widths $widths widest $widest narrowest $narrowest \
        max_pct [expr {100.0 * [dict get $widths $widest] / $tau}] \
        min_pct [expr {100.0 * [dict get $widths $narrowest] / $tau}]]
}

# Read {lead code} pairs from a table of lead in ps and code, one pair a line
proc tdc_codes::read_points {path} {
    if {![file exists $path]} { error "tdc_codes: no table $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { error "tdc_codes: $path line $line_number has [llength $fields] fields, not 2" }
        lappend points $fields
    }
    if {[llength $points] == 0} { error "tdc_codes: $path holds no points" }
    return $points
}

# Leads in whole ps that take in codes 3 to 13, from a single DIV edge
#
# low_tap and high_tap are the delays from DIV to the taps that decide codes 4
# and 13 (LINE5 and LINE14), and sample_delay the delay from CKREF to SAMPLE,
# all in ps. A tap is read as passed when it crosses about one stage ahead of
# SAMPLE, and the window keeps a third of a stage to spare at either end.
proc tdc_codes::window {stage sample_delay low_tap high_tap} {
    foreach name {stage sample_delay low_tap high_tap} {
        if {![string is double -strict [set $name]]} { error "tdc_codes: $name '[set $name]' is not a number" }
    }
    if {$stage <= 0} { error "tdc_codes: stage delay $stage ps is not positive" }
    if {$high_tap <= $low_tap} {
        error "tdc_codes: the tap of code 13 ($high_tap ps) does not follow the tap of code 4 ($low_tap ps)"
    }
    set first [expr {int(floor($low_tap - $sample_delay + 2 * $stage / 3.0))}]
    set last [expr {int(ceil($high_tap - $sample_delay + 4 * $stage / 3.0))}]
    return [list $first $last]
}

# Reference and DIV edges of a sweep, in ps from the first CKREF edge
#
# CKREF stays high for six stages past SAMPLE, which lets the samplers resolve
# and the retime flops take the bits. Each DIV edge comes eight stages after
# SAMPLE has fallen, because the pass gates kick the taps as they reopen and
# an edge that runs into that kick moves the late codes by up to 0.9 ps. The
# REF_IN edges of 100 ps set the least high time and the shortest cycle. DIV
# falls two stages after SAMPLE rises. Returns a dict of high, edges (one
# CKREF edge per lead and one more to read the last code), rises and falls
# (DIV, one per lead).
proc tdc_codes::cycles {leads stage sample_delay ref_edge} {
    foreach name {stage sample_delay ref_edge} {
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            error "tdc_codes: $name '[set $name]' is not a positive number"
        }
    }
    if {[llength $leads] == 0} { error "tdc_codes: no leads to place" }
    foreach lead $leads {
        if {![string is double -strict $lead]} { error "tdc_codes: lead '$lead' is not a number" }
    }
    set high [expr {max($sample_delay + 6 * $stage, $ref_edge + 10)}]
    set gap [expr {$high + $sample_delay + 8 * $stage}]
    set shortest [expr {$high + $ref_edge + 20}]

    set edges {}
    set rises {}
    set falls {}
    set edge 0.0
    foreach lead $leads {
        if {[llength $edges]} { set edge [expr {$edge + max($gap + $lead, $shortest)}] }
        lappend edges $edge
        lappend rises [expr {$edge - $lead}]
        lappend falls [expr {$edge + $sample_delay + 2 * $stage}]
    }
    lappend edges [expr {$edge + $shortest}]
    return [dict create high $high edges $edges rises $rises falls $falls]
}
