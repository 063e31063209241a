#!/usr/bin/env tclsh
# Divider testbench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib ratio_timing.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : [spice::corner_name tt]}]
set vdd [spice::vdd $corner]
set dir [spice::run_dir divider $corner]
set fast_hz 7.6e9
set clocks {fast slow}

set cells {divider sync_flop tspc_flop gate_inv gate_inv_x4 gate_nor2 gate_oai21 gate_mux2 gate_latch gate_decode}
set ratios {6 7 8 9 10 11 12}
set periods 2
set end_periods 3
set edge 15e-12

proc fail {message} {
    puts stderr "divider_tb: $message"
    exit 1
}

# Take the fast clock from the command line
# The wire-load runs clock the divider at the top band that the DCO bench
# measured with the same load, and the margin sweep runs the fast clock alone.
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --fast {
            if {![string is double -strict $value] || $value < 1e9 || $value > 20e9} {
                fail "--fast takes a clock in Hz from 1e9 to 20e9, not '$value'"
            }
            set fast_hz $value
        }
        --runs {
            if {$value ni {both fast}} { fail "--runs takes both or fast, not '$value'" }
            set clocks [expr {$value eq "both" ? {fast slow} : {fast}}]
        }
        default { fail "unknown option '$option'" }
    }
}
if {[info exists env(SIGNOFF_CORNER)] && ($fast_hz != 7.6e9 || $clocks ne {fast slow})} {
    fail "the clocks are fixed in a run under signoff"
}

# Plan the ratio schedule
# DIV rises on the second CK rising edge after DIV_RSTB rises while CK is low.
# Each ratio is written half a DIV period after a rising edge of DIV, the way
# the logic writes it, and takes effect at the next terminal count. So the
# first period of a ratio follows its load and the second holds the write of
# the next one. The first and last ratios run a third period, because the
# high time of the first period after the release is longer (by 1.3 ps at tt
# and 7.6 GHz), and the power is averaged over three periods of the last.
proc schedule {period start} {
    global ratios periods end_periods
    set rises {}
    set changes {}
    set index 1
    set previous [lindex $ratios 0]
    foreach ratio $ratios {
        if {[llength $rises] > 0} {
            set last [lindex $rises end 0]
            lappend changes [list [expr {$start + ($last + $previous / 2.0 + 0.25) * $period}] $ratio]
            set index [expr {$last + $previous}]
        }
        set repeats [expr {$ratio == [lindex $ratios 0] || $ratio == [lindex $ratios end] ? $end_periods : $periods}]
        for {set count 0} {$count < $repeats} {incr count} {
            lappend rises [list $index $ratio]
            incr index $ratio
        }
        set previous $ratio
    }
    lappend rises [list $index 0]
    return [list $rises $changes]
}

# Write one deck
# The pulse source behind two inverters stands in for the DCO output buffer,
# and single inverters stand in for the logic's output buffers.
proc ps {time} {
    return [format %.2fp [expr {$time * 1e12}]]
}

# DIV_N sources from the logic, inverted by its buffers
proc ratio_sources {initial changes vdd edge} {
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set value [expr {($initial >> $bit) & 1}]
        set points [list 0 [expr {$value ? 0 : $vdd}]]
        foreach change $changes {
            lassign $change time ratio
            set next [expr {($ratio >> $bit) & 1}]
            if {$next == $value} continue
            lappend points [ps $time] [expr {$value ? 0 : $vdd}] [ps [expr {$time + $edge}]] [expr {$next ? 0 : $vdd}]
            set value $next
        }
        lappend lines "Vn$bit n${bit}_src 0 pwl($points)" "Xn${bit}_buf n${bit}_src div_n$bit vdd vss gate_inv"
    }
    return $lines
}


