#!/usr/bin/env tclsh
# Frequency noise of the charging current and VREF

source [file join [file dirname [info script]] lib noise.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set dir [spice::run_dir bias_noise $corner]

# Codes nearest 3.0 GHz and Td there, from the DCO bench with the CK latch (doc/dco.md)
set codes {tt {12 462 59.2e-12} ss {21 479 93.7e-12} ff {6 478 36.0e-12}}
if {![dict exists $codes $corner]} {
    puts stderr "bias_noise: no 3.0 GHz code for corner $corner"
    exit 1
}
lassign [dict get $codes $corner] band fine td
set factor [expr {1.0 - $td * 3.0e9}]
set frequencies {1e4 1e5 1e6 1e7 1e8}

# Loop gains per reference cycle and the band of the jitter integral
set proportional 0.14
set integral 1.5e-3
set reference 250e6
set delay 1
set low 1e4
set high 125e6
puts [format "bias_noise: corner %s, band %d, fine %d, IOUT held at %s V, 1 - Td f = %.3f, run folder %s" \
    $corner $band $fine $noise::drain $factor $dir]

# Current alone at the frequencies asked
puts "bias_noise: charging current alone"
if {[catch {noise::charging_current [file join $dir current] $corner $band $fine $frequencies} alone]} {
    puts stderr "bias_noise: $alone"
    exit 1
}

# Current and threshold together, points and spectrum
puts "bias_noise: current and VREF's threshold together"
if {[catch {noise::frequency_noise [file join $dir points] $corner $band $fine $factor $frequencies} pairs]} {
    puts stderr "bias_noise: $pairs"
    exit 1
}
if {[catch {noise::frequency_spectrum [file join $dir spectrum] $corner $band $fine $factor 1e3 1e9 20} spectrum]} {
    puts stderr "bias_noise: $spectrum"
    exit 1
}
set sweep [dict get $spectrum frequency]
set current [dict get $spectrum current]
puts [format "current_ua = %.3f" [expr {$current * 1e6}]]
puts [format "vref_mv = %.2f" [expr {[dict get $spectrum vref] * 1e3}]]
puts [format "delay_factor = %.4f" $factor]

foreach {f density} $pairs {-> current_density} $alone {
    set label [format %g $f]
    puts [format "current_density_%s_pa = %.3f" $label [expr {$current_density * 1e12}]]
    puts [format "relative_%s = %.4g" $label $density]

    # Find the sweep point at the same frequency
    set index -1
    for {set k 0} {$k < [llength $sweep]} {incr k} {
        if {abs([lindex $sweep $k] / $f - 1.0) < 1e-3} { set index $k; break }
    }
    if {$index < 0} {
        puts stderr "bias_noise: the sweep has no point at $label Hz"
        exit 1
    }
    set total [lindex [dict get $spectrum total] $index]
    if {abs($total / $density - 1.0) > 0.01} {
        puts stderr "bias_noise: sweep and point runs disagree at $label Hz"
        exit 1
    }
    set line "bias_noise: $label Hz:"
    dict for {group densities} [dict get $spectrum groups] {
        append line [format " %s %.3g" $group [lindex $densities $index]]
    }
    puts "$line /rtHz"
}

# Flicker corner of the whole output
set corner_hz [noise::flicker_corner $sweep [dict get $spectrum flicker] [dict get $spectrum white]]
if {$corner_hz eq ""} {
    puts "bias_noise: flicker stays below the white noise over the sweep"
} else {
    puts [format "flicker_corner_khz = %.1f" [expr {$corner_hz / 1e3}]]
}

# Integrate through the loop's high-pass, whole and by group
set whole {}
foreach f $sweep d [dict get $spectrum total] { lappend whole $f $d }
set jitter [noise::loop_jitter $whole 1.0 $proportional $integral $reference $delay $low $high]
puts [format "loop_jitter_ps = %.3f" [expr {$jitter * 1e12}]]
dict for {group densities} [dict get $spectrum groups] {
    set pairs {}
    set empty 1
    foreach f $sweep d $densities {
        lappend pairs $f [expr {max($d, 1e-30)}]
        if {$d > 0} { set empty 0 }
    }
    if {$empty} continue
    set share [noise::loop_jitter $pairs 1.0 $proportional $integral $reference $delay $low $high]
    puts [format "bias_noise: loop jitter of %s alone %.3f ps" $group [expr {$share * 1e12}]]
}
