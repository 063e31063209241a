#!/usr/bin/env tclsh
# TDC code width testbench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib tdc_codes.tcl]

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set half [expr {$vdd / 2.0}]
set dir [spice::run_dir tdc_codes $corner]
puts "tdc_codes: corner $corner, vdd $vdd V, run folder $dir"

set period 0.6e-9
set ref_edge 100e-12
set div_edge 15e-12
set first 0.1e-9
set first_code 4
set last_code 12
set bits {}
for {set k 15} {$k >= 0} {incr k -1} { lappend bits TDC$k }

proc fail {message} {
    puts stderr "tdc_codes: $message"
    exit 1
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Time points and Newton iterations from a log of rusage
proc counts {log} {
    if {![regexp {Transient timepoints = (\d+)} $log -> points] || ![regexp {Total iterations = (\d+)} $log -> iterations]} {
        fail "no time point or iteration count in the log"
    }
    return "$points time points, $iterations Newton iterations"
}

# Join PWL corners after the level at time zero, failing unless they run
# forward in time
proc pwl {level corners} {
    set text "0 $level"
    set last 0
    foreach {time value} $corners {
        if {$time <= $last} { fail "PWL corner at [format %.4g $time] s does not follow [format %.4g $last] s" }
        append text " [format %.9g $time] $value"
        set last $time
    }
    return $text
}

# REF_IN rises at each start and stays high for the given time
proc reference_pwl {starts high} {
    global ref_edge vdd
    set corners {}
    foreach start $starts {
        lappend corners $start 0 [expr {$start + $ref_edge}] $vdd \
            [expr {$start + $high}] $vdd [expr {$start + $high + $ref_edge}] 0
    }
    return [pwl 0 $corners]
}

# DIV rises and falls at the given times, at the midpoint of each source edge
proc divider_pwl {rises falls} {
    global div_edge vdd
    set corners {}
    foreach rise $rises fall $falls {
        lappend corners [expr {$rise - $div_edge / 2}] $vdd [expr {$rise + $div_edge / 2}] 0 \
            [expr {$fall - $div_edge / 2}] 0 [expr {$fall + $div_edge / 2}] $vdd
    }
    return [pwl $vdd $corners]
}

# REF_IN and DIV drivers, the TDC and its loads, as in the TDC testbench
proc circuit {ref_pwl div_pwl} {
    global bits vdd
    set text "[spice::tdc_drivers $ref_pwl $div_pwl]
Xtdc div ckref [join $bits { }] vtdc 0 tdc

* One digital input on each bit
"
    foreach bit $bits { append text "Cinput_$bit $bit 0 {1f*cap_factor}\n" }

    # Start the sampling clocks in their state with CKREF low. Without this
    # guess the operating point at ff fails through gmin and source stepping.
    append text "\n[spice::tdc_nodeset xtdc $vdd]\n"
    return $text
}

# Go straight to source stepping for the operating point. Newton from the
# guess and both kinds of gmin stepping fail on this deck, and took most of
# its time before source stepping found the same point.
set operating_point ".options noopiter gminsteps=0"

# Measure both driver delays, the stage delay of the line, the delay to
# SAMPLE and the taps that decide codes 4 and 13
puts "tdc_codes: calibrating the driver delays and the stage delay"
set source_mid [expr {$first + $ref_edge / 2 + $period}]
set deck [file join $dir calibrate.sp]
write_deck $deck "* TDC code width testbench, driver delays
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[circuit [reference_pwl [list $first [expr {$first + $period}]] [expr {$period / 2}]] \
    [divider_pwl [list $source_mid] [list [expr {$source_mid + $period / 2}]]]]
* The sampler's latch rails float while it tracks, so give every node a path
* for the operating point
.options rshunt=1e9
$operating_point
.tran 1p [format %g [expr {$source_mid + 300e-12}]] 0 2p
.control
run
meas tran ref_cross when v(ckref)=$half rise=2
meas tran div_cross when v(div)=$half rise=1
meas tran first_tap when v(xtdc.line2)=$half rise=1
meas tran last_tap when v(xtdc.line16)=$half rise=1
meas tran sample_cross when v(xtdc.sample)=$half rise=2
meas tran low_tap when v(xtdc.line5)=$half fall=1
meas tran high_tap when v(xtdc.line14)=$half rise=1
print ref_cross
print div_cross
print first_tap
print last_tap
print sample_cross
print low_tap
print high_tap
rusage tranpoints totiter
echo analysis_done
.endc
.end"
if {[catch {spice::run $dir $deck} log]} { fail $log }
set values [spice::values $log]
foreach name {ref_cross div_cross first_tap last_tap sample_cross low_tap high_tap} {
    if {![dict exists $values $name]} { fail "measurement $name failed" }
}
set ref_delay [expr {[dict get $values ref_cross] - $source_mid}]
set div_delay [expr {[dict get $values div_cross] - $source_mid}]
set stage [expr {([dict get $values last_tap] - [dict get $values first_tap]) / 14 * 1e12}]
set sample_delay [expr {([dict get $values sample_cross] - [dict get $values ref_cross]) * 1e12}]
puts [format "tdc_codes: CKREF lags its source by %.1f ps, DIV by %.1f ps, stage delay %.2f ps" \
    [expr {$ref_delay * 1e12}] [expr {$div_delay * 1e12}] $stage]
puts [format "tdc_codes: SAMPLE lags CKREF by %.1f ps" $sample_delay]
puts "tdc_codes: calibration [counts $log]"
if {$stage <= 0} { fail "the line has no stage delay" }

# Sweep the lead in 1 ps steps over codes 3 to 13, one step a reference
# cycle, after a cycle at zero to settle
if {[catch {
    lassign [tdc_codes::window $stage $sample_delay \
        [expr {([dict get $values low_tap] - [dict get $values div_cross]) * 1e12}] \
        [expr {([dict get $values high_tap] - [dict get $values div_cross]) * 1e12}]] lowest highest
    set leads {0}
    for {set lead $lowest} {$lead <= $highest} {incr lead} { lappend leads $lead }
    set plan [tdc_codes::cycles $leads $stage $sample_delay [expr {$ref_edge * 1e12}]]
} message]} {
    fail $message
}
set cycles [llength $leads]

# Place the source edges, with the first CKREF edge at zero
set zero [expr {$first + $ref_edge / 2 + $ref_delay}]
set starts [lmap edge [dict get $plan edges] {expr {$first + $edge * 1e-12}}]
set rises [lmap edge [dict get $plan rises] {expr {$zero + $edge * 1e-12 - $div_delay}}]
set falls [lmap edge [dict get $plan falls] {expr {$zero + $edge * 1e-12 - $div_delay}}]
set stop [expr {$zero + [lindex [dict get $plan edges] end] * 1e-12 + 70e-12}]

# Hold the step at 2 ps, as in the TDC testbench, because the kit's
# gate-current model stalls Newton after a rejected step
set deck [file join $dir tdc_codes.sp]
write_deck $deck "* TDC code width testbench, 1 ps sweep
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[circuit [reference_pwl $starts [expr {[dict get $plan high] * 1e-12}]] [divider_pwl $rises $falls]]
.options rshunt=1e9
$operating_point
.tran 1p [format %.9g $stop] 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.txt v(ckref) v(div) [join [lmap bit $bits {string cat v( $bit )}] { }]
rusage tranpoints totiter
echo analysis_done
.endc
.end"
set edges [dict get $plan edges]
puts [format "tdc_codes: running %d reference cycles of %.0f to %.0f ps, CKREF high %.0f ps, leads %d to %d ps" \
    $cycles [expr {[lindex $edges 1] - [lindex $edges 0]}] [expr {[lindex $edges end-1] - [lindex $edges end-2]}] \
    [dict get $plan high] $lowest $highest]
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} { fail $log }
puts "tdc_codes: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s, [counts $log]"

