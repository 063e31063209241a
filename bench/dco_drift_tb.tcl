#!/usr/bin/env tclsh
# DCO drift over temperature and supply

source [file join [file dirname [info script]] lib dco.tcl]

set process [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set dir [spice::run_dir dco_drift $process]
set target 3.0e9
set conditions {nominal {25 0.70} cold_low {-40 0.665} cold_high {-40 0.735} hot_low {125 0.665} hot_high {125 0.735}}
set step 128

proc fail {message} {
    puts stderr "dco_drift: $message"
    exit 1
}

# Point the runs at one temperature and supply of this process corner
# The passives and the mismatch setting stay those of the corner.
proc condition {name} {
    global env dir process conditions
    if {![dict exists $conditions $name]} { fail "no condition $name" }
    lassign [dict get $conditions $name] temp vdd
    set corner [dict get [spice::corners] $process]
    set path [file join $dir $name.spice]
    set handle [open $path w]
    puts $handle "* $process process, $name"
    puts $handle ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper [dict get $corner process]].pm"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    dict for {key value} [dict get $corner params] { puts $handle ".param $key=$value" }
    close $handle
    set env(SIGNOFF_HEADER) $path
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_CORNER) $process
}

proc frequency {name band fine} {
    global dir
    condition $name
    if {[catch {dco::frequency [file join $dir $name] $band $fine} result]} {
        fail "$name, band $band, fine $fine: $result"
    }
    puts [format "dco_drift: %-10s band %2d fine %4d: %.4f GHz" $name $band $fine [expr {$result / 1e9}]]
    return $result
}

puts "dco_drift: $process process, target [expr {$target / 1e9}] GHz, run folder $dir"

# Band search at the nominal condition, as the logic would run it
condition nominal
if {[catch {dco::band_for $target [file join $dir search]} band]} { fail "band search: $band" }

# Fine code of the target in that band
set middle $dco::fine_middle
set f_middle [frequency nominal $band $middle]
set other [expr {$f_middle > $target ? $middle - $step : $middle + $step}]
set f_other [frequency nominal $band $other]
if {[catch {dco::crossing $middle $f_middle $other $f_other $target} estimate]} { fail "nominal: $estimate" }
set code [expr {round($estimate)}]
if {$code < 0 || $code > $dco::fine_top} { fail "band $band needs fine code $code for the target" }
set f_lock [frequency nominal $band $code]
set kdco [expr {abs($f_other - $f_middle) / $step}]

# Codes needed at each extreme to return to the target, against the reach
set reach_down $code
set reach_up [expr {$dco::fine_top - $code}]
set results {}
foreach name {cold_low cold_high hot_low hot_high} {
    set f_there [frequency $name $band $code]
    set other [expr {$f_there > $target ? $code - $step : $code + $step}]
    set other [expr {min(max($other, 0), $dco::fine_top)}]
    set f_other [frequency $name $band $other]
    if {[catch {dco::crossing $code $f_there $other $f_other $target} needed]} { fail "$name: $needed" }
    dict set results $name [list $f_there [expr {$needed - $code}]]
}

puts [format "band = %d" $band]
puts [format "fine_lock = %d" $code]
puts [format "f_lock_ghz = %.4f" [expr {$f_lock / 1e9}]]
puts [format "kdco_mhz_per_code = %.4f" [expr {$kdco / 1e6}]]
puts [format "reach_down = %d" $reach_down]
puts [format "reach_up = %d" $reach_up]
set margin ""
dict for {name result} $results {
    lassign $result f_there shift
    puts [format "f_%s_ghz = %.4f" $name [expr {$f_there / 1e9}]]
    puts [format "codes_%s = %.1f" $name $shift]
    set left [expr {$shift < 0 ? $reach_down + $shift : $reach_up - $shift}]
    if {$margin eq "" || $left < $margin} { set margin $left }
}
set shifts [lmap result [dict values $results] {lindex $result 1}]
puts [format "codes_swing = %.1f" [expr {[tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts]}]]
puts [format "margin_min_codes = %.1f" $margin]
if {$margin < 0} { fail "the fine code rails at an extreme" }
