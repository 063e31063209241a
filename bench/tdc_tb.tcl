#!/usr/bin/env tclsh
# TDC testbench

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set half [expr {$vdd / 2.0}]
set dir [spice::run_dir tdc $corner]
puts "tdc: corner $corner, vdd $vdd V, run folder $dir"

set period 4e-9
set ref_edge 100e-12
set div_edge 15e-12
set first 1e-9
set bits {}
for {set k 15} {$k >= 0} {incr k -1} { lappend bits TDC$k }

proc fail {message} {
    puts stderr "tdc: $message"
    exit 1
}

# Stimulus shared by both decks
proc stimulus {ref_pwl div_pwl} {
    global vdd
    return "[spice::tdc_drivers $ref_pwl $div_pwl]
* Start the sampling clocks in their state with CKREF low, which the
* operating point at ff does not find on its own
[spice::tdc_nodeset xtdc $vdd]
"
}

proc reference_pwl {cycles} {
    global period ref_edge first vdd
    set pwl {0 0}
    for {set k 0} {$k <= $cycles} {incr k} {
        set start [expr {$first + $k * $period}]
        lappend pwl $start 0 [expr {$start + $ref_edge}] $vdd \
            [expr {$start + $period / 2}] $vdd [expr {$start + $period / 2 + $ref_edge}] 0
    }
    return [join $pwl { }]
}

# DIV rises at each given time and stays high for half a reference period
proc divider_pwl {rises} {
    global period div_edge vdd
    set pwl [list 0 $vdd]
    foreach rise $rises {
        set start [expr {$rise - $div_edge / 2}]
        lappend pwl $start $vdd [expr {$start + $div_edge}] 0 \
            [expr {$start + $period / 2}] 0 [expr {$start + $period / 2 + $div_edge}] $vdd
    }
    return [join $pwl { }]
}

# Measure the port delays of both drivers into the TDC, and the delay of its line
puts "tdc: calibrating the driver delays and the stage delay"
set deck [file join $dir calibrate.sp]
set handle [open $deck w]
puts $handle "* TDC testbench, driver delays
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[stimulus [reference_pwl 2] [divider_pwl [list [expr {$first + $ref_edge / 2 + $period}]]]]
Xtdc div ckref [join $bits { }] vtdc 0 tdc

* The sampler's latch rails float while it tracks, so give every node a path
* for the operating point
.options rshunt=1e9
.tran 1p [format %g [expr {$first + 2 * $period}]] 0 2p
.control
run
meas tran ref_cross when v(ckref)=$half rise=2
meas tran div_cross when v(div)=$half rise=1
meas tran first_tap when v(xtdc.line2)=$half rise=1
meas tran last_tap when v(xtdc.line16)=$half rise=1
print ref_cross
print div_cross
print first_tap
print last_tap
echo analysis_done
.endc
.end"
close $handle
if {[catch {spice::run $dir $deck} log]} { fail $log }
set values [spice::values $log]
foreach name {ref_cross div_cross first_tap last_tap} {
    if {![dict exists $values $name]} { fail "measurement $name failed" }
}
set source_mid [expr {$first + $ref_edge / 2 + $period}]
set ref_delay [expr {[dict get $values ref_cross] - $source_mid}]
set div_delay [expr {[dict get $values div_cross] - $source_mid}]
puts [format "tdc: CKREF lags its source by %.1f ps, DIV by %.1f ps" \
    [expr {$ref_delay * 1e12}] [expr {$div_delay * 1e12}]]
set stage [expr {([dict get $values last_tap] - [dict get $values first_tap]) / 14 * 1e12}]
puts [format "tdc: line stage delay %.2f ps" $stage]

# Sweep offsets in ps, positive when DIV leads CKREF, in half-stage steps
# over 9 stages either way, after one warm-up cycle and followed by the two
# saturation cases. The grid is shifted by a quarter stage because code 8 is
# centred half a stage off zero, so the boundaries of an even line fall
# midway between offsets and not on them.
set step [expr {$stage / 2}]
set offsets {0}
for {set k -18} {$k < 18} {incr k} { lappend offsets [expr {($k + 0.5) * $step}] }
lappend offsets 1000 -1000
set cycles [llength $offsets]

# Place each DIV edge against the CKREF edge of its cycle
set rises {}
set k 0
foreach offset $offsets {
    set target [expr {$first + $ref_edge / 2 + $k * $period + $ref_delay - $offset * 1e-12}]
    lappend rises [expr {$target - $div_delay}]
    incr k
}
set stop [expr {$first + ($cycles + 0.2) * $period}]

set deck [file join $dir tdc_tb.sp]
set handle [open $deck w]
puts $handle "* TDC testbench, offset sweep
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[stimulus [reference_pwl $cycles] [divider_pwl $rises]]
Xtdc div ckref [join $bits { }] vtdc 0 tdc

