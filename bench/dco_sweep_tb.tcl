#!/usr/bin/env tclsh
# DCO fine sweep around the lock code

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib op.tcl]
op::rough_fallback dco_sweep

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set span [expr {$argc > 1 ? [lindex $argv 1] : 220}]
set env(SIGNOFF_CORNER) $corner
set dir [spice::run_dir dco_sweep $corner]
file delete -force $dir
file mkdir $dir
puts "dco_sweep: corner $corner, codes within $span of the 3.0 GHz code, run folder $dir"
flush stdout
set target 3.0e9
set began [clock milliseconds]

proc frequency_of {band fine} {
    global dir corner
    if {[catch {dco::measure_code $dir $band $fine $corner} result]} {
        puts stderr "dco_sweep: band $band fine $fine: $result"
        exit 1
    }
    return [dict get $result frequency]
}

# Find the band and code of 3.0 GHz as band search does, from mid-code
set band [dco::band_for $target $dir]
set low [frequency_of $band 0]
set high [frequency_of $band $dco::fine_top]
if {$target < $low || $target > $high} { puts stderr "dco_sweep: band $band does not hold 3.0 GHz"; exit 1 }
set code [expr {round($dco::fine_top * ($target - $low) / ($high - $low))}]
puts "dco_sweep: band $band, 3.0 GHz near fine $code"

# Every code of the span, written out as it is measured
set first [expr {max(0, $code - $span)}]
set last [expr {min($dco::fine_top, $code + $span)}]
set table [file join $dir frequencies.txt]
set handle [open $table w]
puts $handle "# band $band, corner $corner: code frequency_hz"
set frequencies [dict create]
set codes {}
for {set fine $first} {$fine <= $last} {incr fine} {
    set f [frequency_of $band $fine]
    dict set frequencies $fine $f
    lappend codes $fine
    puts $handle [format "%d %.1f" $fine $f]
    flush $handle
    if {$fine % 16 == 0} {
        puts [format "dco_sweep: fine %4d: %.5f GHz, %d s" $fine [expr {$f / 1e9}] [expr {([clock milliseconds] - $began) / 1000}]]
        flush stdout
    }
}
close $handle

# Judge every step against the mean step of the span
set kdco [expr {([dict get $frequencies $last] - [dict get $frequencies $first]) / double($last - $first)}]
lassign [dco::runs_dnl [list $codes] [dco::read_frequencies $table] $kdco] dnl_low low_code dnl_high high_code
set falls 0
foreach dnl [dco::step_dnl $codes [dict values $frequencies] $kdco] {
    if {$dnl < -1.0} { incr falls }
}
puts "dco_sweep: [llength $codes] codes took [expr {([clock milliseconds] - $began) / 1000}] s"
puts "band = $band"
puts "lock_code = $code"
puts "first_code = $first"
puts "last_code = $last"
puts [format "kdco_mhz_per_code = %.4f" [expr {$kdco / 1e6}]]
puts [format "dnl_min_lsb = %.3f" $dnl_low]
puts "dnl_min_code = $low_code"
puts [format "dnl_max_lsb = %.3f" $dnl_high]
puts "dnl_max_code = $high_code"
puts "falling_steps = $falls"
puts [format "cpu_s = %.0f" [spice::child_cpu]]
