# Noise of the charging current

source [file join [file dirname [info script]] dco.tcl]

namespace eval noise {
    # Drain level of the held DAC output, as in the DNL bench
    variable drain 0.45

    # Contributor groups by instance path, first match wins
    variable groups {
        filter    {*.xbias.rf* *.xbias.cf* *.xbias.cref* *.xbias.nbyp* *.xbias.nbyref* *.xidac.rff* *.xidac.nfby*}
        ota       {*.xbias.ntail *.xbias.nts *.xbias.nia *.xbias.nib *.xbias.nma *.xbias.nmb *.xbias.nofa}
        rb        {*.xbias.rb*}
        mirror    {*.xbias.nmb1*}
        ladder    {*.xbias.rtop *.xbias.rbot *.xbias.nls}
        fine_bias {*.xidac.nfb*}
        dac       {*.xidac.*}
        load      {*.xddlc.* *.xcore.*}
        other     {*}
    }
}

# Deck of vref_bias feeding the idac at one code, with IOUT held
#
# Vout holds IOUT, and the noiseless Hsense turns its current into a voltage,
# so the output density in V/rtHz is the current density in A/rtHz.
proc noise::idac_body {corner band fine {cells {idac vref_bias}}} {
    variable drain
    if {![string is integer -strict $band] || ![string is integer -strict $fine]
        || $band < 0 || $band > 31 || $fine < 0 || $fine > 1023} {
        error "noise: code $band/$fine is out of range"
    }
    set lines [list [spice::netlist_include $cells] "Vdd vdd 0 {vdd} ac 1" \
        "Xbias vdd vref vbp vdd 0 vref_bias"]
    set pins {}
    for {set k 4} {$k >= 0} {incr k -1} {
        lappend lines "Vband$k band$k 0 [expr {($band >> $k) & 1 ? "{vdd}" : 0}]"
        lappend pins band$k
    }
    for {set k 9} {$k >= 0} {incr k -1} {
        lappend lines "Vfine$k fine$k 0 [expr {($fine >> $k) & 1 ? "{vdd}" : 0}]"
        lappend pins fine$k
    }
    lappend lines "Xidac [join $pins] vbp iout vdd 0 idac" "Vout iout 0 $drain"
    return [join $lines \n]
}

# Deck of idac_body with VREF loaded by the comparator as in the DCO
#
# The comparator's own noise is counted apart, so only its coupling into VREF
# shows here. Both capacitor nodes are held low, where the operating point
# converges without a nodeset.
proc noise::threshold_body {corner band fine} {
    set lines [list [idac_body $corner $band $fine {idac vref_bias ddlc dco_core}] \
        "Ven en 0 {vdd}" "Vv1 v1 0 0" "Vv2 v2 0 0" \
        "Xddlc v1 v2 vref s r en vbp vdd 0 ddlc" \
        "Xcore core_iout s r en ck v1 v2 vdd 0 dco_core" "Vcore core_iout 0 {0.6 * vdd}"]
    return [join $lines \n]
}

# DC current in Vout and the level of VREF of a body
proc noise::operating_point {dir name corner body} {
    set deck [join [list "* Operating point, $name" [spice::header $corner] $body ".options @SETTINGS@" \
        ".control" "op" "let output_current = i(vout)" "let reference_level = v(vref)" \
        "print output_current reference_level" "echo analysis_done" ".endc" ".end"] \n]
    file mkdir $dir
    set values [spice::values [dco::run_deck $dir ${name}_op.sp {set deck}]]
    foreach key {output_current reference_level} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "noise: the operating point of $name printed no $key"
        }
    }
    set current [dict get $values output_current]
    set level [dict get $values reference_level]
    if {$current == 0 || $level <= 0} { error "noise: $name holds [format %g $current] A at VREF [format %g $level] V" }
    return [dict create current $current vref $level]
}

