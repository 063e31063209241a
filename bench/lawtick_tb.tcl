#!/usr/bin/env tclsh
# Lawtick closed loop on transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib measure.tcl]
source [file join $root bench lib dco.tcl]

# Loop settings
set target_hz 3.0e9
set ratio 12
set reference_period 4e-9
set nominal_tau 6.0e-12
set loop_gain 0.14
set integral_gain 1.5e-3
set step_taus 6.0
set first_cycle 2
set cycles 62
set window 20
set max_step 2e-12
set sample_step 20e-12

proc fail {message} {
    puts "loop: $message"
    exit 1
}

proc progress {message} {
    puts "loop: $message"
    flush stdout
}

set mode [expr {[llength $argv] ? [lindex $argv 0] : "loop"}]
if {$mode ne "loop"} { fail "unknown mode '$mode' (the model mode is not built yet)" }
set corner [spice::corner_name [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]]
set run_dir [spice::run_dir loop $corner]
set vdd [spice::vdd $corner]
progress "corner $corner, runs in $run_dir"

# Run the whole transistor loop in sign-off at the typical corner only
# At tt it takes about 50 minutes of CPU. Other corners need the two-run
# substitute (behavioural settling run and ten transistor cycles in lock),
# which is not built yet, so they fail here rather than pass unrun.
if {$corner ne "tt" && [info exists env(SIGNOFF_CORNER)]} {
    fail "the whole transistor loop at $corner is not run in sign-off: it takes about 50 minutes, and the two-run substitute is not built yet (make loop CORNER=$corner runs it)"
}

# Compile the loop filter for d_cosim
set vvp [file join $run_dir lawtick_filter_cosim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl lawtick_filter.sv] \
        [file join $root rtl lawtick_filter_cosim.sv]} message]} {
    fail "iverilog failed: $message"
}

# Choose the band and measure two fine codes on transistors
progress "choosing the band for [expr {$target_hz / 1e9}] GHz"
if {[catch {
    set band [dco::band_for $target_hz [file join $run_dir band]]
    set low_code 64
    set high_code 192
    set f_low [dco::frequency [file join $run_dir fine_low] $band $low_code]
    set f_high [dco::frequency [file join $run_dir fine_high] $band $high_code]
} message]} {
    fail "DCO measurement failed: $message"
}
set kdco [expr {($f_high - $f_low) / ($high_code - $low_code)}]
if {$kdco <= 0} { fail "the fine code does not raise the frequency (Kdco [expr {$kdco / 1e6}] MHz)" }
set estimate [expr {round($low_code + ($target_hz - $f_low) / $kdco)}]
progress [format "band %d: %.4f GHz at %d, %.4f GHz at %d, Kdco %.3f MHz" \
    $band [expr {$f_low / 1e9}] $low_code [expr {$f_high / 1e9}] $high_code [expr {$kdco / 1e6}]]

# Refine the preset to the code nearest the target
set preset ""
set best ""
foreach code [list $estimate [expr {$estimate - 1}] [expr {$estimate + 1}]] {
    if {$code < 0 || $code > 255} continue
    set f [dco::frequency [file join $run_dir fine_$code] $band $code]
    set miss [expr {abs($f - $target_hz)}]
    progress [format "fine %d: %.5f GHz" $code [expr {$f / 1e9}]]
    if {$best eq "" || $miss < $best} {
        set best $miss
        set preset $code
        set preset_hz $f
    }
}
if {$preset eq ""} { fail "the target lies outside band $band" }
if {$best > 0.5 * $kdco} {
    fail [format "the nearest code %d misses the target by %.2f codes" $preset [expr {$best / $kdco}]]
}

# Scale the filter from the measured gain
set gain_steps [expr {$kdco * $reference_period / ($target_hz * $nominal_tau)}]
set kp [expr {round(256.0 * $loop_gain / $gain_steps)}]
set ki [expr {round(32768.0 * $integral_gain / $gain_steps)}]
if {$kp < 1 || $kp > 2047 || $ki < 1 || $ki > 4095} {
    fail [format "G = %.4f gives gains outside the filter's range (kp %d, ki %d)" $gain_steps $kp $ki]
}
progress [format "preset fine %d (%.5f GHz), G %.4f, kp %d/256, ki %d/32768" \
    $preset [expr {$preset_hz / 1e9}] $gain_steps $kp $ki]