proc write_deck {path frequency stop {start_path ""}} {
    global corner vdd cells edge ratios end_periods
    # Round times to 10 fs, because ngspice can stall on breakpoints a rounding error apart
    set period [expr {round(1e14 / $frequency) * 1e-14}]
    set start [expr {$stop + 100e-12}]
    lassign [schedule $period $start] rises changes
    set release [expr {$start - 300e-12}]
    set last [lindex $rises end 0]
    set finish [expr {$start + ($last + 1) * $period}]

    set deck {}
    lappend deck "* Divider at [format %.2f [expr {$frequency / 1e9}]] GHz, $corner"
    lappend deck [spice::header $corner]
    lappend deck [spice::netlist_include $cells]
    lappend deck "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"

    lappend deck "* Clock from the DCO output buffer, low until the oscillator starts"
    set high [expr {$period / 2 - $edge}]
    lappend deck "Vck ck_src 0 pulse(0 {vdd} [ps $start] [ps $edge] [ps $edge] [ps $high] [ps $period])"
    lappend deck "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"

    lappend deck "* Reset and ratio from the logic, inverted by its buffers"
    lappend deck "Vrst rst_src 0 pwl(0 {vdd} [ps $release] {vdd} [ps [expr {$release + $edge}]] 0)"
    lappend deck "Xrst_buf rst_src rstb vdd vss gate_inv"
    lappend deck {*}[ratio_sources [lindex $ratios 0] $changes $vdd $edge]

    lappend deck "* Divider, loaded by the TDC input (2 fF) and its wire (1 fF)"
    lappend deck "Xdut ck div_n3 div_n2 div_n1 div_n0 rstb div vdd_dut vss divider"
    lappend deck "Cload div vss {3f*cap_factor}"

    # Average the supply current over the whole N = 12 periods
    set to [expr {$start + [lindex $rises end 0] * $period}]
    set from [expr {$to - $end_periods * [lindex $ratios end] * $period}]

    # Find the stopped state at a loose tolerance, because the operating
    # point does not converge at ff and -40 C with the default one
    if {$start_path ne ""} {
        set start_deck [concat $deck [list ".control" "option reltol=0.01" "op" "wrnodev start.ic" "echo analysis_done" ".endc" ".end"]]
        set handle [open $start_path w]
        puts $handle [join $start_deck \n]
        close $handle
    }

    # Step at most 3 ps, because longer steps stall on the ASAP7 edges
    lappend deck ".include start.ic"
    lappend deck ".tran 1p [ps $finish] 0 3p uic"
    lappend deck ".control" "run" "rusage tranpoints traniter" "set wr_singlescale" "set wr_vecnames"
    lappend deck "wrdata wave.txt v(ck) v(div) v(rstb)"
    lappend deck "wrdata source.txt v(ck_src) v(ck)"
    lappend deck "meas tran supply_current avg i(Vdut) from=[ps $from] to=[ps $to]"
    lappend deck "let supply_power = -supply_current * $vdd"
    lappend deck "print supply_power"
    lappend deck "echo analysis_done" ".endc" ".end"

    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return [list $period $release $rises]
}

# Check one run against its schedule
proc judge {dir period rises} {
    global vdd

    # Skip the first 0.5 ns, where the nodes settle from their initial conditions
    if {[catch {measure::read_wrdata [file join $dir wave.txt] {ck div rstb}} data]} { fail $data }
    if {[catch {measure::samples_after $data 0.5e-9} data]} { fail $data }
    if {[llength [dict get $data time]] < 100} { fail "no waveform in $dir" }

    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set ck [measure::crossings $time [dict get $data ck] $half rise]
    set div_rise [measure::crossings $time [dict get $data div] $half rise]
    set div_fall [measure::crossings $time [dict get $data div] $half fall]
    set rstb [measure::crossings $time [dict get $data rstb] $half rise]
    if {[llength $rstb] != 1} { fail "DIV_RSTB did not rise once in $dir" }
    if {[llength $div_rise] < 2} { fail "DIV never ran in $dir" }

    # Count edges while held in reset as errors too
    set errors [measure::count_between $div_rise 0 [lindex $rstb 0]]
    set running [lrange $div_rise $errors end]
    if {[llength $running] == 0} { fail "DIV did not run after DIV_RSTB rose in $dir" }

    set latency [measure::count_between $ck [lindex $rstb 0] [lindex $running 0]]
    if {[catch {measure::edge_delay $ck [lindex $running 0]} delay]} { fail $delay }

    # Check each period against the ratio in force
    set ratios [lmap rise [lrange $rises 0 end-1] { lindex $rise 1 }]
    if {[catch {measure::period_errors $ck $running $ratios} count]} { fail $count }
    incr errors $count

    # Group the high times by ratio
    if {[catch {measure::high_times [lrange $running 0 [llength $ratios]] $div_fall} times]} { fail "$dir: $times" }
    set high [dict create]
    foreach ratio $ratios width $times {
        if {$width ne ""} { dict lappend high $ratio [expr {$width / $period}] }
    }
    return [list $errors $latency $delay $high]
}

