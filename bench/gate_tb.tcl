#!/usr/bin/env tclsh
# Output gate testbench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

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
# hold after DCO_EN. Then each burst opens and closes the gate at a new phase.
# The coarse phases cover a whole period and the fine ones straddle the
# sampling edge of the first flop, which a coarse run placed near 0.97 of a
# period after the clock source's edge.
set phases {}
for {set step 0} {$step < 24} {incr step} {
    lappend phases [expr {$step / 24.0}]
}
foreach offset {-9 -6 -4 -2 0 2 4 6 9} {
    lappend phases [expr {0.97 + $offset * 1e-12 / $period}]
}
set events [list [list 14.3 0]]
set cycle 20
set count [llength $phases]
for {set index 0} {$index < $count} {incr index} {
    set rise [lindex $phases $index]
    set fall [lindex $phases [expr {($index * 7 + 5) % $count}]]
    lappend events [list [expr {$cycle + $rise}] 1] [list [expr {$cycle + 8 + $fall}] 0]
    incr cycle 14
}

# Leave the gate open at the end to measure edges and power
set power_from [expr {$cycle + 12}]
set power_to [expr {$power_from + 12}]
lappend events [list [expr {$cycle + 0.5}] 1] [list [expr {$power_to + 4.5}] 0]
set finish_cycles [expr {$power_to + 10}]

# Write the deck
# The pulse source behind two inverters stands in for the DCO output buffer,
# and single inverters stand in for the logic's output buffers.
set start 1e-9
set deck {}
lappend deck "* Output gate at 3.0 GHz, $corner"
lappend deck [spice::header $corner]
lappend deck [spice::netlist_include $cells]
lappend deck "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"

lappend deck "* Clock from the DCO output buffer, low until the oscillator starts"
lappend deck "Vck ck_src 0 pulse(0 {vdd} [ps $start] [ps $edge] [ps $edge] [ps [expr {$period / 2 - $edge}]] [ps $period])"
lappend deck "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"

lappend deck "* Enables from the logic, inverted by its buffers"
set dco_rise [expr {$start - 300e-12}]
lappend deck "Vdco dco_src 0 pwl(0 {vdd} [ps $dco_rise] {vdd} [ps [expr {$dco_rise + $edge}]] 0)"
lappend deck "Xdco_buf dco_src dco_en vdd vss gate_inv"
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
lappend deck "Xdut ck gate_en dco_en ckout vdd_dut vss outgate"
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
lappend deck ".control" "run" "set wr_singlescale" "set wr_vecnames"
lappend deck "wrdata wave.txt v(ck) v(ckout) v(gate_en) v(dco_en)"
set from [expr {$start + $power_from * $period}]
set to [expr {$start + $power_to * $period}]
lappend deck "meas tran supply_current avg i(Vdut) from=[ps $from] to=[ps $to]"
lappend deck "let supply_power = -supply_current * $vdd"
lappend deck "print supply_power"
lappend deck "echo analysis_done" ".endc" ".end"

set handle [open [file join $dir outgate.sp] w]
puts $handle [join $deck \n]
close $handle

puts "gate_tb: $corner, 3.0 GHz, [llength $phases] enable phases, clock stopped before start"
set started [clock milliseconds]
file delete -force [file join $dir start.ic]
if {[catch {spice::run $dir start.sp} log]} { fail $log }
if {![file exists [file join $dir start.ic]]} { fail "no stopped state" }
if {[catch {spice::run $dir outgate.sp} log]} { fail $log }
puts "gate_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Skip the first 0.5 ns, where the nodes settle from their initial conditions
if {[catch {measure::read_wrdata [file join $dir wave.txt] {ck ckout gate_en dco_en}} data]} { fail $data }
if {[catch {measure::samples_after $data 0.5e-9} data]} { fail $data }
set time [dict get $data time]
if {[llength $time] < 100} { fail "no waveform" }

set half [expr {$vdd / 2.0}]
set ck [measure::crossings $time [dict get $data ck] $half rise]
set out_rise [measure::crossings $time [dict get $data ckout] $half rise]
set out_fall [measure::crossings $time [dict get $data ckout] $half fall]
set enable_rise [measure::crossings $time [dict get $data gate_en] $half rise]
set enable_fall [measure::crossings $time [dict get $data gate_en] $half fall]
set dco [measure::crossings $time [dict get $data dco_en] $half rise]
if {[llength $ck] == 0} { fail "CK never rose" }
if {[llength $dco] != 1} { fail "DCO_EN did not rise once" }
if {[llength $out_rise] == 0} { fail "CKOUT never rose" }

# Open windows in CK edge indices
# A pulse may pass from the third CK edge after GATE_EN rises to the third
# after it falls, because either of two edges may sample an asynchronous
# enable. Pulses are required from the fourth edge after the rise to the
# second after the fall. At start the hold releases on the fourth edge after
# DCO_EN, so the first pulse is due on exactly the seventh.
set dco_edge [measure::edge_index $ck [lindex $dco 0]]
set windows {}
set required {}
set rises [linsert $enable_rise 0 [lindex $time 0]]
if {[llength $rises] != [llength $enable_fall]} { fail "GATE_EN edges do not pair up" }
foreach rise $rises fall $enable_fall {
    set first [expr {[measure::edge_index $ck $rise] + 3}]
    set last [expr {[measure::edge_index $ck $fall] + 3}]
    if {$rise == [lindex $time 0]} {
        set first [expr {$dco_edge + 7}]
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

# Count CK edges after DCO_EN up to the first pulse
set start_cycles [expr {[measure::edge_index $ck [lindex $out_rise 0]] - $dco_edge}]

# Average the 10 to 90 % edge times over the power window
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
if {[catch {
    set rise_time [measure::transition $time [dict get $data ckout] $low $high rise $from $to]
    set fall_time [measure::transition $time [dict get $data ckout] $low $high fall $from $to]
} message]} { fail "CKOUT: $message" }

set values [spice::values $log]
if {![dict exists $values supply_power]} { fail "supply power was not measured" }

puts "runts = $runts"
puts "edges_before_enable = $early"
puts "missing_pulses = $missing"
puts "shortest_pulse_pct = [format %.1f [expr {100 * $shortest / $period}]]"
puts "start_cycles = $start_cycles"
puts "rise_ps = [format %.1f [expr {$rise_time * 1e12}]]"
puts "fall_ps = [format %.1f [expr {$fall_time * 1e12}]]"
puts "power_uw = [format %.1f [expr {[dict get $values supply_power] * 1e6}]]"
