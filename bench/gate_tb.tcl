#!/usr/bin/env tclsh
# Output gate testbench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib gate_stop.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : [spice::corner_name tt]}]
set vdd [spice::vdd $corner]
set dir [spice::run_dir outgate $corner]

set cells {outgate sync_flop icg clkbuf gate_inv gate_inv_x4}
set frequency 3.0e9
set edge 15e-12
set period [expr {round(1e14 / $frequency) * 1e-14}]

proc fail {message} {
    puts stderr "gate_tb: $message"
    exit 1
}

proc ps {time} {
    return [format %.2fp [expr {$time * 1e12}]]
}

# Plan GATE_EN in CK periods after the clock starts
# GATE_EN is already high when the clock starts, so the first pulses test the
# hold after RUN. Then each burst opens and closes the gate at a new phase.
# The coarse phases cover a whole period and the fine ones straddle the
# sampling edge of the first flop, which a coarse run placed near 0.97 of a
# period after the clock source's edge. Open for 5 cycles and closed for 4,
# every burst still holds at least 3 required pulses and 3 CK edges with the
# gate closed.
set phases {}
for {set step 0} {$step < 24} {incr step} {
    lappend phases [expr {$step / 24.0}]
}
foreach offset {-9 -6 -4 -2 0 2 4 6 9} {
    lappend phases [expr {0.97 + $offset * 1e-12 / $period}]
}
set events [list [list 10.3 0]]
set cycle 15
set count [llength $phases]
for {set index 0} {$index < $count} {incr index} {
    set rise [lindex $phases $index]
    set fall [lindex $phases [expr {($index * 7 + 5) % $count}]]
    lappend events [list [expr {$cycle + $rise}] 1] [list [expr {$cycle + 5 + $fall}] 0]
    incr cycle 9
}

# Leave the gate open at the end to measure edges and power
# The window starts two cycles after the latest first pulse. The run ends
# 5.5 cycles after GATE_EN falls, so the edges after the last window are seen.
set power_from [expr {$cycle + 6}]
set power_to [expr {$power_from + 12}]
lappend events [list [expr {$cycle + 0.5}] 1] [list [expr {$power_to + 0.5}] 0]
set finish_cycles [expr {$power_to + 6}]

# Write the deck
# The pulse source behind two inverters stands in for the DCO output buffer,
# and single inverters stand in for the logic's GATE_EN buffer and the DCO's
# RUN driver.
set start 1e-9
set deck {}
lappend deck "* Output gate at 3.0 GHz, $corner"
lappend deck [spice::header $corner]
lappend deck [spice::netlist_include $cells]
lappend deck "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"

lappend deck "* Clock from the DCO output buffer, low until the oscillator starts"
lappend deck "Vck ck_src 0 pulse(0 {vdd} [ps $start] [ps $edge] [ps $edge] [ps [expr {$period / 2 - $edge}]] [ps $period])"
lappend deck "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"

lappend deck "* GATE_EN from the logic and RUN from the DCO, inverted by their buffers"
set run_rise [expr {$start - 300e-12}]
lappend deck "Vrun run_src 0 pwl(0 {vdd} [ps $run_rise] {vdd} [ps [expr {$run_rise + $edge}]] 0)"
lappend deck "Xrun_buf run_src run vdd vss gate_inv"
set points [list 0 0]
set level 0
foreach event $events {
    lassign $event time value
    set time [expr {$start + $time * $period}]
    lappend points [ps $time] [expr {$level ? $vdd : 0}] [ps [expr {$time + $edge}]] [expr {$value ? 0 : $vdd}]
    set level [expr {!$value}]
}
lappend deck "Vgate gate_src 0 pwl($points)"
lappend deck "Xgate_buf gate_src gate_en vdd vss gate_inv"

lappend deck "* Gate, loaded with the specified 50 fF, which stands for the customer's clock net"
lappend deck "Xdut ck gate_en run ckout vdd_dut vss outgate"
lappend deck "Cload ckout vss 50f"

# Find the stopped state at a loose tolerance, because the operating point
# does not converge at ff and -40 C with the default one. The transient
# starts from it, which stands for a stop of any length.
set start_deck [concat $deck [list ".control" "option reltol=0.01" "op" "wrnodev start.ic" "echo analysis_done" ".endc" ".end"]]
set handle [open [file join $dir start.sp] w]
puts $handle [join $start_deck \n]
close $handle

