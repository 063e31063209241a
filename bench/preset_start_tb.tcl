#!/usr/bin/env tclsh
# Preset start from off testbench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib preset_start.tcl]
source [file join $root bench lib op.tcl]
op::rough_fallback preset_start

set target_hz 3.0e9
set bias_cycles $model::bias_cycles
set settle_cycles 6

proc fail {message} {
    puts "preset_start: $message"
    exit 1
}

proc progress {message} {
    puts "preset_start: $message"
    flush stdout
}

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set stop_ns [expr {$argc > 1 ? [lindex $argv 1] : ""}]
if {$stop_ns ne "" && (![string is double -strict $stop_ns] || $stop_ns <= 20)} { fail "the end of the run '$stop_ns' is not a time in ns above 20" }
set vdd [spice::vdd $corner]
set dir [spice::run_dir preset_start $corner]
foreach folder {dco reference start va} { file delete -force [file join $dir $folder] }
progress "corner $corner, vdd $vdd V, run folder $dir"

# Find the band and fine code of the target
if {[catch {
    set dco [model::measure_dco [file join $dir dco] $corner $target_hz progress]
    set band [dict get $dco kept]
    set values [dict merge $dco [dict create df 0.0 tref $loop::reference_period tau $preset_start::tau]]
    set fine [expr {round([model::fine_for $values $band $target_hz])}]
    if {$fine < 0 || $fine > 1023} { error "the target needs fine code $fine in band $band" }
    set gain [model::block_g $values $band $fine]
} message]} {
    fail "DCO fit failed: $message"
}

# Frequency of the same code with the bias settled
if {[catch {dco::measure_code [file join $dir reference] $band $fine $corner} reference]} {
    fail "DCO run at band $band fine $fine failed: $reference"
}
set reference_hz [dict get $reference frequency]
progress [format "band %d fine %d runs at %.5f GHz with the bias settled, G %.4f" \
    $band $fine [expr {$reference_hz / 1e9}] $gain]

# Compile the logic and the helpers
if {[catch {
    set vvp [loop::compile_ctrl $dir]
    set osdi [loop::compile_helpers [file join $dir va] {lawtick_ref lawtick_start_step}]
} message]} {
    fail $message
}

# Run from reset through the bias wait to a DCO settled in its code
# The run ends settle_cycles reference periods after the edge on which DCO_EN
# rises when the bias wait is taken, so the bias is also settled by then.
set control_cycle $preset_start::control_cycle
set fast_edges $preset_start::fast_edges
set dco_edge [expr {$control_cycle + 1 + $bias_cycles}]
set last_edge [expr {$dco_edge + $settle_cycles}]
set edges [loop::reference_edges [expr {($last_edge + 2) * $loop::reference_period}] $fast_edges]
set stop [lindex $edges $last_edge-1]
set windows_edge [expr {$dco_edge - $preset_start::windows_lead}]
set windows_from [expr {[lindex $edges $windows_edge-1] - $preset_start::window_before}]

# End earlier when asked, for a logic whose DCO_EN rises long before this
if {$stop_ns ne ""} { set stop [expr {min($stop, $stop_ns * 1e-9)}] }
set settings [dict create corner $corner vvp $vvp stop $stop tref0 [lindex $edges $fast_edges-1] \
    windows_from $windows_from]
set run [file join $dir start]
file mkdir $run
if {[catch {
    model::write_script [file join $run script.txt] [preset_start::writes $band $fine $gain]
    set text [preset_start::deck $settings]
} message]} {
    fail $message
}
progress [format "start run to %.1f ns" [expr {$stop * 1e9}]]
if {[catch {loop::run_deck $run start.sp $text $osdi [list $vvp]} result]} { fail $result }
lassign $result - log seconds setting
if {[regexp -line {^.*Error:.*$} $log line]} { fail "[string trim $line] in $run" }
if {![regexp {Transient timepoints\s*=\s*(\d+)} $log -> points]} { fail "no time-point count in the log of $run" }
if {![regexp {Rejected timepoints\s*=\s*(\d+)} $log -> rejected]} { fail "no count of rejected time points in the log of $run" }
progress [format "start run: %.0f s of analysis, %d time points, %s rejected, operating point with %s" \
    $seconds $points $rejected $setting]

# Figures
if {[catch {preset_start::figures [file join $run start.txt] $vdd $stop $reference_hz} figures]} { fail $figures }
progress [format "BIAS_EN rose at %.2f ns, DCO_EN at %.2f ns, CK rose %d times from %.2f to %.2f ns" \
    [dict get $figures bias_en_ns] [dict get $figures dco_en_ns] [dict get $figures ck_rises] \
    [dict get $figures ck_first_ns] [dict get $figures ck_last_ns]]
puts "band = $band"
puts "fine = $fine"
puts [format "reference_ghz = %.5f" [expr {$reference_hz / 1e9}]]
puts [format "stop_ns = %.3f" [expr {$stop * 1e9}]]
puts [format "preset_start_error_pct = %.3f" [dict get $figures preset_start_error_pct]]
puts "ck_rises_end = [dict get $figures ck_rises_end]"
puts [format "vbp_end_v = %.4f" [dict get $figures vbp_end_v]]
puts [format "vbp_move_mv = %.3f" [dict get $figures vbp_move_mv]]
puts [format "dco_en_after_bias_ns = %.3f" [dict get $figures dco_en_after_bias_ns]]
puts "time_points = $points"
puts [op::report preset_start]
puts [format "cpu_s = %.0f" [spice::child_cpu]]

# Fail a run that ends before the bias has settled
if {abs([dict get $figures vbp_move_mv]) > $preset_start::bias_limit * 1e3} {
    fail [format "the run ended early: VBP still moved by %.2f mV over the last %.0f ns" [dict get $figures vbp_move_mv] \
        [expr {$preset_start::bias_window * 1e9}]]
}