# Relative frequency noise of a DCO whose current and threshold share noise
#
# The period is 2 C VREF / I + Td, so df/f = (1 - Td f) (dI/I - dVREF/VREF).
# A noiseless B source forms that sum from the held current and V(VREF),
# weighted from the operating point. Returns the sweeps' results as analyse
# does, each in 1/rtHz, with vref added.
proc noise::relative_analyse {dir name corner body factor sweeps} {
    if {![string is double -strict $factor] || $factor <= 0 || $factor > 1} {
        error "noise: delay factor '$factor' is not in (0, 1]"
    }
    set point [operating_point $dir $name $corner $body]
    set current [dict get $point current]
    set level [dict get $point vref]
    set combine [format "Brel rel 0 v = %.9e * v(sense) - %.9e * v(vref)" \
        [expr {$factor / $current}] [expr {$factor / $level}]]
    set results {}
    foreach result [analyse $dir $name $corner "$body\n$combine" $sweeps rel] {
        if {abs([dict get $result current] / $current - 1.0) > 1e-4} {
            error "noise: $name moved from its operating point between runs"
        }
        dict set result vref $level
        lappend results $result
    }
    return $results
}

# Relative frequency noise of the DCO at one code, VREF's threshold included
#
# Returns {f1 d1 f2 d2 ...}, each density df/f in 1/rtHz.
proc noise::frequency_noise {dir corner band fine factor frequencies} {
    if {[llength $frequencies] == 0} { error "noise: no frequency asked" }
    set sweeps [grid_sweeps $frequencies]
    set results [relative_analyse $dir frequency $corner [threshold_body $corner $band $fine] $factor $sweeps]
    return [grid_pairs $frequencies $results]
}

# Spectrum of the relative frequency noise, with groups and flicker share
proc noise::frequency_spectrum {dir corner band fine factor {start 1e3} {stop 1e9} {points 10}} {
    set result [lindex [relative_analyse $dir frequency_spectrum $corner [threshold_body $corner $band $fine] \
        $factor [list [list dec $points $start $stop]]] 0]
    return [spectrum_parts $result]
}

# Write and run a noise deck, one analysis for each sweep
#
# body holds the circuit, with an input source Vdd that has an AC value and
# the held output Vout. Each sweep is an ngspice noise sweep such as
# {dec 10 1e3 1e9}. Returns a list with one dict a sweep: frequency, total,
# flicker and one density list for each device (devices), in A/rtHz at the
# default output node sense, and the DC output current (current) in A.
proc noise::analyse {dir name corner body sweeps {output sense}} {
    if {![regexp {^\w+$} $output]} { error "noise: output node '$output' is not a node name" }
    set lines [list "* Output noise current, $name" [spice::header $corner] $body \
        "Hsense sense 0 Vout 1" ".options @SETTINGS@" ".control" "set wr_vecnames" "set wr_singlescale" \
        "op" "let output_current = i(vout)" "print output_current"]

    # A sweep of more than one point adds an integrated plot after its spectra
    set index 0
    set plot 1
    foreach sweep $sweeps {
        lassign $sweep kind points start stop
        if {[llength $sweep] != 4 || $kind ni {dec lin oct} || ![string is integer -strict $points]
            || ![string is double -strict $start] || ![string is double -strict $stop]
            || $points < 1 || $start <= 0 || $stop < $start} {
            error "noise: sweep '$sweep' is not {dec|lin|oct points start stop}"
        }
        lappend lines "noise v($output) vdd $sweep 1" "setplot noise$plot" "wrdata ${name}_$index.txt all"
        incr plot [expr {$start == $stop ? 1 : 2}]
        incr index
    }
    lappend lines "echo analysis_done" ".endc" ".end"
    set deck [join $lines \n]

    file mkdir $dir
    foreach file [glob -nocomplain -directory $dir ${name}_*.txt] { file delete $file }
    set log [dco::run_deck $dir $name.sp {set deck}]
    set values [spice::values $log]
    if {![dict exists $values output_current]} { error "noise: $name printed no output current" }
    set results {}
    set index 0
    foreach sweep $sweeps {
        lassign $sweep kind points start stop
        set result [read_table [file join $dir ${name}_$index.txt]]
        dict set result current [dict get $values output_current]
        foreach f [dict get $result frequency] {
            if {$f < $start * (1 - 1e-9) || $f > $stop * (1 + 1e-9)} {
                error "noise: table $index holds $f Hz, outside its sweep '$sweep'"
            }
        }
        lappend results $result
        incr index
    }
    return $results
}

