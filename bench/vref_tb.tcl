#!/usr/bin/env tclsh
# Reference ladder and bias testbench

source [file join [file dirname [info script]] lib noise.tcl]
source [file join [file dirname [info script]] lib vref.tcl]

# Take -noise to run the noise decks alone, which need only the cell's ports
set noise_only 0
set arguments $argv
if {[lindex $arguments 0] eq "-noise"} {
    set noise_only 1
    set arguments [lrange $arguments 1 end]
}
set corner [spice::corner_name [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "tt"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir vref $corner]
puts "vref: corner $corner, vdd $vdd V, run folder $dir"

# BIAS_EN rises at 10 ns with a 0.5 ns edge behind 1 kOhm
set enable_at 10e-9
# The run covers the bypass opening, under 1 us after the edge, and ends past
# the sequencer's 1 us bias wait
set stop 1.21e-6
set bias_wait 1e-6
set probe_drain 0.45

# Codes near 3.0 GHz for the noise decks
set codes {tt {11 493} ss {18 508} ff {5 569}}
set noise_points {1e5 100k 1e6 1meg 1e7 10meg}

# Loads on VREF and VBP: the DCO held off at band 16, fine 512, and one DAC unit
proc loads {} {
    global probe_drain
    return "Vsense vref vref_dco 0
Xdco vload 0 0 0 0 vload 0 0 0 0 0 0 0 0 0 0 vbp vref_dco ck vload 0 dco
Nunit unit vbp vload vload pmos_lvt l=20n nfin=1 nf=1
Vunit unit 0 $probe_drain"
}

# Run a deck with each operating-point setting in turn
proc run_settings {dir name text settings} {
    set failures {}
    foreach setting $settings {
        set deck [file join $dir $name.sp]
        set handle [open $deck w]
        puts $handle [string map [list @SETTINGS@ $setting] $text]
        close $handle
        if {![catch {spice::run $dir $deck} log]} { return [list $setting $log] }
        lappend failures "$setting: $log"
    }
    error "vref: $name failed with every setting: [join $failures {; }]"
}

proc fail {message} {
    puts stderr "vref: $message"
    exit 1
}

if {!$noise_only} {
    # Write the start-up deck
    set deck [file join $dir vref_tb.sp]
    set handle [open $deck w]
    puts $handle "* Reference ladder and bias testbench
[spice::header $corner]
[spice::netlist_include {vref_bias dco idac dco_core ddlc}]

* Supplies, one for the bias and one for its loads
Vbias vbias 0 {vdd}
Vload vload 0 {vdd}

* BIAS_EN from the logic over its route
Venable enable_in 0 pwl(0 0 [format %g $enable_at] 0 [format %g [expr {$enable_at + 0.5e-9}]] {vdd})
Renable enable_in bias_en {1k*res_factor}
Cenable bias_en 0 {10f*cap_factor}

Xbias bias_en vref vbp vbias 0 vref_bias
[loads]

* Hold the largest step at 10 ps so that the FinFET models keep converging.
* The 10 GOhm shunts only let the operating point converge at ff and -40 C.
.options method=trap rshunt=1e10 gminsteps=0
.tran 10p [format %g $stop] 0 10p
.control
run
wrdata vref.txt v(vref) v(vbp) i(vunit) i(vbias) v(bias_en) v(xbias.byp) v(xbias.ladder)
echo analysis_done
.endc
.end"
    close $handle

    # Run the start-up transient
    puts "vref: running the start-up transient"
    set start [clock milliseconds]
    if {[catch {spice::run $dir $deck} log]} { fail $log }
    puts "vref: ngspice took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set data [measure::read_wrdata [file join $dir vref.txt] {vref vbp unit ibias enable bypass ladder}]
    set time [dict get $data time]
    if {[lindex $time end] < $stop * 0.999} { fail "the run ended at [lindex $time end] s" }

    # Average the last 10 ns for the final values
    proc final {name} {
        global data time stop
        set sum 0.0
        set count 0
        foreach t $time v [dict get $data $name] {
            if {$t >= $stop - 10e-9} { set sum [expr {$sum + $v}]; incr count }
        }
        return [expr {$sum / $count}]
    }
    set vref [final vref]
    set ladder [final ladder]
    set vbp [final vbp]
    set unit [final unit]
    set power [expr {-[final ibias] * $vdd}]

    # Take the levels before BIAS_EN rose
    set index [measure::sample_index $time [expr {$enable_at - 1e-9}]]
    set off_vbp [lindex [dict get $data vbp] $index]
    set off_vref [lindex [dict get $data vref] $index]
    set off_unit [lindex [dict get $data unit] $index]

    # Find the BIAS_EN edge and the bypass opening
    set edge [lindex [measure::crossings $time [dict get $data enable] [expr {$vdd / 2}] rise] 0]
    if {$edge eq ""} { fail "BIAS_EN never rose" }
    set opened [lindex [measure::crossings $time [dict get $data bypass] [expr {$vdd / 2}] fall] 0]
    if {$opened eq ""} { fail "the bypass never opened" }

    # Measure settling to 1 % of the final values
    if {[catch {
        set settle_vref [vref::settle $time [dict get $data vref] $vref $edge 0.01]
        set settle_ladder [vref::settle $time [dict get $data ladder] $ladder $edge 0.01]
        set settle_unit [vref::settle $time [dict get $data unit] $unit $edge 0.01]
        set settle_vref_fine [vref::settle $time [dict get $data vref] $vref $edge 0.001]
        set settle_unit_fine [vref::settle $time [dict get $data unit] $unit $edge 0.001]
    } message]} { fail $message }

    # VREF's error when the bypass opens stays for the filter's time constant
    set index [measure::sample_index $time $opened]
    set open_error [expr {[lindex [dict get $data vref] $index] / $vref - 1.0}]

    puts [format "vref_mv = %.2f" [expr {$vref * 1e3}]]
    puts [format "ladder_mv = %.2f" [expr {$ladder * 1e3}]]
    puts [format "ratio = %.4f" [expr {$vref / $vdd}]]
    puts [format "vbp_mv = %.2f" [expr {$vbp * 1e3}]]
    puts [format "unit_ua = %.3f" [expr {$unit * 1e6}]]
    puts [format "settle_vref_us = %.3f" [expr {$settle_vref * 1e6}]]
    puts [format "settle_ladder_us = %.3f" [expr {$settle_ladder * 1e6}]]
    puts [format "settle_unit_us = %.3f" [expr {$settle_unit * 1e6}]]
    puts [format "settle_us = %.3f" [expr {max($settle_vref, $settle_unit) * 1e6}]]
    puts [format "settle_vref_fine_us = %.3f" [expr {$settle_vref_fine * 1e6}]]
    puts [format "settle_unit_fine_us = %.3f" [expr {$settle_unit_fine * 1e6}]]
    puts [format "bypass_open_us = %.3f" [expr {($opened - $edge) * 1e6}]]
    puts [format "vref_error_at_open_pct = %.3f" [expr {$open_error * 100}]]
    puts [format "power_uw = %.2f" [expr {$power * 1e6}]]
    puts [format "off_vref_mv = %.1f" [expr {$off_vref * 1e3}]]
    puts [format "off_vbp_mv = %.1f" [expr {$off_vbp * 1e3}]]
    puts [format "off_unit_na = %.2f" [expr {$off_unit * 1e9}]]
    if {max($settle_vref, $settle_unit) > $bias_wait || $opened - $edge > $bias_wait} {
        fail "the bias had not settled, or the bypass had not opened, within the 1 us bias wait"
    }

    # Take the DC drop across the filter resistor with the bias settled
    puts "vref: running the operating point for the filter's drop"
    set text "* Filter drop at the operating point
[spice::header $corner]
[spice::netlist_include {vref_bias dco idac dco_core ddlc}]
Vbias vbias 0 {vdd}
Vload vload 0 {vdd}
Xbias vbias vref vbp vbias 0 vref_bias
[loads]
.options @SETTINGS@
.control
op
let drop = v(xbias.ladder) - v(vref)
let comparator_current = i(vsense)
let filter_ohm = @r.xbias.rfref\[resistance\]
print drop comparator_current filter_ohm
echo analysis_done
.endc
.end"
    proc drop_values {log} {
        set values [spice::values $log]
        foreach key {drop comparator_current filter_ohm} {
            if {![dict exists $values $key]} { fail "the operating point printed no $key" }
        }
        return $values
    }

    # A 10 GOhm shunt on each node at VREF draws about 28 pA, as much as the
    # leakage being measured. Where the operating point needs shunts (ff at
    # -40 C), take it at 10 and 5 GOhm and extrapolate to no shunt, because
    # the shunts' share is linear in their conductance.
    if {![catch {run_settings $dir drop $text {{gmin=1e-15}}} outcome]} {
        set values [drop_values [lindex $outcome 1]]
        puts "vref: operating point without shunts"
    } else {
        puts "vref: the operating point needs shunts, extrapolating from 10 and 5 GOhm"
        set pair {}
        foreach shunt {1e10 5e9} {
            if {[catch {run_settings $dir drop_$shunt $text [list "rshunt=$shunt gminsteps=0"]} outcome]} { fail $outcome }
            lappend pair [drop_values [lindex $outcome 1]]
        }
        set values [dict create filter_ohm [dict get [lindex $pair 0] filter_ohm]]
        foreach key {drop comparator_current} {
            dict set values $key [vref::no_shunt [dict get [lindex $pair 0] $key] [dict get [lindex $pair 1] $key]]
        }
    }
    set drop [dict get $values drop]
    set comparator [dict get $values comparator_current]
    set resistance [dict get $values filter_ohm]
    puts [format "filter_drop_mv = %.3f" [expr {$drop * 1e3}]]
    puts [format "filter_current_pa = %.2f" [expr {$drop / $resistance * 1e12}]]
    puts [format "comparator_leak_pa = %.2f" [expr {$comparator * 1e12}]]
    puts [format "filter_drop_x4_mv = %.3f" [expr {[vref::scaled_drop $drop $comparator $resistance 4] * 1e3}]]
}

# Relative noise of VREF and of the charging current at the 3.0 GHz code
if {![dict exists $codes $corner]} { fail "no 3.0 GHz code for corner $corner" }
lassign [dict get $codes $corner] band fine
puts "vref: noise at band $band, fine $fine, IOUT held at $noise::drain V"
set body [noise::idac_body $corner $band $fine]
set noise_dir [file join $dir noise]
file mkdir $noise_dir

# Take the DC current and VREF, which scale the relative outputs
set text "* Bias operating point for the noise decks
[spice::header $corner]
$body
.options @SETTINGS@
.control
op
let output_current = i(vout)
let vref_level = v(vref)
print output_current vref_level
echo analysis_done
.endc
.end"
set settings {{gminsteps=0} {rshunt=1e12}}
if {[catch {run_settings $noise_dir level $text $settings} outcome]} { fail $outcome }
set values [spice::values [lindex $outcome 1]]
foreach key {output_current vref_level} {
    if {![dict exists $values $key]} { fail "the noise operating point printed no $key" }
}
set current [dict get $values output_current]
set level [dict get $values vref_level]
puts [format "noise_current_ua = %.3f" [expr {abs($current) * 1e6}]]
puts [format "noise_vref_mv = %.2f" [expr {$level * 1e3}]]

# Run dI/I, dVREF/VREF and their difference on the default solver
set outputs {current v(current_rel) threshold v(vref_rel) difference v(current_rel,vref_rel)}
set lines [list "* Relative noise of the current and VREF" [spice::header $corner] $body \
    "Hsense sense 0 Vout 1" \
    "Ecurrent current_rel 0 sense 0 [format %.9g [expr {1.0 / $current}]]" \
    "Ethreshold vref_rel 0 vref 0 [format %.9g [expr {1.0 / $level}]]" \
    ".options @SETTINGS@" ".control" "set wr_vecnames" "set wr_singlescale"]
set plot 1
foreach {name output} $outputs {
    lappend lines "noise $output vdd dec 10 1e4 1e8 1" "setplot noise$plot" "wrdata $name.txt all"
    incr plot 2
}
lappend lines "echo analysis_done" ".endc" ".end"
foreach name [dict keys $outputs] { file delete -force [file join $noise_dir $name.txt] }
puts "vref: running the noise decks"
if {[catch {run_settings $noise_dir relative [join $lines \n] $settings} outcome]} { fail $outcome }

# Report each density in 1/rtHz at the frequencies asked
set ratios {}
foreach name [dict keys $outputs] {
    if {[catch {noise::read_table [file join $noise_dir $name.txt]} result]} { fail $result }
    foreach {f label} $noise_points {
        if {[catch {vref::density_at $result $f} density]} { fail $density }
        dict set densities $name $f $density
        puts [format "noise_%s_%s = %.3e" $name $label $density]
    }
}

# Compare the threshold with the current above the bias loop's 0.2 MHz
foreach {f label} {1e6 1meg 1e7 10meg} {
    set ratio [expr {[dict get $densities threshold $f] / [dict get $densities current $f]}]
    puts [format "noise_ratio_%s = %.3f" $label $ratio]
    lappend ratios $ratio
}
if {[tcl::mathfunc::max {*}$ratios] > 0.3} {
    fail "the threshold's relative noise is not below 0.3 of the current's at 1 and 10 MHz"
}