set total_errors 0
# Start each run from the operating point with CK low and DIV_RSTB low.
# That is the state after a stop of any length, so no long stop is simulated.
# A first deck finds it and the transient starts from its node voltages.
# Both runs hold the same sources at time 0, so they share that deck.
# The fast run stands above the DCO's top band at every corner (7.35 GHz at ff).
set start_ic [file join $dir start.ic]
file delete -force $start_ic
foreach {name frequency stop} [list fast $fast_hz 1e-9 slow 3.0e9 1e-9] {
    if {$name ni $clocks} continue
    set run [file join $dir $name]
    file mkdir $run
    puts "divider_tb: $corner, [format %.2f [expr {$frequency / 1e9}]] GHz, ratios [join $ratios {, }]"
    set start_path [expr {[file exists $start_ic] ? "" : [file join $dir start.sp]}]
    lassign [write_deck [file join $run divider.sp] $frequency $stop $start_path] period release rises
    set started [clock milliseconds]
    if {$start_path ne ""} {
        if {[catch {spice::run $dir start.sp} log]} { fail $log }
        if {![file exists $start_ic]} { fail "no stopped state in $dir" }
    }
    file copy -force $start_ic [file join $run start.ic]
    if {[catch {spice::run $run divider.sp} log]} { fail $log }
    puts "divider_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    lassign [judge $run $period $rises] errors latency delay high
    incr total_errors $errors
    puts "divider_tb: $errors wrong periods at [format %.2f [expr {$frequency / 1e9}]] GHz"

    if {$name eq "fast"} {
        puts "release_cycles = $latency"
        puts "delay_ps = [format %.1f [expr {$delay * 1e12}]]"
        dict for {ratio values} $high {
            puts "high_cycles_n$ratio = [format %.2f [measure::mean $values]]"
        }
    } else {
        # Measure the delay of the stand-in DCO buffer for the stepped run
        if {[catch {measure::read_wrdata [file join $run source.txt] {source ck}} data]} { fail $data }
        set time [dict get $data time]
        set source_rises [measure::crossings $time [dict get $data source] [expr {$vdd / 2.0}] rise]
        set ck_rises [measure::crossings $time [dict get $data ck] [expr {$vdd / 2.0}] rise]
        if {[llength $ck_rises] < 2} { fail "no CK edges in $run" }
        if {[catch {measure::edge_delay $source_rises [lindex $ck_rises 1]} buffer_delay]} { fail $buffer_delay }
        puts [format "divider_tb: CK buffer delay %.1f ps" [expr {$buffer_delay * 1e12}]]
        set values [spice::values $log]
        if {![dict exists $values supply_power]} { fail "supply power was not measured" }
        puts "power_uw = [format %.1f [expr {[dict get $values supply_power] * 1e6}]]"
    }
}
# Ratio changes at the logic's own instants
# In lock, CKREF rises with DIV, and the logic writes DIV_N on CKREF's falling
# edge, half a reference period later. Each run starts locked at its first
# ratio, writes the second at that instant, and writes the first back 20 ps
# after the next DIV rising edge, which is where a write on CKREF's rising
# edge used to land.
set reference 4e-9
set early 20e-12
if {![info exists delay]} { fail "no CK to DIV delay for the ratio change runs" }

