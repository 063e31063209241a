#!/usr/bin/env tclsh
# Lawtick closed-loop benches

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib measure.tcl]
source [file join $root bench lib dco.tcl]
source [file join $root bench lib model.tcl]
source [file join $root bench lib loop.tcl]

# Loop settings
set target_hz 3.0e9
set ratio 12
set reference_period $loop::reference_period
set step_taus 6.0
set hold_cycles 3
set window 20
set settling_cycles 62
set transistor_cycles 12
set agreement_window 12
set pulling_offset 20
set pulling_cycles 15

proc fail {message} {
    puts "lawtick: $message"
    exit 1
}

proc progress {message} {
    puts "lawtick: $message"
    flush stdout
}

set modes {tworun settling model loop pulling worstdac}
set mode [expr {[llength $argv] ? [lindex $argv 0] : "tworun"}]
if {$mode ni $modes} { fail "unknown mode '$mode' (one of [join $modes {, }])" }
set corner [spice::corner_name [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]]
set vdd [spice::vdd $corner]
set loop::corner $corner
set began [model::child_cpu]

# The settling run works in the folder of the bench that started it
if {$mode ne "settling"} {
    set run_dir [spice::run_dir $mode $corner]
    progress "$mode at $corner, runs in $run_dir"
}

# Hand the model bench over to its own procedure
if {$mode eq "model"} {
    if {[catch {model::bench $corner $run_dir progress} message]} { fail $message }
    puts [op::report lawtick]
    exit 0
}

# Lock of the model at the worst fine step of the mismatch run
# The DNL bench runs its seeds at this corner, and the model then locks
# across the step that it found most negative, beside an ideal step.
if {$mode eq "worstdac"} {
    if {[catch {exec tclsh [file join $root bench dac_dnl_tb.tcl] $corner 2>@1} output]} {
        fail "the DNL run failed: [lindex [split [string trim $output] \n] end]"
    }
    foreach key {dnl_min_lsb dnl_min_code dnl_min_seed} {
        if {![regexp -line "^$key = (\\S+)$" $output -> value]} { fail "the DNL run printed no $key" }
        set $key $value
    }
    progress [format "worst step %+.4f LSB into fine %d, seed %d" $dnl_min_lsb $dnl_min_code $dnl_min_seed]
    if {[catch {
        set blocks [model::blocks $run_dir $corner]
        set figures [model::dac_case $run_dir $blocks $dnl_min_lsb $dnl_min_code]
    } message]} { fail $message }
    puts [format "dnl_min_lsb = %.4f" $dnl_min_lsb]
    puts "dnl_min_code = $dnl_min_code"
    puts "dnl_min_seed = $dnl_min_seed"
    dict for {name value} $figures {
        puts [expr {[string is integer -strict $value] ? "$name = $value" : [format "%s = %.4f" $name $value]}]
    }
    puts [op::report lawtick]
    puts [format "bench_cpu_s = %.0f" [expr {[model::child_cpu] - $began}]]
    exit 0
}

