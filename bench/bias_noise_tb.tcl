#!/usr/bin/env tclsh
# Charging current noise testbench

source [file join [file dirname [info script]] lib noise.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set dir [spice::run_dir bias_noise $corner]

# Codes nearest 3.0 GHz from the DCO bench at each corner (doc/dco.md), with
# the bias filter
set codes {tt {11 502} ss {19 505} ff {5 569}}
if {![dict exists $codes $corner]} {
    puts stderr "bias_noise: no 3.0 GHz code for corner $corner"
    exit 1
}
lassign [dict get $codes $corner] band fine
set frequencies {1e4 1e5 1e6 1e7 1e8}

# Loop gains per reference cycle and the band of the jitter integral
set proportional 0.14
set integral 1.5e-3
set reference 250e6
set delay 1
set low 1e4
set high 125e6
puts "bias_noise: corner $corner, band $band, fine $fine, IOUT held at $noise::drain V, run folder $dir"

# Densities at the frequencies asked
if {[catch {noise::charging_current [file join $dir points] $corner $band $fine $frequencies} pairs]} {
    puts stderr "bias_noise: $pairs"
    exit 1
}

# Spectrum with contributor groups
if {[catch {noise::charging_spectrum [file join $dir spectrum] $corner $band $fine 1e3 1e9 20} spectrum]} {
    puts stderr "bias_noise: $spectrum"
    exit 1
}
set sweep [dict get $spectrum frequency]
set current [dict get $spectrum current]
puts [format "current_ua = %.3f" [expr {$current * 1e6}]]

foreach {f density} $pairs {
    set label [format %g $f]
    puts [format "density_%s_pa = %.3f" $label [expr {$density * 1e12}]]

    # Group shares at the nearest sweep point, which must be the same frequency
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
        append line [format " %s %.3f" $group [expr {[lindex $densities $index] * 1e12}]]
    }
    puts "$line pA/rtHz"
}

# Flicker corner of the whole output
set corner_hz [noise::flicker_corner $sweep [dict get $spectrum flicker] [dict get $spectrum white]]
if {$corner_hz eq ""} {
    puts "bias_noise: flicker stays below the white noise over the sweep"
} else {
    puts [format "flicker_corner_khz = %.1f" [expr {$corner_hz / 1e3}]]
}

# Jitter through the loop's high-pass, the whole output and each group
set whole {}
foreach f $sweep d [dict get $spectrum total] { lappend whole $f $d }
set jitter [noise::loop_jitter $whole $current $proportional $integral $reference $delay $low $high]
puts [format "loop_jitter_ps = %.3f" [expr {$jitter * 1e12}]]
dict for {group densities} [dict get $spectrum groups] {
    set pairs {}
    set empty 1
    foreach f $sweep d $densities {
        lappend pairs $f [expr {max($d, 1e-30)}]
        if {$d > 0} { set empty 0 }
    }
    if {$empty} continue
    set share [noise::loop_jitter $pairs $current $proportional $integral $reference $delay $low $high]
    puts [format "bias_noise: loop jitter of %s alone %.3f ps" $group [expr {$share * 1e12}]]
}