proc write_change_deck {path frequency first second stop} {
    global corner vdd cells edge reference early delay
    set period [expr {round(1e14 / $frequency) * 1e-14}]
    set start [expr {$stop + 100e-12}]
    set release [expr {$start - 300e-12}]
    set rises [list [list 1 $first] [list [expr {1 + $first}] $second] \
        [list [expr {1 + $first + $second}] $first] [list [expr {1 + 2 * $first + $second}] 0]]
    set writes [list \
        [list [expr {$start + $period + $delay + $reference / 2}] $second real] \
        [list [expr {$start + (1 + $first) * $period + $delay + $early}] $first early]]
    set finish [expr {$start + (2 + 2 * $first + $second) * $period}]

    set deck {}
    lappend deck "* Divider ratio change $first to $second at [format %.2f [expr {$frequency / 1e9}]] GHz, $corner"
    lappend deck [spice::header $corner]
    lappend deck [spice::netlist_include $cells]
    lappend deck "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"
    set high [expr {$period / 2 - $edge}]
    lappend deck "Vck ck_src 0 pulse(0 {vdd} [ps $start] [ps $edge] [ps $edge] [ps $high] [ps $period])"
    lappend deck "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"
    lappend deck "Vrst rst_src 0 pwl(0 {vdd} [ps $release] {vdd} [ps [expr {$release + $edge}]] 0)"
    lappend deck "Xrst_buf rst_src rstb vdd vss gate_inv"

    # Hold N = 6 at time zero, as the shared stopped state has it, and load
    # the first ratio while the reset keeps the latches open
    set loads [concat [list [list [expr {$release - 200e-12}] $first]] $writes]
    lappend deck {*}[ratio_sources 6 $loads $vdd $edge]
    lappend deck "Xdut ck div_n3 div_n2 div_n1 div_n0 rstb div vdd_dut vss divider"
    lappend deck "Cload div vss {3f*cap_factor}"
    lappend deck ".include start.ic"
    lappend deck ".tran 1p [ps $finish] 0 3p uic"
    lappend deck ".control" "run" "rusage tranpoints traniter" "set wr_singlescale" "set wr_vecnames"
    lappend deck "wrdata wave.txt v(ck) v(div) v(rstb)"
    lappend deck "wrdata latch.txt v(xdut.tc) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(div_n0)"
    lappend deck "echo analysis_done" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return [list $period $rises $writes]
}

set cpu_before [spice::child_cpu]
set change_errors 0
set hold_real {}
set setup_real {}
set hold_early {}
foreach {name frequency first second} {lock12 3.0e9 12 6 lock6 1.5e9 6 12} {
    set run [file join $dir $name]
    file mkdir $run
    puts "divider_tb: $corner, locked at N = $first, [format %.1f [expr {$frequency / 1e9}]] GHz, N = $second written on CKREF's falling edge, N = $first written back 20 ps after DIV"
    lassign [write_change_deck [file join $run divider.sp] $frequency $first $second 1e-9] period rises writes
    set started [clock milliseconds]
    file copy -force $start_ic [file join $run start.ic]
    if {[catch {spice::run $run divider.sp} log]} { fail $log }
    puts "divider_tb: simulated in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set errors [lindex [judge $run $period $rises] 0]
    incr change_errors $errors
    puts "divider_tb: $errors wrong periods across the ratio changes"

    # Measure each write against the latch enable
    if {[catch {measure::read_wrdata [file join $run latch.txt] {tc n2 n3 n4 n0}} data]} { fail $data }
    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set closes [measure::crossings $time [dict get $data tc] $half fall]
    set opens [measure::crossings $time [dict get $data tc] $half rise]
    set inputs [lmap name {n2 n3 n4 n0} { dict get $data $name }]
    foreach write $writes {
        lassign $write at ratio kind
        if {[catch {
            set change [ratio_timing::first_change $time $inputs $half $at]
            ratio_timing::margins $closes $opens $change
        } result]} { fail "$name: $result" }
        lassign $result hold setup
        puts [format "divider_tb: N = %d written %s: latch input moves %.1f ps after the latches close and %.1f ps before they open" \
            $ratio $kind [expr {$hold * 1e12}] [expr {$setup * 1e12}]]
        if {$kind eq "real"} {
            lappend hold_real $hold
            lappend setup_real $setup
        } else {
            lappend hold_early $hold
        }
    }
}
incr total_errors $change_errors
puts [format "divider_tb: the ratio change runs took %.0f s of CPU" [expr {[spice::child_cpu] - $cpu_before}]]
puts "change_errors = $change_errors"
puts [format "change_hold_ps = %.1f" [expr {[tcl::mathfunc::min {*}$hold_real] * 1e12}]]
puts [format "change_setup_ps = %.1f" [expr {[tcl::mathfunc::min {*}$setup_real] * 1e12}]]
puts [format "early_hold_ps = %.1f" [expr {[tcl::mathfunc::min {*}$hold_early] * 1e12}]]