# Read one wrdata table of a noise plot
proc noise::read_table {path} {
    if {![file exists $path]} { error "noise: no noise table $path, the analysis did not finish" }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[lindex $names 0] ne "frequency" || "onoise_spectrum" ni $names} {
        error "noise: $path is not a noise table"
    }
    set columns [lrepeat [llength $names] {}]
    set count 0
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $names]} {
            error "noise: $path row [expr {$count + 1}] has [llength $fields] fields, not [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} { error "noise: $path holds '$field', not a number" }
            lset columns $index [concat [lindex $columns $index] [list $field]]
            incr index
        }
        incr count
    }
    if {$count == 0} { error "noise: $path holds no frequency" }
    set frequency [lindex $columns 0]
    set result [dict create frequency $frequency \
        total [lindex $columns [lsearch -exact $names onoise_spectrum]]]

    # Keep the device totals, and add up the flicker sources apart
    set devices [dict create]
    foreach name $names column $columns {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set devices [string range $name 7 end] $column
        }
    }
    set flicker [lrepeat $count 0.0]
    foreach name $names column $columns {
        if {![regexp {^onoise_(.*)_([^_.]+)$} $name -> owner source] || ![dict exists $devices $owner]} continue
        if {$source eq "1overf"} {
            set sum {}
            foreach power $flicker density $column { lappend sum [expr {$power + $density * $density}] }
            set flicker $sum
        }
        dict unset devices "${owner}_$source"
    }
    set flicker_density {}
    foreach power $flicker { lappend flicker_density [expr {sqrt($power)}] }
    dict set result flicker $flicker_density
    dict set result devices $devices
    return $result
}

# One noise sweep of a single point at each frequency
proc noise::point_sweeps {frequencies} {
    set sweeps {}
    foreach f $frequencies {
        if {![string is double -strict $f] || $f <= 0} { error "noise: frequency '$f' is not a positive number" }
        lappend sweeps [list lin 1 $f $f]
    }
    return $sweeps
}

# Sweeps that cover the frequencies asked
#
# Frequencies on a logarithmic grid with a whole number of points a decade
# are run as one decade sweep. Each noise analysis solves its own operating
# point and writes its own table, so the 61 single points of the jitter
# estimate took about 20 times as long as one sweep over them. Any other set
# of frequencies is run one point a sweep.
proc noise::grid_sweeps {frequencies} {
    set sweeps [point_sweeps $frequencies]
    if {[llength $frequencies] < 2} { return $sweeps }
    set start [lindex $frequencies 0]
    set stop [lindex $frequencies end]
    if {$stop <= $start} { return $sweeps }
    set points [expr {([llength $frequencies] - 1) / log10($stop / $start)}]
    if {abs($points - round($points)) > 1e-6 || round($points) < 1} { return $sweeps }
    set points [expr {round($points)}]
    set k 0
    foreach f $frequencies {
        if {abs($f / ($start * pow(10, double($k) / $points)) - 1.0) > 1e-9} { return $sweeps }
        incr k
    }
    return [list [list dec $points $start $stop]]
}

# Densities of the frequencies asked as {f1 d1 f2 d2 ...}, from the sweeps'
# results, each frequency found within 1e-6 in one of them
proc noise::grid_pairs {frequencies results} {
    set rows {}
    foreach result $results {
        check_sum $result
        foreach f [dict get $result frequency] total [dict get $result total] { lappend rows [list $f $total] }
    }
    set pairs {}
    foreach f $frequencies {
        set found ""
        foreach row $rows {
            if {abs([lindex $row 0] / $f - 1.0) <= 1e-6} { set found [lindex $row 1]; break }
        }
        if {$found eq ""} { error "noise: asked for $f Hz, which no analysis ran" }
        lappend pairs $f $found
    }
    return $pairs
}