# Step at most 2 ps, because longer steps stall on the ASAP7 edges
lappend deck ".include start.ic"
lappend deck ".tran 1p [ps [expr {$start + $finish_cycles * $period}]] 0 2p uic"
lappend deck ".control" "run" "rusage tranpoints traniter" "set wr_singlescale" "set wr_vecnames"
lappend deck "wrdata wave.txt v(ck) v(ckout) v(gate_en) v(run)"
set from [expr {$start + $power_from * $period}]
set to [expr {$start + $power_to * $period}]
lappend deck "meas tran supply_current avg i(Vdut) from=[ps $from] to=[ps $to]"
lappend deck "let supply_power = -supply_current * $vdd"
lappend deck "print supply_power"
lappend deck "echo analysis_done" ".endc" ".end"

set handle [open [file join $dir outgate.sp] w]
puts $handle [join $deck \n]
close $handle

# Plan the stop cases
# The clock restarts at the start of each segment and stops at its end for at
# least 1 us, at the level that its edge count leaves. The enables change at
# times given in CK periods from the restart. The run starts from the same
# stopped state as the sweep, with GATE_EN high and RUN low.
#   hold 1: CK high, gate enabled, RUN high (the oscillator stalls high)
#   hold 2: CK low, gate enabled, RUN high (the oscillator stalls low)
#   hold 3: CK low, gate disabled, RUN low (a stop, and the bias wait of a restart)
#   hold 4: CK high, gate disabled, RUN high
set segments {
    {low 25 {{run -0.9 1}}}
    {high 13 {}}
    {low 18 {{gate 3.4 0} {run 9.2 0}}}
    {low 37 {{run -0.9 1} {gate 8.3 1} {gate 13.6 0}}}
    {high 33 {{gate 8.4 1}}}
}
set hold_levels {high low low high}
set hold_time 1e-6
set segment_cycles 18
set settle 0.5e-9
set lead 0.1e-9
set span [expr {$segment_cycles * $period + $hold_time}]
set tail_cycles 18

# Place every clock edge and enable change
set ck_edges {}
set enable_events {run {} gate {}}
set holds {}
set busy {}
set index 0
foreach segment $segments {
    lassign $segment level count events
    set restart [expr {$start + $index * $span}]
    set value [expr {$level eq "high"}]
    if {$index > 0 && $level ne [lindex $hold_levels $index-1]} { fail "segment $index starts from the wrong level" }
    for {set edge_number 0} {$edge_number < $count} {incr edge_number} {
        set value [expr {!$value}]
        lappend ck_edges [list [expr {$restart + $edge_number * $period / 2}] $value]
    }
    set last [expr {$restart + ($count - 1) * $period / 2}]
    if {$last > $restart + $segment_cycles * $period} { fail "segment $index runs past its window" }
    if {$index < [llength $hold_levels]} {
        if {$value != ([lindex $hold_levels $index] eq "high")} { fail "segment $index stops at the wrong level" }
        lappend holds [list [expr {$last + $settle}] [expr {$restart + $span}]]
    }
    set first $restart
    foreach event $events {
        lassign $event name at level
        set time [expr {$restart + $at * $period}]
        dict lappend enable_events $name [list $time $level]
        set first [expr {min($first, $time)}]
        set last [expr {max($last, $time + $edge)}]
    }
    lappend busy [list $first $last]
    incr index
}
set stop_end [expr {$start + ($index - 1) * $span + $tail_cycles * $period}]
lset busy end 1 $stop_end

# Fail on a change outside the busy spans, where the step may be coarse
foreach change [concat $ck_edges {*}[dict values $enable_events]] {
    set time [lindex $change 0]
    set inside 0
    foreach span_times $busy {
        lassign $span_times opens closes
        if {$time >= $opens && $time <= $closes} { set inside 1 }
    }
    if {!$inside} { fail "a source change at [ps $time] lies outside the busy spans of the stop run" }
}

# Piecewise-linear source from {time level} changes, inverted when asked
proc pwl {changes initial inverted} {
    global vdd edge
    set level $initial
    set points [list 0 [expr {($level ^ $inverted) ? $vdd : 0}]]
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time value
        lappend points [ps $time] [expr {($level ^ $inverted) ? $vdd : 0}] \
            [ps [expr {$time + $edge}]] [expr {($value ^ $inverted) ? $vdd : 0}]
        set level $value
    }
    return "pwl([join $points])"
}