# Take the blocks from the tworun bench that started this settling run
if {$mode eq "settling"} {
    if {[llength $argv] != 3} { fail "the settling mode needs the corner and the file of its inputs" }
    if {[catch {
        set handle [open [lindex $argv 2] r]
        set inputs [read $handle]
        close $handle
        dict for {name value} $inputs { set $name $value }
    } message]} {
        fail "no inputs for the settling run: $message"
    }
    foreach name {run_dir band preset gain_steps tau zero oscillator vvp helpers osc_library} {
        if {![info exists $name]} { fail "the settling run's inputs hold no $name" }
    }
    progress "settling at $corner, runs in $run_dir"
} else {
    # Measure the DCO and the TDC at this corner
    if {[catch {
        set dco [model::measure_dco [file join $run_dir dco] $corner $target_hz progress]
        set band [dict get $dco kept]
        progress "measuring the TDC"
        set tdc [model::measure_tdc [file join $run_dir tdc] $corner]
    } message]} {
        fail "block measurement failed: $message"
    }
    set tau [dict get $tdc tau]
    set zero [dict get $tdc zero]
    progress [format "TDC tau %.2f ps, code 8 at a DIV lead of %.2f ps" [expr {$tau * 1e12}] [expr {$zero * 1e12}]]

    # Kdco from the two fine codes of the kept band
    set fine_points {}
    foreach point [dict get $dco points] {
        if {[dict get $point band] == $band} { lappend fine_points $point }
    }
    lassign [lsort -command {apply {{a b} {expr {[dict get $a fine] - [dict get $b fine]}}}} $fine_points] low high
    set kdco [expr {([dict get $high frequency] - [dict get $low frequency]) / ([dict get $high fine] - [dict get $low fine])}]
    if {$kdco <= 0} { fail "the fine code does not raise the frequency in band $band" }

    # Preset the code nearest the target, measured on transistors
    # Codes are stepped towards the target until two adjacent codes bracket it,
    # and the nearer of the two is kept, so the preset is within half of the
    # local step, whatever the DAC's DNL there.
    set code [expr {round([model::fine_for [dict merge $dco {df 0.0}] $band $target_hz])}]
    set measured [dict create]
    set preset ""
    for {set run 1} {$run <= 8 && $preset eq ""} {incr run} {
        if {$code < 0 || $code > 1023} { fail "the target lies outside band $band" }
        if {[catch {dict get [dco::measure_code [file join $run_dir preset] $band $code $corner] frequency} f]} {
            fail "DCO run failed: $f"
        }
        dict set measured $code $f
        progress [format "band %d fine %d: %.5f GHz" $band $code [expr {$f / 1e9}]]
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {![dict exists $measured $neighbour]} continue
            set g [dict get $measured $neighbour]
            if {($f - $target_hz) * ($g - $target_hz) <= 0} {
                set preset [expr {abs($f - $target_hz) <= abs($g - $target_hz) ? $code : $neighbour}]
                set preset_hz [dict get $measured $preset]
                set local_step [expr {abs($g - $f)}]
            }
        }
        set move [expr {round(($target_hz - $f) / $kdco)}]
        if {$move == 0 || [dict exists $measured [expr {$code + $move}]]} { set move [expr {$target_hz > $f ? 1 : -1}] }
        set code [expr {$code + $move}]
    }
    if {$preset eq ""} { fail "no two adjacent codes of band $band bracket [expr {$target_hz / 1e9}] GHz" }

    set gain_steps [expr {$kdco * $reference_period / ($target_hz * $tau)}]
    progress [format "preset band %d fine %d (%.5f GHz, local step %.3f MHz), Kdco %.3f MHz a code, G %.4f" \
        $band $preset [expr {$preset_hz / 1e9}] [expr {$local_step / 1e6}] [expr {$kdco / 1e6}] $gain_steps]

    # Oscillator of the model, fitted at this corner and matched at the preset
    set oscillator [dict create vdd $vdd fu [dict get $dco fu] base [dict get $dco base] \
        dfi [dict get $dco dfi] td [dict get $dco td] df 0.0 \
        tref $reference_period tref0 $loop::reference_start tau $tau zero $zero psi0 0.0 tedge 18e-12]

    # Weights of the fine bits at the preset, from the running DCO
    proc preset_frequency {code} {
        global band corner measured run_dir
        if {[dict exists $measured $code]} { return [dict get $measured $code] }
        if {[catch {dict get [dco::measure_code [file join $run_dir weights] $band $code $corner] frequency} f]} {
            fail "DCO run failed: $f"
        }
        dict set measured $code $f
        return $f
    }
    if {[catch {model::fine_weights $oscillator $band $preset preset_frequency} weights]} { fail $weights }
    progress "fine weights at the preset in LSB: [join [lmap {name value} $weights {format %s=%.3f $name $value}] {, }]"
    set oscillator [dict merge $oscillator $weights]
    dict set oscillator df [expr {$preset_hz - [model::frequency $oscillator $band $preset]}]

    set vvp [loop::compile_ctrl $run_dir]
    if {[catch {loop::compile_helpers [file join $run_dir va]} helpers]} { fail $helpers }
    if {[catch {model::compile [file join $run_dir osc]} osc_library]} { fail $osc_library }
}