# Densities of point sweeps as {f1 d1 f2 d2 ...}, each checked against its frequency
proc noise::point_pairs {frequencies results} {
    set pairs {}
    foreach f $frequencies result $results {
        check_sum $result
        set got [lindex [dict get $result frequency] 0]
        if {abs($got / $f - 1.0) > 1e-6} { error "noise: asked for $f Hz, the analysis ran at $got Hz" }
        lappend pairs $f [lindex [dict get $result total] 0]
    }
    return $pairs
}

# Root-sum-square of the device densities in each contributor group
proc noise::by_group {result} {
    variable groups
    set sums [dict create]
    foreach {group patterns} $groups {
        dict set sums $group [lrepeat [llength [dict get $result frequency]] 0.0]
    }
    dict for {device densities} [dict get $result devices] {
        foreach {group patterns} $groups {
            set hit 0
            foreach pattern $patterns {
                if {[string match -nocase $pattern $device]} { set hit 1; break }
            }
            if {!$hit} continue
            set sum {}
            foreach power [dict get $sums $group] density $densities {
                lappend sum [expr {$power + $density * $density}]
            }
            dict set sums $group $sum
            break
        }
    }
    set result [dict create]
    dict for {group powers} $sums {
        set densities {}
        foreach power $powers { lappend densities [expr {sqrt($power)}] }
        dict set result $group $densities
    }
    return $result
}

# Check that the device densities add up to the total
proc noise::check_sum {result} {
    set powers [lrepeat [llength [dict get $result frequency]] 0.0]
    dict for {device densities} [dict get $result devices] {
        set sum {}
        foreach power $powers density $densities { lappend sum [expr {$power + $density * $density}] }
        set powers $sum
    }
    foreach f [dict get $result frequency] total [dict get $result total] power $powers {
        if {$total <= 0 || abs(sqrt($power) / $total - 1.0) > 0.01} {
            error "noise: devices add up to [format %.4g [expr {sqrt($power)}]] at [format %g $f] Hz, not the total [format %.4g $total]"
        }
    }
}

# Output noise current density of the idac at IOUT, fed by vref_bias
#
# Returns {f1 d1 f2 d2 ...}, each density in A/rtHz at the frequency asked.
proc noise::charging_current {dir corner band fine frequencies} {
    if {[llength $frequencies] == 0} { error "noise: no frequency asked" }
    set sweeps [point_sweeps $frequencies]
    set results [analyse $dir charging $corner [idac_body $corner $band $fine] $sweeps]
    return [point_pairs $frequencies $results]
}

# Spectrum of the charging current's noise, with groups and flicker share
#
# Returns a dict: frequency, total, flicker and white (densities in A/rtHz),
# and groups, a dict of group to densities.
proc noise::charging_spectrum {dir corner band fine {start 1e3} {stop 1e9} {points 10}} {
    set result [lindex [analyse $dir spectrum $corner [idac_body $corner $band $fine] \
        [list [list dec $points $start $stop]]] 0]
    return [spectrum_parts $result]
}

# Add white share and groups to one sweep's result, dropping the devices
proc noise::spectrum_parts {result} {
    check_sum $result
    set white {}
    foreach total [dict get $result total] flicker [dict get $result flicker] {
        lappend white [expr {sqrt(max(0.0, $total * $total - $flicker * $flicker))}]
    }
    dict set result white $white
    dict set result groups [by_group $result]
    dict unset result devices
    return $result
}