# Write the stop deck
# One step bound of the loop decks a segment keeps the step at 2 ps from just
# before its first edge to the end of its settling, and lets it grow to 20 ns
# over the held clock, where nothing switches. The first bound also holds 2 ps
# from time 0, while the nodes settle from their initial conditions.
set coarse_step 20e-9
set stops {}
lappend stops "* Output gate with the clock held high and low, $corner"
lappend stops [spice::header $corner]
lappend stops [spice::netlist_include $cells]
lappend stops "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"
lappend stops "Vck ck_src 0 [pwl $ck_edges 0 0]"
lappend stops "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"
lappend stops "Vrun run_src 0 [pwl [dict get $enable_events run] 0 1]"
lappend stops "Xrun_buf run_src run vdd vss gate_inv"
lappend stops "Vgate gate_src 0 [pwl [dict get $enable_events gate] 1 1]"
lappend stops "Xgate_buf gate_src gate_en vdd vss gate_inv"
lappend stops "Xdut ck gate_en run ckout vdd_dut vss outgate"
lappend stops "Cload ckout vss 50f"
set index 0
foreach window $busy {
    lassign $window opens closes
    set opens [expr {$opens - $lead}]
    set closes [expr {$closes + $settle}]
    set first [expr {$index == 0 ? $opens : 0}]
    lappend stops [format ".model step_bound$index lawtick_step start=%.6g tref0=%.6g tref=1 before=0 after=%.6g fine=2e-12 coarse=%.6g" \
        $first $opens [expr {$closes - $opens}] $coarse_step]
    lappend stops "Nstep$index step_node$index step_bound$index"
    incr index
}
lappend stops ".include start.ic"
lappend stops ".tran 1p [ps $stop_end] 0 [ps $coarse_step] uic"
lappend stops ".control" "run" "rusage tranpoints traniter" "set wr_singlescale" "set wr_vecnames"
lappend stops "wrdata stops.txt v(ck) v(ckout) v(gate_en) v(run)"
lappend stops "echo analysis_done" ".endc" ".end"

set handle [open [file join $dir stops.sp] w]
puts $handle [join $stops \n]
close $handle

# Compile the step bound
set step_library [file join $dir lawtick_step.osdi]
if {[catch {exec openvaf [file join [file dirname [info script]] .. model lawtick_step.va] -o $step_library 2>@1} message]} {
    fail "openvaf failed on lawtick_step.va: $message"
}
if {![file exists $step_library]} { fail "openvaf wrote no $step_library" }

puts "gate_tb: $corner, 3.0 GHz, [llength $phases] enable phases, clock stopped before start"
set started [clock milliseconds]
set cpu_started [spice::child_cpu]
file delete -force [file join $dir start.ic]
if {[catch {spice::run $dir start.sp} log]} { fail $log }
if {![file exists [file join $dir start.ic]]} { fail "no stopped state" }
if {[catch {spice::run $dir outgate.sp} log]} { fail $log }
set sweep_cpu [expr {[spice::child_cpu] - $cpu_started}]
puts "gate_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

puts "gate_tb: [llength $holds] stops of the clock for [format %.0f [expr {$hold_time * 1e9}]] ns, high and low, enabled and disabled"
set started [clock milliseconds]
set cpu_started [spice::child_cpu]
if {[catch {spice::run $dir stops.sp stops.log [list $step_library]} message]} { fail $message }
set stop_cpu [expr {[spice::child_cpu] - $cpu_started}]
puts "gate_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Skip the first 0.5 ns, where the nodes settle from their initial conditions
if {[catch {measure::read_wrdata [file join $dir wave.txt] {ck ckout gate_en run}} data]} { fail $data }
if {[catch {measure::samples_after $data 0.5e-9} data]} { fail $data }
set time [dict get $data time]
if {[llength $time] < 100} { fail "no waveform" }

set half [expr {$vdd / 2.0}]
set ck [measure::crossings $time [dict get $data ck] $half rise]
set out_rise [measure::crossings $time [dict get $data ckout] $half rise]
set out_fall [measure::crossings $time [dict get $data ckout] $half fall]
set enable_rise [measure::crossings $time [dict get $data gate_en] $half rise]
set enable_fall [measure::crossings $time [dict get $data gate_en] $half fall]
set run_rise [measure::crossings $time [dict get $data run] $half rise]
if {[llength $ck] == 0} { fail "CK never rose" }
if {[llength $run_rise] != 1} { fail "RUN did not rise once" }
if {[llength $out_rise] == 0} { fail "CKOUT never rose" }