# Edge errors paired one for one with reference edges
proc paired_errors {reference divided} {
    set errors [measure::edge_errors $reference $divided]
    if {[llength $errors] != [llength $reference]} {
        fail "[expr {[llength $reference] - [llength $errors]}] reference edges have no DIV edge within half a period"
    }
    return $errors
}

# Index of the first edge after a time
proc first_after {edges time} {
    set index 0
    foreach edge $edges {
        if {$edge > $time} { return $index }
        incr index
    }
    fail "no edge after [format %.3f [expr {$time * 1e9}]] ns"
}

# First cycle after the preset start whose fine code left the preset, and its time
proc first_correction {trace held} {
    global dco_cycle
    foreach row $trace {
        if {[dict get $row cycle] > $dco_cycle && [dict get $row fine] != $held} { return [list [dict get $row cycle] [expr {[dict get $row time_ps] * 1e-12}]] }
    }
    fail "the fine code never left $held"
}

# Simulator effort from a log
proc effort {log} {
    if {![regexp {Transient timepoints\s*=\s*(\d+)} $log -> points]} { fail "no time-point count in a log" }
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.]+)} $log -> seconds]} { fail "no analysis time in a log" }
    return [list $seconds $points]
}

# Register writes of a preset start
# GAIN, MANUAL and CTRL go on the first three cycles. CTRL starts the
# sequencer's bias wait, which also covers the 16 cycles that the logic needs
# after a GAIN write to scale its gains, and DCO_EN then rises with the preset
# at N = 12 and the fine code holds for hold cycles.
set control_cycle 3
proc preset_writes {band fine gain hold} {
    global ratio control_cycle
    set g [expr {round($gain * 65536)}]
    if {$g < 1 || $g > 65535} { fail [format "G %.4f does not fit the GAIN register" $gain] }
    if {$hold < 1 || $hold > 255} { fail "hold of $hold cycles does not fit CTRL" }
    return [list [list 1 3 $g] [list 2 5 [expr {($band << 16) | $fine}]] \
        [list $control_cycle 0 [expr {0x5 | ($ratio << 4) | ($hold << 8)}]]]
}

# Run a loop deck with its register script in its own folder
proc run_with_script {dir deck text writes {osdi {}}} {
    global vvp
    file mkdir $dir
    model::write_script [file join $dir script.txt] $writes
    if {[catch {loop::run_deck $dir $deck $text $osdi [list $vvp]} result]} { fail $result }
    lassign $result dir log - setting
    if {[regexp -line {^.*Error:.*$} $log line]} { fail "[string trim $line] in $dir" }
    lassign [effort $log] seconds points
    progress [format "%s: %.0f s of analysis, %d time points, operating point with %s" [file tail $dir] $seconds $points $setting]
    return [list $log $seconds $points]
}

# Write one value a line
proc write_list {path values} {
    set handle [open $path w]
    puts $handle [join $values \n]
    close $handle
}

# Write edge errors a line each, after the logic cycle of their reference edge
proc write_errors {path first_cycle errors} {
    set handle [open $path w]
    puts $handle "# cycle error_s (DIV minus CKREF at the TDC's ports)"
    set cycle $first_cycle
    foreach error $errors {
        puts $handle [format "%d %.6e" $cycle $error]
        incr cycle
    }
    close $handle
}

# Timing of a preset start, in logic cycles
# The CTRL write is taken on edge control_cycle, BIAS_EN rises on the next
# edge and DCO_EN bias_cycles edges after it, on dco_cycle, the last edge of
# the fast reference. The first fine update is on edge dco_cycle + hold, from
# the code sampled one edge before. Both runs hold the preset from the first clean DIV
# edge for hold_cycles cycles and stretch the reference period before the
# compared edge, the last held one, so that DIV lands the step late there
# (loop::placed_tran). The pulling run holds its code and has no stretch.
set release 0.5e-9
set dco_cycle [expr {$control_cycle + 1 + $model::bias_cycles}]
set fast_edges $dco_cycle
set first_clean_cycle [expr {$dco_cycle + 2}]
set compared_cycle [expr {$first_clean_cycle + ($mode eq "pulling" ? 0 : $hold_cycles)}]
set hold [expr {$compared_cycle - $dco_cycle + 1}]
set skew_zero [expr {-$zero}]
set skew_target [expr {$skew_zero + $step_taus * $tau}]
set results [dict create]