# Write the loop deck
proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc loop_deck {settings} {
    global vdd root vvp
    dict with settings {}
    set lines [list "Lawtick closed loop" [spice::header] [spice::netlist_include] ""]

    # Supplies
    lappend lines "Vdd vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}"

    # Reference from off the block, behind its source resistance
    lappend lines "Vref ref_source 0 pulse(0 {vdd} $reference_delay 100p 100p 1.9n 4n)" \
        "Rref ref_source ref_in 1k"

    # Static codes and enables from the logic
    set static {}
    foreach name {BAND4 BAND3 BAND2 BAND1 BAND0} value [bits $band 5] { lappend static $name $value }
    foreach name {DIV_N3 DIV_N2 DIV_N1 DIV_N0} value [bits $ratio 4] { lappend static $name $value }
    lappend static BIAS_EN 1
    foreach {name value} $static {
        set level [expr {$value ? "{vdd}" : "0"}]
        lappend lines "V[string tolower $name] [string tolower $name]_x 0 $level" \
            "X[string tolower $name] [string tolower $name]_x [string tolower $name] vlogic 0 logic_buf"
    }
    set enable_stop [expr {$enable_time + 20e-12}]
    foreach name {dco_en div_rstb} {
        lappend lines "V$name ${name}_x 0 pwl(0 0 $enable_time 0 $enable_stop {vdd})" \
            "X$name ${name}_x $name vlogic 0 logic_buf"
    }
    set gate_time [expr {$enable_time + 5e-9}]
    lappend lines "Vgate_en gate_en_x 0 pwl(0 0 $gate_time 0 [expr {$gate_time + 20e-12}] {vdd})" \
        "Xgate_en gate_en_x gate_en vlogic 0 logic_buf" \
        "Vrst_n rst_n 0 pwl(0 0 $release_time 0 [expr {$release_time + 20e-12}] {vdd})"

    # Loop filter through d_cosim
    set tdc_nodes {}
    set tdc_digital {}
    for {set k 15} {$k >= 0} {incr k -1} {
        lappend tdc_nodes tdc$k
        lappend tdc_digital tdc${k}_d
    }
    set fine_digital {}
    set fine_analog {}
    set fine_nodes {}
    for {set k 7} {$k >= 0} {incr k -1} {
        lappend fine_digital fine${k}_d
        lappend fine_analog fine${k}_x
        lappend fine_nodes fine$k
    }
    lappend lines \
        ".model lawtick_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p" \
        ".model lawtick_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p" \
        ".model lawtick_filter d_cosim simulation=\"ivlng\" delay=1p sim_args=\[\"$vvp\" \"+fine_preset=$preset\" \"+kp=$kp\" \"+ki=$ki\"\]" \
        "abridge_in \[ckref rst_n $tdc_nodes\] \[ckref_d rst_n_d $tdc_digital\] lawtick_to_digital" \
        "afilter \[ckref_d rst_n_d $tdc_digital\] \[$fine_digital\] lawtick_filter" \
        "abridge_out \[$fine_digital\] \[$fine_analog\] lawtick_to_analog"
    foreach analog $fine_analog node $fine_nodes {
        lappend lines "X$node $analog $node vlogic 0 logic_buf"
    }

    # Lawtick and its loads
    set ports [list ref_in bias_en dco_en band4 band3 band2 band1 band0 {*}$fine_nodes \
        div_n3 div_n2 div_n1 div_n0 div_rstb gate_en ckref div {*}$tdc_nodes ckout vdd 0]
    lappend lines "Xlawtick $ports lawtick" "Ckout ckout 0 50f"
    set index 0
    foreach net [lrange $ports 0 end-3] {
        lappend lines "Cwire[incr index] $net 0 {wire_ff*1f}"
    }

    # Run and write the waveforms
    # Keep only the probed vectors, because storing every node of about a
    # thousand devices at every time point costs memory and time
    set probes [concat ckref div vdd#branch $tdc_nodes $fine_nodes]
    lappend lines ".options method=trap" ".control" \
        "save [join $probes { }]" \
        "tran $sample_step $stop_time 0 $max_step" \
        "rusage totiter traniter tranpoints accept rejected time" \
        "wrdata edges.txt v(ckref) v(div) i(vdd)" \
        "linearize [join [lmap node [concat $tdc_nodes $fine_nodes] {string cat "v($node)"}] { }]" \
        "wrdata codes.txt [join [lmap node [concat $tdc_nodes $fine_nodes] {string cat "v($node)"}] { }]" \
        "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

proc run_loop {name settings} {
    global run_dir
    set dir [file join $run_dir $name]
    file mkdir $dir
    set handle [open [file join $dir loop.sp] w]
    puts $handle [loop_deck $settings]
    close $handle
    set started [clock milliseconds]
    set log [spice::run $dir loop.sp]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [list $dir $log $seconds]
}

proc edge_times {dir} {
    global vdd
    set data [measure::read_wrdata [file join $dir edges.txt] {ckref div supply}]
    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set reference [measure::crossings $time [dict get $data ckref] $half rise [expr {0.1 * $vdd}]]
    set divided [measure::crossings $time [dict get $data div] $half rise [expr {0.1 * $vdd}]]
    return [list $data $reference $divided]
}

set settings [dict create band $band ratio $ratio preset $preset kp $kp ki $ki \
    reference_period $reference_period reference_delay 1n max_step $max_step sample_step $sample_step]

# TDC code read by the filter at a reference edge
proc tdc_code {dir edge} {
    global vdd
    set names {}
    for {set k 15} {$k >= 0} {incr k -1} { lappend names tdc$k }
    for {set k 7} {$k >= 0} {incr k -1} { lappend names fine$k }
    set samples [measure::read_wrdata [file join $dir codes.txt] $names]
    set index [measure::sample_index [dict get $samples time] [expr {$edge - 100e-12}]]
    set code 0
    for {set k 0} {$k < 16} {incr k} {
        incr code [expr {[lindex [dict get $samples tdc$k] $index] > $vdd / 2.0}]
    }
    return $code
}

# Move the enable so that every divided-clock edge moves by the same time
proc shifted_enable {enable shift} {
    global reference_period
    set enable [expr {$enable + $shift}]
    while {$enable < 1e-9} { set enable [expr {$enable + $reference_period}] }
    while {$enable > 1e-9 + $reference_period} { set enable [expr {$enable - $reference_period}] }
    return $enable
}

# Find the skew at which the TDC reads 8, with the loop open
#
# Each open run reads the code that the compared reference edge samples. A
# saturated code moves the next run by more than half the line.
set enable_time 2e-9
set target ""
set zero ""
set compared_edge [expr {1e-9 + $first_cycle * $reference_period}]
dict set settings stop_time [expr {$compared_edge + $reference_period + 0.5e-9}]
dict set settings release_time [expr {$compared_edge + 2 * $reference_period}]
for {set attempt 1} {$attempt <= 4 && $zero eq ""} {incr attempt} {
    dict set settings enable_time $enable_time
    progress [format "open-loop run %d, enable at %.1f ps" $attempt [expr {$enable_time * 1e12}]]
    if {[catch {run_loop timing$attempt $settings} result]} { fail $result }
    lassign $result timing_dir timing_log timing_seconds
    lassign [edge_times $timing_dir] data reference divided
    if {[llength $reference] < $first_cycle + 2} { fail "too few reference edges in the open-loop run" }
    set skew ""
    foreach edge $divided {
        set difference [expr {$edge - [lindex $reference $first_cycle]}]
        if {abs($difference) < $reference_period / 2.0} { set skew $difference }
    }
    if {$skew eq ""} { fail "no divided-clock edge near the compared reference edge" }
    set code [tdc_code $timing_dir [lindex $reference [expr {$first_cycle + 1}]]]
    progress [format "skew %.1f ps reads code %d" [expr {$skew * 1e12}] $code]
    if {$code > 0 && $code < 16} {
        set zero [expr {$skew + ($code - 8) * $nominal_tau}]
        break
    }
    if {$target eq ""} {
        set target 0.0
    } elseif {$code == 0} {
        set target [expr {$skew - 10 * $nominal_tau}]
    } else {
        set target [expr {$skew + 10 * $nominal_tau}]
    }
    set enable_time [shifted_enable $enable_time [expr {$target - $skew}]]
}
if {$zero eq ""} { fail "no open-loop run read an unsaturated code" }

# Delay the enable so that the compared edge lands the phase step late
set enable_time [shifted_enable $enable_time [expr {$zero + $step_taus * $nominal_tau - $skew}]]
progress [format "TDC zero at a skew of %.1f ps" [expr {$zero * 1e12}]]

# Release the filter after the first compared code is retimed
set release_time [expr {$compared_edge + 0.6 * $reference_period}]

# Close the loop
set stop_time [expr {$compared_edge + ($cycles + 0.5) * $reference_period}]
dict set settings enable_time $enable_time
dict set settings release_time $release_time
dict set settings stop_time $stop_time
progress [format "closed-loop run to %.1f ns, enable at %.1f ps, reset released at %.1f ps" \
    [expr {$stop_time * 1e9}] [expr {$enable_time * 1e12}] [expr {$release_time * 1e12}]]
if {[catch {run_loop closed $settings} result]} { fail $result }
lassign $result loop_dir loop_log loop_seconds
lassign [edge_times $loop_dir] data reference divided

# Edge errors from the first compared cycle on
set errors [measure::edge_errors [lrange $reference $first_cycle end] $divided]
if {[llength $errors] < 2 * $window} { fail "only [llength $errors] edge errors were measured" }
set lock_error [measure::mean [lrange $errors end-[expr {$window - 1}] end]]
set step [expr {[lindex $errors 0] - $lock_error}]
set drift [measure::lock_drift $errors $window]
set spread [measure::lock_spread $errors $window]

# Transistor power over the last window
set start [lindex $reference end-$window]
set stop [lindex $reference end]
set power [measure::average_power [dict get $data time] [dict get $data supply] $vdd $start $stop]

# Codes that the filter read, sampled just before each reference edge
set names {}
for {set k 15} {$k >= 0} {incr k -1} { lappend names tdc$k }
for {set k 7} {$k >= 0} {incr k -1} { lappend names fine$k }
set samples [measure::read_wrdata [file join $loop_dir codes.txt] $names]
set sample_time [dict get $samples time]
set trace [list "# TDC bits that the filter read in the closed loop at $corner, tdc15 first" \
    "kp = $kp" "ki = $ki" "fine_preset = $preset"]
set fine_codes {}
foreach edge [lrange $reference [expr {$first_cycle + 1}] end] {
    set index [measure::sample_index $sample_time [expr {$edge - 100e-12}]]
    set word ""
    for {set k 15} {$k >= 0} {incr k -1} {
        append word [expr {[lindex [dict get $samples tdc$k] $index] > $vdd / 2.0}]
    }
    lappend trace $word
    set fine 0
    for {set k 7} {$k >= 0} {incr k -1} {
        set fine [expr {2 * $fine + ([lindex [dict get $samples fine$k] $index] > $vdd / 2.0)}]
    }
    lappend fine_codes $fine
}
set handle [open [file join $run_dir codes.txt] w]
puts $handle [join $trace \n]
close $handle
set handle [open [file join $run_dir fine.txt] w]
puts $handle [join $fine_codes \n]
close $handle
progress "fine codes: [join $fine_codes { }]"

# Logic power from its synthesised netlist with these codes
progress "logic power from the synthesised filter"
if {[catch {exec tclsh [file join $root flow logic_power.tcl] [file join $run_dir codes.txt] \
        [file join $run_dir logic_power] 2>@1} output]} {
    fail "logic power failed: [lindex [split [string trim $output] \n] end]"
}
if {![regexp -line {^logic_power_mw = ([-+0-9.eE]+)$} $output -> logic_mw]} {
    fail "logic power printed no figure"
}

# Simulator effort
if {![regexp {Transient timepoints\s*=\s*(\d+)} $loop_log -> points]} { fail "no time-point count in the log" }
if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.]+)} $loop_log -> analysis]} { fail "no analysis time in the log" }

