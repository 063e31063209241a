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
set first 0.5e-9
set step 1.0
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

proc reference_pwl {cycles} {
    global period ref_edge first vdd
    set pwl {0 0}
    for {set k 0} {$k <= $cycles} {incr k} {
        set start [expr {$first + $k * $period}]
        lappend pwl [format %.6g $start] 0 [format %.6g [expr {$start + $ref_edge}]] $vdd \
            [format %.6g [expr {$start + $period / 2}]] $vdd [format %.6g [expr {$start + $period / 2 + $ref_edge}]] 0
    }
    return [join $pwl { }]
}

# DIV rises at each given time and stays high for half a reference period
proc divider_pwl {rises} {
    global period div_edge vdd
    set pwl [list 0 $vdd]
    foreach rise $rises {
        set start [expr {$rise - $div_edge / 2}]
        lappend pwl [format %.6g $start] $vdd [format %.6g [expr {$start + $div_edge}]] 0 \
            [format %.6g [expr {$start + $period / 2}]] 0 [format %.6g [expr {$start + $period / 2 + $div_edge}]] $vdd
    }
    return [join $pwl { }]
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

# Measure both driver delays and the stage delay of the line
puts "tdc_codes: calibrating the driver delays and the stage delay"
set source_mid [expr {$first + $ref_edge / 2 + $period}]
set deck [file join $dir calibrate.sp]
write_deck $deck "* TDC code width testbench, driver delays
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[circuit [reference_pwl 2] [divider_pwl [list $source_mid]]]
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
if {[catch {spice::run $dir $deck} log]} { fail $log }
set values [spice::values $log]
foreach name {ref_cross div_cross first_tap last_tap} {
    if {![dict exists $values $name]} { fail "measurement $name failed" }
}
set ref_delay [expr {[dict get $values ref_cross] - $source_mid}]
set div_delay [expr {[dict get $values div_cross] - $source_mid}]
set stage [expr {([dict get $values last_tap] - [dict get $values first_tap]) / 14 * 1e12}]
puts [format "tdc_codes: CKREF lags its source by %.1f ps, DIV by %.1f ps, stage delay %.2f ps" \
    [expr {$ref_delay * 1e12}] [expr {$div_delay * 1e12}] $stage]
if {$stage <= 0} { fail "the line has no stage delay" }

# Sweep the lead in 1 ps steps over 6 stages either way of zero, one step a
# reference cycle after a cycle to settle. Codes 4 to 12 lie within 4.5
# stages of code 8, and code 8 may sit up to a stage off zero.
set reach [expr {int(ceil(6 * $stage))}]
set leads {0}
for {set lead -$reach} {$lead <= $reach} {set lead [expr {$lead + $step}]} { lappend leads $lead }
set cycles [llength $leads]
set rises {}
set k 0
foreach lead $leads {
    lappend rises [expr {$first + $ref_edge / 2 + $k * $period + $ref_delay - $lead * 1e-12 - $div_delay}]
    incr k
}
set stop [expr {$first + ($cycles + 0.3) * $period}]

# Hold the step at 2 ps, as in the TDC testbench, because the kit's
# gate-current model stalls Newton after a rejected step
set deck [file join $dir tdc_codes.sp]
write_deck $deck "* TDC code width testbench, 1 ps sweep
[spice::header $corner]
[spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf tdc}]
[circuit [reference_pwl $cycles] [divider_pwl $rises]]
.options rshunt=1e9
.tran 1p [format %g $stop] 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.txt v(ckref) v(div) [join [lmap bit $bits {string cat v( $bit )}] { }]
rusage totcputime
echo analysis_done
.endc
.end"
puts "tdc_codes: running $cycles reference cycles, leads -$reach to $reach ps"
set start [clock milliseconds]
if {[catch {spice::run $dir $deck} log]} { fail $log }
puts "tdc_codes: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"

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