# End of a run, half a nanosecond after unstretched reference edge stop_cycle
proc run_stop {stop_cycle} {
    global fast_edges
    set edges [loop::reference_edges [expr {40e-9 + $fast_edges * $loop::fast_period \
        + ($stop_cycle - $fast_edges + 1) * $loop::reference_period}] $fast_edges]
    return [expr {[lindex $edges $stop_cycle-1] + 0.5e-9}]
}

# Phase step placed within a run that ends stop_cycle edges in
proc placement {stop_cycle} {
    global fast_edges compared_cycle skew_target vdd
    return [dict create fast_edges $fast_edges stretch $compared_cycle target $skew_target \
        stop [run_stop $stop_cycle] vth [expr {$vdd / 2.0}]]
}

# Settling run with the model's oscillator and divider
# The tworun bench runs it in a process of its own beside the transistor run,
# because each takes about an hour of one core.
if {$mode eq "tworun"} {
    set inputs [dict create run_dir $run_dir band $band preset $preset gain_steps $gain_steps tau $tau \
        zero $zero oscillator $oscillator vvp $vvp helpers $helpers osc_library $osc_library]
    set inputs_path [file join $run_dir settling_inputs.txt]
    set handle [open $inputs_path w]
    puts $handle $inputs
    close $handle
    set settling_log [file join $run_dir settling.log]
    progress "settling run started beside the transistor run, logged in $settling_log"
    set settling_child [open |[list [info nameofexecutable] [file normalize [info script]] settling $corner $inputs_path >& $settling_log] w]
}
if {$mode eq "settling"} {
    set library [concat $osc_library $helpers]
    set settling_dir [file join $run_dir settling]
    set stop_cycle [expr {$compared_cycle + $settling_cycles}]
    set placement [placement $stop_cycle]
    set edges [loop::reference_edges [expr {[dict get $placement stop] + $reference_period}] $fast_edges]
    set settings [dict create oscillator $oscillator script ./script.txt trace ./trace.txt \
        release $release reference [list $fast_edges $compared_cycle 0.0] edges $edges \
        stop [dict get $placement stop] placement $placement \
        coarse_from [expr {[lindex $edges $dco_cycle-1] - $loop::window_before}]]
    progress [format "settling run: %d cycles after the compared edge, to %.1f ns and the stretch" \
        $settling_cycles [expr {[dict get $placement stop] * 1e9}]]
    lassign [run_with_script [file join $settling_dir run] settling.sp \
        [loop::settling_deck $vvp $settings] \
        [preset_writes $band $preset $gain_steps $hold] $library] log settling_seconds settling_points
    set ports [loop::port_edges [file join $settling_dir run] $vdd]
    if {[catch {loop::placed_delay $log $placement [dict get $ports ckref] [dict get $ports div]} delay]} { fail $delay }
    set reference [lrange [dict get $ports ckref] $compared_cycle-1 end]
    set errors [paired_errors $reference [dict get $ports div]]
    if {[llength $errors] < 2 * $window} { fail "the settling run gave only [llength $errors] edge errors" }
    set drift [measure::lock_drift $errors $window]
    set spread [measure::lock_spread $errors $window]
    set lock_error [measure::mean [lrange $errors end-[expr {$window - 1}] end]]
    write_errors [file join $run_dir settling_errors.txt] $compared_cycle $errors
    progress [format "settling run: stretch %.1f ps, step %.1f ps (%.2f tau), settled at %.1f ps, drift %.3f ps, spread %.3f ps" \
        [expr {$delay * 1e12}] [expr {([lindex $errors 0] - $lock_error) * 1e12}] \
        [expr {([lindex $errors 0] - $skew_zero) / $tau}] [expr {$lock_error * 1e12}] \
        [expr {$drift * 1e12}] [expr {$spread * 1e12}]]
    dict set results lock_drift_ps [expr {$drift * 1e12}]
    dict set results lock_spread_ps [expr {$spread * 1e12}]
    dict set results settling_cycles [llength $errors]
    dict set results settling_cpu_s $settling_seconds
    dict for {name value} $results { puts "$name = $value" }
    exit 0
}

