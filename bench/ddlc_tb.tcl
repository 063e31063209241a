#!/usr/bin/env tclsh
# Comparator testbench

source [file join [file dirname [info script]] lib ddlc.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
# Give the corner to the DCO helpers, which otherwise search the bands at tt
# when the bench runs outside signoff
set env(SIGNOFF_CORNER) $corner
set node [expr {$argc > 1 ? [lindex $argv 1] : "sl"}]
set seeds 12
set dir [spice::run_dir ddlc $corner]
file delete -force $dir
file mkdir $dir
puts "ddlc: corner $corner, decision node $node, run folder $dir"
set began [clock milliseconds]

proc fail {message} {
    puts stderr "ddlc: $message"
    exit 1
}

# Trip levels without mismatch
if {[catch {ddlc::trips $dir $corner} result]} { fail $result }
lassign $result trip_v1 trip_v2 vref
puts [format "ddlc: nominal trip against VREF (%.1f mV): V1 %+.2f mV, V2 %+.2f mV" \
    [expr {$vref * 1e3}] [expr {$trip_v1 * 1e3}] [expr {$trip_v2 * 1e3}]]

# Noise just below the V1 trip
set level [expr {$vref + $trip_v1 - $ddlc::noise_margin}]
if {[catch {ddlc::noise $dir $corner $node $level} result]} { fail $result }
lassign $result vn gain r_level
puts [format "ddlc: noise at V1 = %.2f mV, R at %.3f V: gain %.2f, Vn %.3f mV rms" [expr {$level * 1e3}] $r_level $gain [expr {$vn * 1e3}]]

# Half against half over fixed seeds
set differences {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    if {[catch {ddlc::trips $dir $corner $seed} result]} { fail "seed $seed: $result" }
    lassign $result one two
    lappend differences [expr {$one - $two}]
    puts [format "ddlc: seed %2d: V1 %+.2f mV, V2 %+.2f mV" $seed [expr {$one * 1e3}] [expr {$two * 1e3}]]
}
set spread [ddlc::sigma $differences]

# The DCO and the comparator's own power at 3.0 and 1.5 GHz
set results {}
foreach target {3.0e9 1.5e9} {
    if {[catch {
        lassign [ddlc::code_for $dir $target] band fine
        set there [dco::measure_code $dir $band $fine $corner]
        set power [ddlc::power $dir $corner $band $fine]
    } result]} { fail "near [expr {$target / 1e9}] GHz: $result" }
    set f [dict get $there frequency]
    set td [expr {1.0 / $f - 1.0 / [dict get $there ideal]}]
    puts [format "ddlc: band %d fine %d: %.4f GHz, Td %.2f ps, duty %.2f %%, comparator %.3f mW" \
        $band $fine [expr {$f / 1e9}] [expr {$td * 1e12}] [dict get $there duty] [expr {$power * 1e3}]]
    dict set results $target [list $band $fine $f $td [dict get $there duty] $power]
}
puts "ddlc: took [expr {([clock milliseconds] - $began) / 1000}] s"

puts [format "trip_v1_mv = %.2f" [expr {$trip_v1 * 1e3}]]
puts [format "trip_v2_mv = %.2f" [expr {$trip_v2 * 1e3}]]
puts [format "vn_mv = %.3f" [expr {$vn * 1e3}]]
puts [format "noise_gain = %.2f" $gain]
puts [format "offset_sigma_mv = %.2f" [expr {$spread * 1e3}]]
puts [format "offset_mean_mv = %.2f" [expr {[measure::mean $differences] * 1e3}]]
foreach {target name} {3.0e9 3ghz 1.5e9 1p5ghz} {
    lassign [dict get $results $target] band fine f td duty power
    puts [format "f_%s_ghz = %.4f" $name [expr {$f / 1e9}]]
    puts [format "td_%s_ps = %.2f" $name [expr {$td * 1e12}]]
    puts [format "duty_%s_pct = %.2f" $name $duty]
    puts [format "power_%s_mw = %.3f" $name [expr {$power * 1e3}]]
}
puts [op::report ddlc]