# Read the lead at the TDC pins and the code on the next CKREF edge
set names [concat ckref div $bits]
if {[catch {
    set data [measure::read_wrdata [file join $dir codes.txt] $names]
    set time [dict get $data time]
    set refs [measure::crossings $time [dict get $data ckref] $half rise [expr {0.1 * $vdd}]]
    set divs [measure::crossings $time [dict get $data div] $half rise [expr {0.1 * $vdd}]]
    if {[llength $refs] < $cycles + 1 || [llength $divs] < $cycles} {
        error "[llength $refs] reference and [llength $divs] DIV edges for $cycles cycles"
    }
    set table [open [file join $dir points.txt] w]
    puts $table "# lead (ps) and code, one reference cycle a line"
    for {set k 1} {$k < $cycles} {incr k} {
        set lead [expr {([lindex $refs $k] - [lindex $divs $k]) * 1e12}]
        set index [measure::sample_index $time [expr {[lindex $refs [expr {$k + 1}]] + 50e-12}]]
        set word ""
        foreach bit $bits {
            set value [lindex [dict get $data $bit] $index]
            if {$value > 0.8 * $vdd} {
                append word 1
            } elseif {$value < 0.2 * $vdd} {
                append word 0
            } else {
                append word x
            }
        }
        set code [tdc_codes::code $word]
        puts $table [format "%.3f %d" $lead $code]
    }
    close $table
    set result [tdc_codes::widths [tdc_codes::read_points [file join $dir points.txt]] $first_code $last_code]
} message]} {
    fail $message
}

# Report
dict for {k width} [dict get $result widths] {
    puts [format "tdc_codes: code %2d spans %.2f ps, %.0f %% of tau" $k $width [expr {100 * $width / [dict get $result tau]}]]
}
puts [format "tau_ps = %.3f" [dict get $result tau]]
dict for {k width} [dict get $result widths] {
    puts [format "width_%d_ps = %.2f" $k $width]
}
puts [format "width_max_pct = %.1f" [dict get $result max_pct]]
puts [format "width_min_pct = %.1f" [dict get $result min_pct]]
puts "widest_code = [dict get $result widest]"
puts "narrowest_code = [dict get $result narrowest]"
puts [format "cpu_s = %.0f" [spice::child_cpu]]