# Transistor run
# The closed run holds the preset, measures its own frequency offset from the
# held DIV edges, is stretched before the compared edge so that DIV lands the
# step late there, and then lets the filter run.
set transistor_dir [file join $run_dir transistor]
set settings [dict create script ./script.txt trace ./trace.txt release $release]
set cycles [expr {$mode eq "loop" ? $settling_cycles : ($mode eq "pulling" ? $pulling_cycles : $transistor_cycles)}]
set stop_cycle [expr {$compared_cycle + 1 + $cycles}]
if {$mode eq "pulling"} {
    set preset [expr {$preset + $pulling_offset}]
    set hold 255
    set placement {}
    dict set settings reference [list $fast_edges]
    dict set settings stop [run_stop $stop_cycle]
} else {
    set placement [placement $stop_cycle]
    dict set settings reference [list $fast_edges $compared_cycle 0.0]
    dict set settings stop [dict get $placement stop]
}
dict set settings placement $placement
progress [format "transistor run: to %.1f ns%s" [expr {[dict get $settings stop] * 1e9}] \
    [expr {$mode eq "pulling" ? ", no stretch" : " and the stretch"}]]
lassign [run_with_script [file join $transistor_dir closed] loop.sp [loop::transistor_deck $vvp $settings] \
    [preset_writes $band $preset $gain_steps $hold] $helpers] log transistor_seconds transistor_points
set closed_dir [file join $transistor_dir closed]
set waves [loop::edges $closed_dir $vdd]
set trace [model::read_trace [file join $closed_dir trace.txt]]

# Check that DCO_EN rose once, after the bias wait, on edge dco_cycle
set dco_rises [dict get $waves dco_en]
set ckref_edges [dict get $waves ckref]
if {[llength $dco_rises] != 1 || [lindex $dco_rises 0] < [lindex $ckref_edges $dco_cycle-1]
        || [lindex $dco_rises 0] > [lindex $ckref_edges $dco_cycle]} {
    fail "DCO_EN rose [llength $dco_rises] times, first at [lindex $dco_rises 0] s, not once after CKREF edge $dco_cycle"
}
set delay 0.0
if {[dict size $placement]} {
    if {[catch {loop::placed_delay $log $placement [dict get $waves ckref] [dict get $waves div]} delay]} { fail $delay }
    progress [format "transistor run: reference stretched by %.1f ps before edge %d" [expr {$delay * 1e12}] $compared_cycle]
}

# Edge errors from the first held edge on
set reference [lrange [dict get $waves ckref] $first_clean_cycle-1 end]
set errors [paired_errors $reference [dict get $waves div]]
write_errors [file join $run_dir transistor_errors.txt] $first_clean_cycle $errors

# Pulling run: per-cycle drift and its ripple with the code held away
if {$mode eq "pulling"} {
    set steps {}
    foreach a [lrange $errors 0 end-1] b [lrange $errors 1 end] { lappend steps [expr {$b - $a}] }
    set low [tcl::mathfunc::min {*}$steps]
    set high [tcl::mathfunc::max {*}$steps]
    write_list [file join $run_dir pulling_steps.txt] $steps
    puts [format "pulling_offset_codes = %d" $pulling_offset]
    puts [format "drift_mean_ps = %.3f" [expr {[measure::mean $steps] * 1e12}]]
    puts [format "drift_expected_ps = %.3f" [expr {-$pulling_offset * $gain_steps * $tau * 1e12}]]
    puts [format "drift_ripple_ps = %.3f" [expr {($high - $low) * 1e12 / 2.0}]]
    puts [format "cycles = %d" [llength $steps]]
    exit 0
}

