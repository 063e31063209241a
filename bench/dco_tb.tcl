#!/usr/bin/env tclsh
# DCO testbench

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib op.tcl]

# Start a deck that fails every setting from its circuit solved with 100 MOhm
# shunts, which the crossing at ss and -40 C needs (band 27, fine 0)
op::rough_fallback dco

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir dco $corner]
file delete -force $dir
file mkdir $dir
puts "dco: corner $corner, vdd $vdd V, run folder $dir"
set target 3.0e9
set began [clock milliseconds]
set measured [dict create]

# Run one code, or reuse its result when the same code was run before
#
# At tt the Kdco code below the 3.0 GHz code is also a carry code, and it
# runs once.
proc run_code {band fine {enable_at ""}} {
    global dir corner measured
    set key [list $band $fine $enable_at]
    if {[dict exists $measured $key]} {
        set result [dict get $measured $key]
    } elseif {[catch {dco::measure_code $dir $band $fine $corner $enable_at} result]} {
        puts stderr "dco: band $band fine $fine: $result"
        exit 1
    }
    dict set measured $key $result
    puts [format "dco: band %2d fine %3d: %.4f GHz, ideal %.4f GHz, duty %.2f %%" $band $fine \
        [expr {[dict get $result frequency] / 1e9}] [expr {[dict get $result ideal] / 1e9}] \
        [dict get $result duty]]
    return $result
}

# Both ends of every band, the top one after 1 ns with DCO_EN low
set ranges [dict create]
set runs {}
for {set band 0} {$band < 32} {incr band} {
    set low [run_code $band 0]
    set high [run_code $band $dco::fine_top [expr {$band == 31 ? 1e-9 : ""}]]
    lappend runs $low $high
    dict set ranges $band [list [dict get $low frequency] [dict get $high frequency]]
}
set f_min [lindex [dict get $ranges 0] 0]
set f_max [lindex [dict get $ranges 31] 1]
set overlap [dco::overlap_pct $ranges]
set idle [dict get [lindex $runs end] idle]

# The band that holds 3.0 GHz, its gain and the DCO there
set found [dco::locate $ranges $target]
if {[llength $found]} {
    lassign $found band code
    set fine [expr {round($code)}]
    set below [expr {max(0, $fine - 16)}]
    set above [expr {min($dco::fine_top, $fine + 16)}]
    set low [run_code $band $below]
    set high [run_code $band $above]
    set kdco [expr {([dict get $high frequency] - [dict get $low frequency]) / ($above - $below)}]
    set there [run_code $band $fine]
    lappend runs $low $high $there

    # Every step up to the 16-code carry and across the unary carry nearest
    # the lock code, in the running DCO
    set judged [dco::judged_codes $code]
    set judged_frequencies [dict create]
    foreach run $judged {
        foreach judged_code $run {
            set result [run_code $band $judged_code]
            lappend runs $result
            dict set judged_frequencies $judged_code [dict get $result frequency]
        }
    }
    lassign [dco::runs_dnl $judged $judged_frequencies $kdco] carry_low carry_low_code carry_high carry_high_code
    puts [format "dco: steps from %d to %d and from %d to %d: %+.3f LSB into %d, %+.3f LSB into %d" \
        [lindex $judged 0 0] [lindex $judged 0 end] [lindex $judged 1 0] [lindex $judged 1 end] \
        $carry_low $carry_low_code $carry_high $carry_high_code]
} else {
    puts "dco: no band holds [expr {$target / 1e9}] GHz, so the figures there are not measured"
}

# Headroom of the comparator tails at the switching point
if {[catch {dco::tail_headroom $dir $corner} tail]} {
    puts stderr "dco: $tail"
    exit 1
}
lassign $tail tail_vsd tail_ratio

# DCO_EN low from a guess of a running DCO must land stopped
set guess_code [expr {[llength $found] ? [list $band [expr {round($code)}]] : [list 31 $dco::fine_top]}]
if {[catch {dco::stopped_from_guess $dir {*}$guess_code $corner} guess]} {
    puts stderr "dco: $guess"
    exit 1
}
lassign $guess guess_ck guess_run guess_s
puts [format "dco: operating point with DCO_EN low from RUN, S and CK high at %d/%d: CK %.3f mV, RUN %.3f mV, S %.3f mV" \
    {*}$guess_code [expr {$guess_ck * 1e3}] [expr {$guess_run * 1e3}] [expr {$guess_s * 1e3}]]

# Delay per cycle over every run
set pairs {}
set capacitance {}
foreach result $runs {
    lappend pairs [list [dict get $result frequency] [dict get $result ideal]]
    lappend capacitance [dict get $result capacitance]
}
set td [dco::fit_td $pairs]
puts "dco: [llength $runs] runs of [dict size $measured] decks took [expr {([clock milliseconds] - $began) / 1000}] s"

puts [format "f_min_ghz = %.4f" [expr {$f_min / 1e9}]]
puts [format "f_max_ghz = %.4f" [expr {$f_max / 1e9}]]
puts [format "overlap_min_pct = %.2f" $overlap]
puts [format "td_ps = %.2f" [expr {$td * 1e12}]]
puts [format "c_timing_ff = %.2f" [expr {[measure::mean $capacitance] * 1e15}]]
puts [format "ck_disabled_max_mv = %.1f" [expr {$idle * 1e3}]]
puts [format "tail_vsd_mv = %.1f" [expr {$tail_vsd * 1e3}]]
puts [format "tail_gds_ratio = %.3f" $tail_ratio]
puts [format "guess_ck_mv = %.3f" [expr {$guess_ck * 1e3}]]
puts [format "guess_run_mv = %.3f" [expr {$guess_run * 1e3}]]
puts [op::report dco]
puts [format "cpu_s = %.0f" [spice::child_cpu]]
if {[llength $found]} {
    puts [format "band_3ghz = %d" $band]
    puts [format "fine_3ghz = %.1f" $code]
    puts [format "position_3ghz_pct = %.1f" [expr {100.0 * $code / $dco::fine_top}]]
    puts [format "kdco_mhz_per_code = %.4f" [expr {$kdco / 1e6}]]
    puts [format "carry_code = %d" [lindex $judged 1 2]]
    puts [format "carry16_code = %d" [lindex $judged 0 end]]
    puts [format "carry_dnl_min_lsb = %.3f" $carry_low]
    puts [format "carry_dnl_min_code = %d" $carry_low_code]
    puts [format "carry_dnl_max_lsb = %.3f" $carry_high]
    puts [format "carry_dnl_max_code = %d" $carry_high_code]
    puts [format "f_3ghz_ghz = %.4f" [expr {[dict get $there frequency] / 1e9}]]
    puts [format "td_3ghz_ps = %.2f" [expr {(1.0 / [dict get $there frequency] - 1.0 / [dict get $there ideal]) * 1e12}]]
    puts [format "duty_pct = %.2f" [dict get $there duty]]
    puts [format "power_mw = %.3f" [expr {[dict get $there power] * 1e3}]]
}

# The stopped state must be the one DC solution with DCO_EN low
if {$guess_ck > 0.1 * $vdd || $guess_run > 0.1 * $vdd} {
    puts stderr "dco: the operating point from a running guess did not land stopped"
    exit 1
}

# CK must rest low while DCO_EN is low
if {$idle > 0.1 * $vdd} {
    puts stderr "dco: CK reached [format %.3f $idle] V with DCO_EN low"
    exit 1
}