# Highest frequency at which the flicker share is at least the white share,
# interpolated on log axes; empty when flicker never reaches the white share
proc noise::flicker_corner {frequency flicker white} {
    if {[llength $frequency] < 2 || [llength $flicker] != [llength $frequency]
        || [llength $white] != [llength $frequency]} {
        error "noise: spectra of unequal or too short length"
    }
    set corner ""
    set previous ""
    foreach f $frequency a $flicker b $white {
        if {$a <= 0 || $b <= 0} { error "noise: a density at [format %g $f] Hz is not positive" }
        set ratio [expr {log($a / $b)}]
        if {$previous ne ""} {
            lassign $previous f0 r0
            if {$r0 >= 0 && $ratio < 0} {
                set corner [expr {exp(log($f0) + (log($f) - log($f0)) * $r0 / ($r0 - $ratio))}]
            }
        }
        set previous [list $f $ratio]
    }
    return $corner
}

# Rms time jitter of the DCO from its charging current's noise, through the
# loop's high-pass
#
# pairs is {f1 d1 f2 d2 ...} in Hz and A/rtHz, interpolated on log axes.
# The DCO's frequency follows I, so a relative current density d/I is a
# relative frequency density, and the phase in seconds is its integral. The
# loop samples at the reference and corrects with a proportional and an
# integral gain (each per cycle, loop gain included) after a delay of whole
# cycles. Returns seconds rms from start to stop.
proc noise::loop_jitter {pairs current proportional integral reference delay start stop {points 2000}} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} { error "noise: spectrum '$pairs' is not {f d ...} of two or more points" }
    if {$current <= 0 || $reference <= 0 || $start <= 0 || $stop <= $start} {
        error "noise: current, reference and band must be positive and in order"
    }
    set frequencies {}
    set logs {}
    foreach {f d} $pairs {
        if {![string is double -strict $f] || ![string is double -strict $d] || $f <= 0 || $d <= 0} {
            error "noise: '$f $d' is not a positive frequency and density"
        }
        if {[llength $frequencies] && $f <= [lindex $frequencies end]} { error "noise: frequencies are not rising" }
        lappend frequencies $f
        lappend logs [list [expr {log($f)}] [expr {log($d)}]]
    }
    if {$start < [lindex $frequencies 0] * (1 - 1e-9) || $stop > [lindex $frequencies end] * (1 + 1e-9)} {
        error "noise: band $start to $stop Hz is outside the spectrum"
    }

    set pi [expr {acos(-1.0)}]
    set sum 0.0
    set previous ""
    set segment 0
    for {set k 0} {$k <= $points} {incr k} {
        set f [expr {$start * pow($stop / $start, double($k) / $points)}]

        # Interpolate the density
        set x [expr {log($f)}]
        while {$segment < [llength $logs] - 2 && $x > [lindex $logs [expr {$segment + 1}] 0]} { incr segment }
        lassign [lindex $logs $segment] x0 y0
        lassign [lindex $logs [expr {$segment + 1}]] x1 y1
        set density [expr {exp($y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0))}]

        # Loop gain at z = exp(j w T): (Kp + Ki / (1 - 1/z)) z^-delay / (1 - 1/z)
        set w [expr {2 * $pi * $f / $reference}]
        set ar [expr {1 - cos($w)}]
        set ai [expr {sin($w)}]
        set a2 [expr {$ar * $ar + $ai * $ai}]
        set cr [expr {$proportional + $integral * $ar / $a2}]
        set ci [expr {-$integral * $ai / $a2}]
        set dr [expr {cos($delay * $w)}]
        set di [expr {-sin($delay * $w)}]
        set nr [expr {$cr * $dr - $ci * $di}]
        set ni [expr {$cr * $di + $ci * $dr}]
        set lr [expr {($nr * $ar + $ni * $ai) / $a2}]
        set li [expr {($ni * $ar - $nr * $ai) / $a2}]
        set high_pass [expr {1.0 / ((1 + $lr) * (1 + $lr) + $li * $li)}]

        set value [expr {pow($density / $current / (2 * $pi * $f), 2) * $high_pass}]
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($f - $f0)}]
        }
        set previous [list $f $value]
    }
    return [expr {sqrt($sum)}]
}