# Frequency offset from the drift while held
# The compared edge is the last held one; its CKREF came the stretch late.
set compared_index [expr {$compared_cycle - $first_clean_cycle}]
set held [lrange $errors 0 $compared_index]
set drift_per_cycle [expr {([lindex $held end] + $delay - [lindex $held 0]) / ([llength $held] - 1)}]
set offset_hz [expr {$ratio / ($reference_period + $drift_per_cycle) - $ratio / $reference_period}]
progress [format "held %d cycles: DIV moved %.3f ps a cycle, %.3f MHz off %.3f GHz (%.2f codes)" \
    [expr {[llength $held] - 1}] [expr {$drift_per_cycle * 1e12}] [expr {$offset_hz / 1e6}] \
    [expr {$target_hz / 1e9}] [expr {$offset_hz / $kdco}]]

# Count and sign of every cycle
set ck [dict get $waves ck]
set divided {}
foreach edge [dict get $waves div] {
    if {$edge > [lindex $reference 0] - $reference_period / 2} { lappend divided $edge }
}
set count_errors [measure::period_errors $ck $divided [lrepeat [expr {[llength $divided] - 1}] $ratio]]
lassign [first_correction $trace $preset] correction_cycle correction_time
if {$correction_cycle != $compared_cycle + 1} {
    fail "the first fine update came on cycle $correction_cycle, not [expr {$compared_cycle + 1}]"
}
set signs {}
foreach row $trace {
    if {[dict get $row cycle] > $compared_cycle} { lappend signs [list [dict get $row code] [dict get $row fine]] }
}
lassign [measure::sign_errors $signs $preset] sign_errors judged
progress "count errors $count_errors over [expr {[llength $divided] - 1}] DIV periods, sign errors $sign_errors over $judged judged cycles"

# Transistor power near lock, over the last cycles
set power_start [lindex $reference end-6]
set power_stop [lindex $reference end]
set data [dict get $waves data]
set transistor_power [measure::average_power [dict get $data time] [dict get $data supply] $vdd $power_start $power_stop]

# Trajectory after the first correction
set after [first_after $reference $correction_time]
set transistor_trajectory [lrange $errors $after end]
set step [expr {[lindex $errors $compared_index] - $skew_zero}]

# Model run started the same way
# The model starts from the same preset and hold, at the frequency offset
# that the transistor run measured while held, with DIV placed where the
# transistor run had it on the compared edge.
set model_dir [file join $run_dir model]
set logic [model::compile_logic $model_dir]
set model_oscillator [dict merge $oscillator [dict create tref0 $reference_period psi0 0.0 steps 0]]
dict set model_oscillator df 0.0
dict set model_oscillator df [expr {$ratio / ($reference_period + $drift_per_cycle) \
    - [model::frequency $model_oscillator $band $preset]}]
set model_stop [expr {($stop_cycle + 1) * $reference_period + $release}]
set model_settings [dict create osc $model_oscillator library $osc_library clock 0 \
    logic $logic release $release drift {} phases [list [list until $model_stop]] stop $model_stop]
set model_writes [preset_writes $band $preset $gain_steps $hold]

# Skew of the model at a logic cycle, from its DIV lead on the reference grid
proc model_skews {result} {
    set skews {}
    foreach pair [dict get $result leads] {
        lassign $pair time lead
        lappend skews $time [expr {-$lead}]
    }
    return $skews
}
proc model_skew_at {result cycle} {
    global reference_period
    set time [expr {$cycle * $reference_period}]
    foreach {t skew} [model_skews $result] {
        if {abs($t - $time) < 1e-12} { return $skew }
    }
    fail "the model run has no DIV lead at cycle $cycle"
}