# Open windows in CK edge indices
# A pulse may pass from the third CK edge after GATE_EN rises to the third
# after it falls, because either of two edges may sample an asynchronous
# enable. Pulses are required from the fourth edge after the rise to the
# second after the fall. At start the hold releases on the fourth edge after
# RUN, so the first pulse is due on exactly the seventh.
set run_edge [measure::edge_index $ck [lindex $run_rise 0]]
set windows {}
set required {}
set rises [linsert $enable_rise 0 [lindex $time 0]]
if {[llength $rises] != [llength $enable_fall]} { fail "GATE_EN edges do not pair up" }
foreach rise $rises fall $enable_fall {
    set first [expr {[measure::edge_index $ck $rise] + 3}]
    set last [expr {[measure::edge_index $ck $fall] + 3}]
    if {$rise == [lindex $time 0]} {
        set first [expr {$run_edge + 7}]
        lappend required [list $first [expr {$last - 1}]]
    } else {
        lappend required [list [expr {$first + 1}] [expr {$last - 1}]]
    }
    lappend windows [list $first $last]
}

# Count edges while the gate is disabled, and pulses a working gate must pass
if {[catch {
    set early [measure::edges_outside $ck $windows [concat $out_rise $out_fall]]
    set missing [measure::missing_pulses $ck $required $out_rise]
} message]} { fail $message }

# Count runts, high and low, against 40 % of the period
if {[catch {
    set runts [measure::runts $out_rise $out_fall [expr {0.4 * $period}]]
    set shortest [expr {min($period, [measure::shortest_pulse $out_rise $out_fall])}]
} message]} { fail $message }

# Count CK edges after RUN up to the first pulse
set start_cycles [expr {[measure::edge_index $ck [lindex $out_rise 0]] - $run_edge}]

# Average the 10 to 90 % edge times over the power window
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
if {[catch {
    set rise_time [measure::transition $time [dict get $data ckout] $low $high rise $from $to]
    set fall_time [measure::transition $time [dict get $data ckout] $low $high fall $from $to]
} message]} { fail "CKOUT: $message" }

set values [spice::values $log]
if {![dict exists $values supply_power]} { fail "supply power was not measured" }

# Read the stop run
if {[catch {measure::read_wrdata [file join $dir stops.txt] {ck ckout gate_en run}} data]} { fail $data }
if {[catch {measure::samples_after $data 0.5e-9} data]} { fail $data }
set time [dict get $data time]
if {[llength $time] < 100} { fail "no waveform of the stop run" }
set stop_ck [measure::crossings $time [dict get $data ck] $half rise]
set stop_rise [measure::crossings $time [dict get $data ckout] $half rise]
set stop_fall [measure::crossings $time [dict get $data ckout] $half fall]
set stop_enable_rise [measure::crossings $time [dict get $data gate_en] $half rise]
set stop_enable_fall [measure::crossings $time [dict get $data gate_en] $half fall]
set stop_run [measure::crossings $time [dict get $data run] $half rise]
set planned [llength [lsearch -all -index 1 $ck_edges 1]]
if {[llength $stop_ck] != $planned} { fail "the stop run has [llength $stop_ck] CK rising edges, not $planned" }
if {[llength $stop_run] != 2} { fail "RUN did not rise twice in the stop run" }
if {[llength $stop_rise] == 0} { fail "CKOUT never rose in the stop run" }

# Open windows of the stop run, as in the sweep
# GATE_EN is high from the start, so the first window opens on the seventh
# edge after RUN rises. GATE_EN later rises well after the second rise of
# RUN, so the hold has ended by then.
set stop_windows {}
set stop_required {}
set rises [linsert $stop_enable_rise 0 [lindex $time 0]]
if {[llength $rises] != [llength $stop_enable_fall] + 1} { fail "GATE_EN edges of the stop run do not pair up" }
lappend stop_enable_fall [lindex $time end]
foreach rise $rises fall $stop_enable_fall {
    set last [expr {[measure::edge_index $stop_ck $fall] + 3}]
    if {$rise == [lindex $time 0]} {
        set first [expr {[measure::edge_index $stop_ck [lindex $stop_run 0]] + 7}]
        lappend stop_required [list $first [expr {$last - 1}]]
    } else {
        set first [expr {[measure::edge_index $stop_ck $rise] + 3}]
        if {$first < [measure::edge_index $stop_ck [lindex $stop_run end]] + 7} { fail "GATE_EN rises too soon after RUN" }
        lappend stop_required [list [expr {$first + 1}] [expr {min($last - 1, [llength $stop_ck])}]]
    }
    lappend stop_windows [list $first $last]
}