# CK stepped at the codes' edge
# A ratio change out of lock holds the divider in reset for one reference
# cycle from CKREF's falling edge, where DIV_N moves, and the codes move on
# the rising edge in the middle of it. The run starts locked at N = 6 and
# 1.5 GHz and alternates 6 to 12 with 1.5 to 3.0 GHz and the way back, one
# phase of the CK step against the codes' edge a change. Each change starts
# one whole period after the last release, with DIV on the reference edge as
# in lock, so every change sees the state that a change from lock sees.
set step_phases {}
for {set index -15} {$index <= 15} {incr index} { lappend step_phases [expr {$index * 10e-12}] }
set step_ends {{6 1.5e9} {12 3.0e9}}

proc step_schedule {start} {
    global reference step_phases step_ends edge buffer_delay delay
    set to_div [expr {$edge / 2 + $buffer_delay + $delay}]
    lassign [lindex $step_ends 0] ratio frequency
    set period [expr {round(1e14 / $frequency) * 1e-14}]
    set ck_steps {}
    set edges [ratio_timing::stepped_edges $start $period {} [expr {$start + 3 * $reference}]]

    # Release, then one whole period at N = 6
    # DIV first rises on the second CK rising edge, the one after the clock's first.
    set rise [ratio_timing::next_edge $edges $start 1]
    set expected [list [list [expr {$rise + $to_div}] $ratio]]
    set locked [expr {$rise + $ratio * $period + $to_div}]
    set changes {}
    set resets {}
    set steps {}
    foreach phase $step_phases {
        foreach direction {up down} {
            lassign [lindex $step_ends [expr {$direction eq "up"}]] new_ratio new_frequency
            set new_period [expr {round(1e14 / $new_frequency) * 1e-14}]
            set write [expr {$locked + $reference / 2}]
            set codes [expr {$locked + $reference}]
            set release [expr {$locked + 3 * $reference / 2}]
            lappend ck_steps [list [expr {$codes + $phase - $buffer_delay - $edge / 2}] $new_period]
            set edges [ratio_timing::stepped_edges $start $period $ck_steps [expr {$release + 3 * $reference}]]

            # DIV rises on the first CK rising edge after the first falling edge
            set fall [ratio_timing::next_edge $edges $release 0]
            set rise [ratio_timing::next_edge $edges $fall 1]
            lappend expected [list $locked 0] [list [expr {$rise + $to_div}] $new_ratio]
            for {set count 0} {$count < $new_ratio} {incr count} {
                set rise [ratio_timing::next_edge $edges $rise 1]
            }
            lappend changes [list $write $new_ratio]
            lappend resets [list $write $release]
            lappend steps [list $direction $phase $locked $codes]
            set locked [expr {$rise + $to_div}]
        }
    }
    lappend expected [list $locked 0]
    return [list $edges $changes $resets $steps $expected [expr {$locked + 200e-12}]]
}

# Write the stepped deck
proc pwl_lines {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ [ps $time] $value"
    }
    lappend lines "+ )"
    return $lines
}