for {set pass 1} {$pass <= 2} {incr pass} {
    if {[catch {model::run [file join $model_dir pass$pass] $model_settings $model_writes} model_result]} {
        fail "model run failed: $model_result"
    }
    set model_skew [model_skew_at $model_result $compared_cycle]
    set shift [expr {[lindex $errors $compared_index] - $model_skew}]
    progress [format "model pass %d: DIV at %.2f ps on cycle %d, transistors at %.2f ps" \
        $pass [expr {$model_skew * 1e12}] $compared_cycle [expr {[lindex $errors $compared_index] * 1e12}]]
    dict set model_settings osc psi0 [expr {[dict get $model_settings osc psi0] - $shift / $reference_period}]
}
if {abs($shift) > 0.1 * $tau} { fail [format "the model's DIV could not be placed (%.2f ps off)" [expr {$shift * 1e12}]] }
lassign [first_correction [dict get $model_result trace] $preset] model_correction_cycle model_correction_time
if {$model_correction_cycle != $correction_cycle} {
    fail "the model's first update came on cycle $model_correction_cycle, the transistors' on $correction_cycle"
}
set model_trajectory {}
foreach {t skew} [model_skews $model_result] {
    if {$t > $model_correction_time + 1e-12} { lappend model_trajectory $skew }
}
write_list [file join $run_dir model_errors.txt] $model_trajectory
set agreement [measure::agreement_pct $model_trajectory $transistor_trajectory $step $agreement_window]
progress [format "model against transistors: %.1f %% of a %.1f ps step over %d cycles" \
    $agreement [expr {$step * 1e12}] $agreement_window]

# Logic power from the synthesised netlist with this run's codes
progress "logic power from the synthesised logic"
if {[catch {exec tclsh [file join $root flow logic_power.tcl] --script [file join $closed_dir script.txt] --from $first_clean_cycle \
        [file join $closed_dir trace.txt] [file join $run_dir logic_power] 2>@1} output]} {
    fail "logic power failed: [lindex [split [string trim $output] \n] end]"
}
if {![regexp -line {^logic_power_mw = ([-+0-9.eE]+)$} $output -> logic_mw]} { fail "logic power printed no figure" }

# Settling run's figures
if {$mode eq "tworun"} {
    set status [catch {close $settling_child} message]
    set handle [open $settling_log r]
    set text [read $handle]
    close $handle
    # Echo the child's lines with no equals sign, so that only the figures below read as figures
    foreach line [split [string trim $text] \n] { puts "  [string map {= :} $line]" }
    if {$status} { fail "the settling run failed: $message" }
    foreach name {lock_drift_ps lock_spread_ps settling_cycles settling_cpu_s} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} { fail "the settling run printed no $name" }
        dict set results $name $value
    }
}

# Figures
puts [format "band = %d" $band]
puts [format "preset_fine = %d" $preset]
puts [format "kdco_mhz = %.4f" [expr {$kdco / 1e6}]]
puts [format "tau_ps = %.3f" [expr {$tau * 1e12}]]
puts [format "gain_steps = %.4f" $gain_steps]
puts [format "step_tau = %.2f" [expr {$step / $tau}]]
puts [format "offset_mhz = %.4f" [expr {$offset_hz / 1e6}]]
dict for {name value} $weights { puts [format "fine_%s_lsb = %.3f" $name $value] }
dict for {name value} $results { puts "$name = $value" }
if {$mode eq "loop"} {
    set drift [measure::lock_drift $errors $window]
    set spread [measure::lock_spread $errors $window]
    puts [format "lock_drift_ps = %.3f" [expr {$drift * 1e12}]]
    puts [format "lock_spread_ps = %.3f" [expr {$spread * 1e12}]]
}
puts [format "count_errors = %d" $count_errors]
puts [format "sign_errors = %d" $sign_errors]
puts [format "sign_cycles = %d" $judged]
puts [format "model_error_pct = %.2f" $agreement]
puts [format "transistor_power_mw = %.4f" [expr {$transistor_power * 1e3}]]
puts [format "logic_power_mw = %.4f" $logic_mw]
puts [format "power_mw = %.4f" [expr {$transistor_power * 1e3 + $logic_mw}]]
puts [format "transistor_cpu_s = %.0f" $transistor_seconds]
puts [format "transistor_points = %d" $transistor_points]
puts [op::report lawtick]
puts [format "bench_cpu_s = %.0f" [expr {[model::child_cpu] - $began}]]