set handle [open [file join $run_dir errors.txt] w]
foreach value $errors { puts $handle $value }
close $handle

progress [format "phase step %.1f ps (%.2f tau), %d cycles, %.0f s of analysis, %d time points" \
    [expr {$step * 1e12}] [expr {$step / $nominal_tau}] [llength $errors] $analysis $points]
puts [format "band = %d" $band]
puts [format "preset_fine = %d" $preset]
puts [format "kdco_mhz = %.4f" [expr {$kdco / 1e6}]]
puts [format "gain_steps = %.4f" $gain_steps]
puts [format "tdc_zero_ps = %.2f" [expr {$zero * 1e12}]]
puts [format "step_tau = %.2f" [expr {$step / $nominal_tau}]]
puts [format "lock_error_ps = %.2f" [expr {$lock_error * 1e12}]]
puts [format "cycles = %d" [llength $errors]]
puts [format "lock_drift_ps = %.3f" [expr {$drift * 1e12}]]
puts [format "lock_spread_ps = %.3f" [expr {$spread * 1e12}]]
puts [format "transistor_power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "logic_power_mw = %.4f" $logic_mw]
puts [format "power_mw = %.3f" [expr {$power * 1e3 + $logic_mw}]]
puts [format "cpu_s = %.0f" $analysis]
puts [format "time_points = %d" $points]