proc write_step_deck {path stop} {
    global corner vdd cells edge
    set start [expr {$stop + 100e-12}]
    set release [expr {$start - 300e-12}]
    lassign [step_schedule $start] edges changes resets steps expected finish

    set deck {}
    lappend deck "* Divider with CK stepped between 1.5 and 3.0 GHz across ratio changes, $corner"
    lappend deck [spice::header $corner]
    lappend deck [spice::netlist_include $cells]
    lappend deck "Vbench vdd 0 {vdd}" "Vdut vdd_dut 0 {vdd}" "Vss vss 0 0"

    # Clock edges of the stand-in DCO buffer, each a 15 ps ramp
    set points [list 0 0]
    foreach pair $edges {
        lassign $pair time rising
        if {$time > $finish} break
        lappend points $time [expr {$rising ? 0 : $vdd}] [expr {$time + $edge}] [expr {$rising ? $vdd : 0}]
    }
    lappend deck {*}[pwl_lines Vck ck_src 0 $points]
    lappend deck "Xck_buf1 ck_src ck_mid vdd vss gate_inv" "Xck_buf2 ck_mid ck vdd vss gate_inv_x4"

    # Release once, then hold the divider for one reference cycle at each change
    set points [list 0 $vdd $release $vdd [expr {$release + $edge}] 0]
    foreach pair $resets {
        lassign $pair from to
        lappend points $from 0 [expr {$from + $edge}] $vdd $to $vdd [expr {$to + $edge}] 0
    }
    lappend deck {*}[pwl_lines Vrst rst_src 0 $points]
    lappend deck "Xrst_buf rst_src rstb vdd vss gate_inv"
    lappend deck {*}[ratio_sources 6 $changes $vdd $edge]
    lappend deck "Xdut ck div_n3 div_n2 div_n1 div_n0 rstb div vdd_dut vss divider"
    lappend deck "Cload div vss {3f*cap_factor}"
    lappend deck ".include start.ic"
    lappend deck ".tran 1p [ps $finish] 0 3p uic"
    lappend deck ".control" "run" "rusage tranpoints traniter" "set wr_singlescale" "set wr_vecnames"
    lappend deck "wrdata wave.txt v(ck) v(div) v(rstb)"
    lappend deck "echo analysis_done" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return [list $steps $expected]
}

# Run the stepped deck with the 3.0 GHz run only, which gives its CK buffer delay
# The wire-load margin sweep runs the fast clock alone.
if {"slow" in $clocks} {
    set run [file join $dir stepped]
    file mkdir $run
    puts "divider_tb: $corner, CK stepped between 1.5 and 3.0 GHz at the codes' edge, [llength $step_phases] phases each way"
    lassign [write_step_deck [file join $run divider.sp] 1e-9] steps expected
    set cpu_before [spice::child_cpu]
    file copy -force $start_ic [file join $run start.ic]
    if {[catch {spice::run $run divider.sp} log]} { fail $log }
    set step_cpu [expr {[spice::child_cpu] - $cpu_before}]

    # Match every DIV rising edge and count each period after a release
    if {[catch {measure::read_wrdata [file join $run wave.txt] {ck div rstb}} data]} { fail $data }
    if {[catch {measure::samples_after $data 0.5e-9} data]} { fail $data }
    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set ck [measure::crossings $time [dict get $data ck] $half rise]
    set div_rise [measure::crossings $time [dict get $data div] $half rise]
    if {[catch {
        lassign [ratio_timing::match_rises $expected $div_rise 100e-12] matches step_errors
        incr step_errors [ratio_timing::count_errors $ck $expected $matches $div_rise]
    } result]} { fail "stepped run: $result" }

    # Report the phase of each step against the measured DIV edge
    set phases [dict create up {} down {}]
    foreach step $steps {
        lassign $step direction phase locked codes
        set index [lsearch -exact -real -index 0 $expected $locked]
        set measured [lindex $matches $index]
        if {$measured eq ""} continue
        dict lappend phases $direction [expr {$phase + $locked - $measured}]
    }
    foreach direction {up down} {
        set values [dict get $phases $direction]
        if {[llength $values] == 0} { fail "stepped run: no step $direction was matched" }
        puts [format "divider_tb: CK stepped %s at %.1f to %.1f ps from the codes' edge, %d steps" \
            [expr {$direction eq "up" ? "from 1.5 to 3.0 GHz" : "from 3.0 to 1.5 GHz"}] \
            [expr {[tcl::mathfunc::min {*}$values] * 1e12}] [expr {[tcl::mathfunc::max {*}$values] * 1e12}] [llength $values]]
    }
    puts "divider_tb: $step_errors wrong or missing periods across [llength $steps] stepped changes"
    puts [format "divider_tb: the stepped run took %.0f s of CPU" $step_cpu]
    puts "step_errors = $step_errors"
    incr total_errors $step_errors
}
puts "count_errors = $total_errors"
puts [format "cpu_s = %.0f" [spice::child_cpu]]