* One digital input on each bit
"
foreach bit $bits {
    puts $handle "Cinput_$bit $bit 0 {1f*cap_factor}"
}
# Hold the step at 2 ps because the kit's gate-current model stalls Newton
# after a rejected step (see doc/notes/tdc-timestep.md). The sampler's latch
# rails float while it tracks, so every node gets a path for the operating point.
puts $handle "
.options rshunt=1e9
.tran 1p [format %g $stop] 0 2p
.control
run"
set names {}
for {set k 0} {$k < $cycles} {incr k} {
    set rise [expr {$k + 1}]
    puts $handle "meas tran ref_$k when v(ckref)=$half rise=$rise"
    puts $handle "meas tran div_$k when v(div)=$half rise=$rise"
    lappend names ref_$k div_$k
    # Read each bit at the next CKREF edge and again 300 ps later
    set later [expr {$first + $ref_edge / 2 + ($k + 1) * $period + $ref_delay + 300e-12}]
    for {set bit 0} {$bit < 16} {incr bit} {
        puts $handle "meas tran read_${k}_$bit find v(TDC$bit) when v(ckref)=$half rise=[expr {$rise + 1}]"
        puts $handle "meas tran hold_${k}_$bit find v(TDC$bit) at=[format %.6g $later]"
        lappend names read_${k}_$bit hold_${k}_$bit
    }
}
puts $handle "meas tran supply_current avg i(vtdc) from=[format %g [expr {$first + $period}]] to=[format %g [expr {$first + $cycles * $period}]]"
lappend names supply_current
puts $handle "foreach name [join $names { }]
  print \$name
end
rusage totcputime
echo analysis_done
.endc
.end"
close $handle

puts "tdc: running the sweep of $cycles reference cycles"
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} { fail $log }
puts "tdc: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
set values [spice::values $log]
foreach name $names {
    if {![dict exists $values $name]} { fail "measurement $name failed" }
}

# Decode each cycle
set low [expr {0.2 * $vdd}]
set high [expr {0.8 * $vdd}]
set bubbles 0
set points {}
set early_code -1
set late_code -1
for {set k 1} {$k < $cycles} {incr k} {
    set offset [expr {([dict get $values ref_$k] - [dict get $values div_$k]) * 1e12}]
    set code 0
    set pattern ""
    set clean 1
    for {set bit 0} {$bit < 16} {incr bit} {
        set read [dict get $values read_${k}_$bit]
        set hold [dict get $values hold_${k}_$bit]
        if {$read > $high && $hold > $high} {
            incr code
            append pattern 1
        } elseif {$read < $low && $hold < $low} {
            append pattern 0
        } else {
            set clean 0
            append pattern x
        }
    }
    if {!$clean || ![regexp {^1*0*$} $pattern]} { incr bubbles }
    puts [format "tdc: cycle %2d offset %8.2f ps bits %s code %2d" $k $offset $pattern $code]
    set nominal [lindex $offsets $k]
    if {$nominal == 1000} {
        set early_code $code
    } elseif {$nominal == -1000} {
        set late_code $code
    } else {
        lappend points $offset $code
    }
}

# Fit the codes inside the range
set n 0
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
set code_min 16
set code_max 0
set nearest 1e9
set code_zero -1
foreach {x y} $points {
    if {$y < $code_min} { set code_min $y }
    if {$y > $code_max} { set code_max $y }
    if {abs($x) < $nearest} { set nearest [expr {abs($x)}]; set code_zero $y }
    if {$y <= 0 || $y >= 16} continue
    incr n
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
}
if {$n < 4} { fail "only $n sweep points lie inside the range" }
set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set intercept [expr {($sy - $slope * $sx) / $n}]
if {$slope <= 0} { fail "the code does not rise with the offset" }

# Place each code boundary midway between the two offsets that straddle it
set sorted [lsort -real -index 0 [lmap {x y} $points {list $x $y}]]
set boundaries {}
for {set j 1} {$j <= 16} {incr j} {
    set below {}
    set above {}
    foreach point $sorted {
        lassign $point x y
        if {$y < $j} { set below $x } elseif {$above eq ""} { set above $x }
    }
    if {$below eq "" || $above eq ""} { fail "code boundary $j lies outside the sweep" }
    lappend boundaries [expr {($below + $above) / 2}]
}
set step_min 1e9
set step_max 0
for {set j 1} {$j < 16} {incr j} {
    set width [expr {[lindex $boundaries $j] - [lindex $boundaries [expr {$j - 1}]]}]
    puts [format "tdc: code %2d spans %.2f ps" $j $width]
    if {$width < $step_min} { set step_min $width }
    if {$width > $step_max} { set step_max $width }
}

puts [format "tdc.tau_ps = %.3f" [expr {1.0 / $slope}]]
puts [format "tdc.step_min_ps = %.2f" $step_min]
puts [format "tdc.step_max_ps = %.2f" $step_max]
puts [format "tdc.offset_steps = %.3f" [expr {$intercept - 8}]]
puts "tdc.code_zero = $code_zero"
puts "tdc.code_min = $code_min"
puts "tdc.code_max = $code_max"
puts "tdc.saturates_early = [expr {$early_code == 16}]"
puts "tdc.saturates_late = [expr {$late_code == 0}]"
puts "tdc.bubbles = $bubbles"
puts [format "tdc.power_uw = %.2f" [expr {-[dict get $values supply_current] * $vdd * 1e6}]]