# Count early edges, missing pulses and runts of the stop run, and CKOUT
# edges while the clock is held
if {[catch {
    set stop_early [measure::edges_outside $stop_ck $stop_windows [concat $stop_rise $stop_fall]]
    set stop_missing [measure::missing_pulses $stop_ck $stop_required $stop_rise]
    set stop_runts [measure::runts $stop_rise $stop_fall [expr {0.4 * $period}]]
    set stop_shortest [expr {min($period, [measure::shortest_pulse $stop_rise $stop_fall])}]
    set hold_edges 0
    foreach hold $holds {
        lassign $hold from to
        incr hold_edges [measure::count_between [concat $stop_rise $stop_fall] $from $to]
    }
} message]} { fail $message }

# Stop the running DCO with the gate open
# The window step of 5 ps keeps the case short; make gate-stop runs the same
# window in 1 ps steps.
lassign [gate_stop::code $corner] dco_band dco_fine
puts "gate_tb: DCO at band $dco_band, fine $dco_fine, stopped with the gate open"
set started [clock milliseconds]
set cpu_started [spice::child_cpu]
if {[catch {gate_stop::run [file join $dir dco_stop] $corner 5e-12 $step_library} dco_stop]} { fail $dco_stop }
set dco_stop_cpu [expr {[spice::child_cpu] - $cpu_started}]
puts "gate_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Sum the stop phases
set dco_stop_phases [dict get $dco_stop phases]
if {[llength $dco_stop_phases] == 0} { fail "no phase of the DCO stop ran" }
set dco_stop_runts 0
set dco_stop_glitch 0.0
set dco_stop_shortest ""
set dco_stop_parked 0.0
foreach phase $dco_stop_phases {
    incr dco_stop_runts [dict get $phase runts]
    set dco_stop_glitch [expr {max($dco_stop_glitch, [dict get $phase glitch])}]
    set dco_stop_parked [expr {max($dco_stop_parked, [dict get $phase parked])}]
    set width [dict get $phase shortest]
    if {$width ne "" && ($dco_stop_shortest eq "" || $width < $dco_stop_shortest)} { set dco_stop_shortest $width }
}
if {$dco_stop_shortest eq ""} { fail "no CKOUT pulse ended after DCO_EN fell in any phase" }
set dco_stop_window [gate_stop::window [dict get $dco_stop ck] [dict get $dco_stop s]]

puts "runts = [expr {$runts + $stop_runts + $dco_stop_runts}]"
puts "edges_before_enable = [expr {$early + $stop_early}]"
puts "missing_pulses = [expr {$missing + $stop_missing}]"
puts "shortest_pulse_pct = [format %.1f [expr {100 * min($shortest, $stop_shortest) / $period}]]"
puts "stop_runts = $stop_runts"
puts "dco_stop_runts = $dco_stop_runts"
puts "dco_stop_glitch_mv = [format %.2f [expr {1e3 * $dco_stop_glitch}]]"
puts "dco_stop_shortest_ps = [format %.1f [expr {1e12 * $dco_stop_shortest}]]"
puts "dco_stop_whole_ps = [format %.1f [expr {1e12 * [dict get $dco_stop whole]}]]"
puts "dco_stop_phases = [llength $dco_stop_phases]"
puts "dco_stop_window_ps = [format %.1f [expr {1e12 * $dco_stop_window}]]"
puts "dco_stop_parked_ps = [format %.1f [expr {1e12 * $dco_stop_parked}]]"
puts "stop_edges_before_enable = $stop_early"
puts "stop_missing_pulses = $stop_missing"
puts "stop_hold_edges = $hold_edges"
puts "stop_pulses = [llength $stop_rise]"
puts "start_cycles = $start_cycles"
puts "rise_ps = [format %.1f [expr {$rise_time * 1e12}]]"
puts "fall_ps = [format %.1f [expr {$fall_time * 1e12}]]"
puts "power_uw = [format %.1f [expr {[dict get $values supply_power] * 1e6}]]"
puts "sweep_cpu_s = [format %.0f $sweep_cpu]"
puts "stop_cpu_s = [format %.0f $stop_cpu]"
puts "dco_stop_cpu_s = [format %.0f $dco_stop_cpu]"
