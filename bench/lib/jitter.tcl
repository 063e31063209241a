# Random jitter estimate of the locked loop

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] noise.tcl]

namespace eval jitter {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable boltzmann 1.380649e-23
    variable alpha 1.0
    variable seed 1
    variable cycles 131072
    # The comparator's noise is taken 5 mV below its trip, where the operating
    # point keeps the branch that the path sweep holds
    variable trip_margin 5e-3
    # Each of the comparator path's first three parts takes 100 steps of its sweep
    variable path_lead_in 0.1
    # Charging current noise is asked from 1 kHz to 1 GHz, 10 points a decade,
    # on the exact grid of one decade sweep
    variable bias_frequencies {}
    for {set k 0} {$k <= 60} {incr k} { lappend bias_frequencies [expr {1e3 * pow(10, $k / 10.0)}] }
}

# DCO at one code, with its comparator inputs and bias kept
#
# Returns a dict: current (A), capacitance (F, current over the mean ramp
# slope), slope at VREF (V/s, from 0.9 VREF to VREF), vref, vbp, the level of
# the other capacitor when each one reaches VREF (other_v1, other_v2), the CK
# 10 to 90 % rise (s) and the frequency.
proc jitter::dco_run {dir corner band fine} {
    set vdd [spice::vdd $corner]
    set stop [expr {$::dco::enable_at + 0.1e-9 + 8.5 / (0.75 * [dco::guess $band $fine])}]
    set run [file join $dir dco_b${band}_f$fine]
    file mkdir $run
    set probes "wrdata jitter.txt v(ck) v(xdco.V1) v(xdco.V2) v(vref) v(vbp) @n.xdco.xcore.ncas\[ids\]"
    dco::run_deck $run jitter.sp [list jitter::dco_deck $corner $band $fine $stop $probes]
    set data [measure::read_wrdata [file join $run jitter.txt] {ck v1 v2 vref vbp icharge}]
    set time [dict get $data time]

    # Skip the first two periods after enable
    set rises [measure::crossings $time [dict get $data ck] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
    if {[llength $rises] < 5} { error "jitter: the DCO at band $band fine $fine gave [llength $rises] CK edges" }
    set start [lindex $rises 2]
    set end [lindex $rises end]
    set vref [dco::window_mean $time [dict get $data vref] $start $end]
    set vbp [dco::window_mean $time [dict get $data vbp] $start $end]
    set current [expr {-[dco::window_mean $time [dict get $data icharge] $start $end]}]
    set mean_slope [dco::ramp_slope $time [dict get $data v1] [expr {0.2 * $vref}] [expr {0.8 * $vref}] $start]
    set slopes {}
    foreach name {v1 v2} {
        lappend slopes [dco::ramp_slope $time [dict get $data $name] [expr {0.9 * $vref}] $vref $start]
    }
    set result [dict create current $current capacitance [expr {$current / $mean_slope}] \
        slope [measure::mean $slopes] vref $vref vbp $vbp \
        frequency [measure::frequency [lrange $rises 2 end]] \
        ck_rise [measure::transition $time [dict get $data ck] [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] rise $start $end]]

    # Other capacitor at each crossing of VREF
    foreach name {v1 v2} other {v2 v1} {
        set levels {}
        foreach t [measure::crossings $time [dict get $data $name] $vref rise] {
            if {$t < $start} continue
            lappend levels [lindex [dict get $data $other] [measure::sample_index $time $t]]
        }
        if {[llength $levels] == 0} { error "jitter: [string toupper $name] never reached VREF after the start" }
        dict set result other_$name [measure::mean $levels]
    }
    if {$current <= 0 || [dict get $result slope] <= 0} { error "jitter: the DCO run gave no charging current or ramp" }
    return $result
}

# DCO deck of the oscillator bench with the comparator's inputs written out
proc jitter::dco_deck {corner band fine stop probes} {
    set deck [dco::deck $corner $band $fine $stop]
    if {[string first "echo analysis_done" $deck] < 0} { error "jitter: the DCO deck has no end of analysis to extend" }
    return [string map [list "echo analysis_done" "$probes\necho analysis_done"] $deck]
}

# Input-referred noise of the comparator at one crossing
#
# The comparator's ports are held at the levels of the DCO run, and the next
# stage (dco_core) loads S and R. The cell holds two states at any input
# below its trip, so a DC sweep first takes it along the cycle's own path:
# EN rises with both inputs low, the other input rises through its own trip
# and falls back to its level at the crossing, and this input ramps through
# VREF. The trip is the first step where a node of the cell jumps, and the
# bias point lies trip_margin below it, on the branch that the sweep holds.
# An AC run there with every node set to the sweep's values finds the node
# of most gain, and .noise there gives the output spectrum. The default
# solver is kept, because KLU breaks .noise.
proc jitter::comparator_vn {dir corner bias side} {
    variable trip_margin
    variable path_lead_in
    if {$side ni {v1 v2}} { error "jitter: comparator side '$side' is not v1 or v2" }
    set other_side [expr {$side eq "v1" ? "v2" : "v1"}]
    set run [file join $dir comparator_$side]
    file mkdir $run
    set vdd [spice::vdd $corner]
    set vref [dict get $bias vref]
    set other [dict get $bias other_$side]
    set circuit [list [spice::header $corner] [spice::netlist_include {ddlc dco_core}] \
        "Vdd vdd 0 {vdd}" "Vref vref 0 [format %.6g $vref]" "Vvbp vbp 0 [format %.6g [dict get $bias vbp]]" \
        "Xddlc v1 v2 vref s r en vbp vdd 0 ddlc" \
        "* Next stage on S and R, its own capacitor nodes held apart" \
        "Xcore iout s r en ck c1 c2 vdd 0 dco_core" \
        "Viout iout 0 [format %.6g [expr {0.6 * $vdd}]]" \
        "Vc[string index $side 1] c[string index $side 1] 0 [format %.6g $vref]" \
        "Vc[string index $other_side 1] c[string index $other_side 1] 0 [format %.6g $other]" \
        ".options rshunt=1e10"]

    # Sweep along the cycle's path, again with finer steps where it stops
    # At ss a 1 mV step met "timestep too small" at the enable node partway
    # along the path (doc/notes/jitter-path-step.md)
    set ramp_start [expr {3 * $path_lead_in}]
    set failures {}
    set steps {0.001 0.0005 0.00025}
    foreach step $steps {
        set lines [concat [list "* Comparator path, [string toupper $side] through VREF"] $circuit \
            [path_sources $side $vref $other $path_lead_in] \
            [list ".control" "set wr_vecnames" "set wr_singlescale" [format "dc vpath 0 %g %g" [expr {$ramp_start + 1}] $step] \
            "wrdata path.txt all" "echo analysis_done" ".endc" ".end"]]
        set handle [open [file join $run path.sp] w]
        puts $handle [join $lines \n]
        close $handle
        file delete -force [file join $run path.txt]
        if {![catch {spice::run $run path.sp} message]} break
        lappend failures "step $step: $message"
        puts "jitter: the comparator path for [string toupper $side] stopped with a step of $step, so it runs again with half of it"
    }
    if {[llength $failures] == [llength $steps]} { error "jitter: the comparator path failed at every step: [join $failures {; }]" }
    lassign [trip_point [read_table [file join $run path.txt]] $side xddlc $vdd $trip_margin $ramp_start] level trip nodes

    # Node of most gain at the bias point
    set nodeset ".nodeset [join [lmap {node value} $nodes {format "v(%s)=%.9g" $node $value}]]"
    set held [concat [list "* Comparator noise, [string toupper $side] [format %.1f [expr {($trip - $level) * 1e3}]] mV below its trip"] $circuit [list \
        "Venable en 0 {vdd}" "V$side $side 0 dc [format %.9g $level] ac 1" \
        "V$other_side $other_side 0 dc [format %.6g $other]" $nodeset]]
    set handle [open [file join $run gain.sp] w]
    puts $handle [join [concat $held [list ".control" "op" "print v(s) v(r)" "ac lin 1 10k 10k" "print all" \
        "echo analysis_done" ".endc" ".end"]] \n]
    close $handle
    set log [spice::run $run gain.sp]
    foreach port {s r} {
        if {![regexp -line "^v\\($port\\) = (\\S+)" $log -> value] || ![string is double -strict $value]
            || abs($value - [dict get $nodes $port]) > 0.1 * $vdd} {
            error "jitter: the comparator's bias point for [string toupper $side] left the sweep's branch at [string toupper $port]"
        }
    }
    lassign [gain_node $log xddlc] best gain
    if {$gain < 2.0} { error "jitter: no comparator node gains more than 2 from [string toupper $side] (best '$best', [format %.3g $gain])" }

    # Output noise there
    set handle [open [file join $run noise.sp] w]
    puts $handle [join [concat $held [list ".control" "noise v(xddlc.$best) v$side dec 20 10k 1T" \
        "setplot noise1" "wrdata noise.txt onoise_spectrum inoise_spectrum" "echo analysis_done" ".endc" ".end"]] \n]
    close $handle
    spice::run $run noise.sp
    set data [measure::read_wrdata [file join $run noise.txt] {onoise inoise}]
    lassign [referred_noise [dict get $data time] [dict get $data onoise] [dict get $data inoise]] vn low_gain
    return [dict create vn $vn node $best gain $low_gain trip [expr {$trip - $vref}]]
}

# Sources that take the comparator along the cycle's path as V(path) rises
#
# EN rises over the first lead_in of the path, the other input rises through
# its own trip to 0.15 V above VREF over the next, and falls back to its level
# at the crossing over the third. This input then ramps from VREF / 2 to 40 mV
# above VREF as the path rises by 1, so the 1 mV steps of the sweep put 1000
# levels on the ramp, which alone sets the bias point. The first three parts
# only carry the latch's state, so they take 100 steps each.
proc jitter::path_sources {side vref other lead_in} {
    if {$side ni {v1 v2}} { error "jitter: comparator side '$side' is not v1 or v2" }
    if {![string is double -strict $lead_in] || $lead_in <= 0} { error "jitter: path lead-in '$lead_in' is not a length" }
    set other_side [expr {$side eq "v1" ? "v2" : "v1"}]
    set low [expr {0.5 * $vref}]
    set high [expr {$vref + 0.04}]
    set swing [expr {$vref + 0.15 - $other}]
    return [list "Vpath path 0 dc 0" \
        [format "Ben en 0 v = {vdd} * min(v(path) / %g, 1)" $lead_in] \
        [format "B%s %s 0 v = %.6g + %.6g * (min(max(v(path) / %g - 1, 0), 1) - min(max(v(path) / %g - 2, 0), 1))" \
            $other_side $other_side $other $swing $lead_in $lead_in] \
        [format "B%s %s 0 v = %.6g + (%.6g - %.6g) * min(max(v(path) - %g, 0), 1)" \
            $side $side $low $high $low [expr {3 * $lead_in}]]]
}

# Table written by "wrdata ... all" with vector names: a dict of name to list
proc jitter::read_table {path} {
    if {![file exists $path]} { error "jitter: no table $path" }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $names] < 2} { error "jitter: $path has no header" }
    set columns [lrepeat [llength $names] {}]
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $names]} { error "jitter: $path holds a row of [llength $fields] fields for [llength $names] names" }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} { error "jitter: $path holds '$field'" }
            lset columns $index [concat [lindex $columns $index] [list $field]]
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns { dict set table [string tolower $name] $column }
    if {[llength [lindex $columns 0]] < 2} { error "jitter: $path holds fewer than two rows" }
    return $table
}

# Bias point below the trip of one input on a DC path
#
# table is the path sweep (column "v-sweep"), input the swept input, whose
# ramp is the part of the path above ramp_start. The trip is the first step of
# the ramp at which S, R or a node of the instance moves by more than a
# quarter of the supply. Returns {level trip nodes}: the input level of the
# last step at least margin below the trip, the trip level, and a dict of
# every node to its value there.
proc jitter::trip_point {table input instance vdd margin ramp_start} {
    set prefix "[string tolower $instance]."
    foreach name [list v-sweep $input s r] {
        if {![dict exists $table $name]} { error "jitter: the path sweep has no column $name" }
    }
    set watched {s r}
    foreach name [dict keys $table] {
        if {[string first $prefix $name] == 0 && [regexp {^[\w.]+$} $name]} { lappend watched $name }
    }
    if {[llength $watched] == 2} { error "jitter: the path sweep has no node of $instance" }
    set path [dict get $table v-sweep]
    set levels [dict get $table $input]
    set trip ""
    for {set k 1} {$k < [llength $path] && $trip eq ""} {incr k} {
        if {[lindex $path [expr {$k - 1}]] < $ramp_start} continue
        foreach name $watched {
            set column [dict get $table $name]
            if {abs([lindex $column $k] - [lindex $column [expr {$k - 1}]]) > 0.25 * $vdd} { set trip $k; break }
        }
    }
    if {$trip eq ""} { error "jitter: [string toupper $input] never tripped the comparator on its ramp" }
    set trip_level [lindex $levels [expr {$trip - 1}]]
    set chosen ""
    for {set k [expr {$trip - 1}]} {$k >= 0 && [lindex $path $k] >= $ramp_start} {incr k -1} {
        if {[lindex $levels $k] <= $trip_level - $margin} { set chosen $k; break }
    }
    if {$chosen eq ""} { error "jitter: the ramp starts less than [format %.1f [expr {$margin * 1e3}]] mV below the trip" }
    set nodes [dict create]
    dict for {name column} $table {
        if {$name in {v-sweep path} || ![regexp {^[a-z][\w.]*$} $name] || [string match n.* $name]} continue
        dict set nodes $name [lindex $column $chosen]
    }
    return [list [lindex $levels $chosen] $trip_level $nodes]
}

# Node of an instance with the largest AC magnitude in a log of "print all"
#
# Returns {node magnitude}, the node without the instance's prefix.
proc jitter::gain_node {log instance} {
    set best ""
    set gain 0.0
    foreach {-> node re im} [regexp -all -inline -line "^[string tolower $instance]\\.(\\w+)\\s*=\\s*(\\S+),(\\S+)\$" $log] {
        if {![string is double -strict $re] || ![string is double -strict $im]} { error "jitter: node $node reads '$re,$im'" }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude > $gain} { set best $node; set gain $magnitude }
    }
    if {$best eq ""} { error "jitter: the AC run printed no node of $instance" }
    return [list $best $gain]
}

# Input-referred noise from an output and input spectrum
#
# The output density is integrated over the whole sweep, and divided by the
# gain at its first frequency. Returns {Vn gain}.
proc jitter::referred_noise {frequency onoise inoise} {
    if {[llength $frequency] < 100 || [llength $onoise] != [llength $frequency] || [llength $inoise] != [llength $frequency]} {
        error "jitter: [llength $frequency] noise points, [llength $onoise] output and [llength $inoise] input densities"
    }
    if {[lindex $inoise 0] <= 0} { error "jitter: no input-referred noise at the first frequency" }
    set gain [expr {[lindex $onoise 0] / [lindex $inoise 0]}]
    set power 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set a [lindex $onoise [expr {$k - 1}]]
        set b [lindex $onoise $k]
        set power [expr {$power + 0.5 * ($a * $a + $b * $b) * ([lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]])}]
    }
    # The spectrum must have fallen by 20 dB at its top
    if {[lindex $onoise end] > 0.1 * [tcl::mathfunc::max {*}$onoise]} {
        error "jitter: the output noise has not rolled off by [format %g [lindex $frequency end]] Hz"
    }
    return [list [expr {sqrt($power) / $gain}] $gain]
}

# TDC thresholds from {lead code} points
#
# Each boundary between two codes is placed midway between the two leads
# that straddle it, several boundaries spread evenly. Codes beyond the
# points are spaced by tau. Returns 16 leads: code k is read at and above
# the k-th.
proc jitter::tdc_thresholds {points tau} {
    if {![string is double -strict $tau] || $tau <= 0} { error "jitter: tau '$tau' is not a time" }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} { error "jitter: [llength $points] TDC points" }
    set thresholds [dict create]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a lead_a code_a
        lassign $b lead_b code_b
        foreach value [list $lead_a $code_a $lead_b $code_b] {
            if {![string is double -strict $value]} { error "jitter: TDC point '$a' or '$b' is garbled" }
        }
        if {$code_b < $code_a} { error "jitter: the TDC code falls from $code_a to $code_b as the lead rises" }
        set count [expr {$code_b - $code_a}]
        for {set j 1} {$j <= $count} {incr j} {
            dict set thresholds [expr {$code_a + $j}] [expr {$lead_a + ($j - 0.5) * ($lead_b - $lead_a) / $count}]
        }
    }
    set known [lsort -integer [dict keys $thresholds]]
    if {[llength $known] == 0} { error "jitter: the TDC points hold one code only" }
    set first [lindex $known 0]
    set last [lindex $known end]
    set result {}
    for {set code 1} {$code <= 16} {incr code} {
        if {[dict exists $thresholds $code]} {
            lappend result [dict get $thresholds $code]
        } elseif {$code < $first} {
            lappend result [expr {[dict get $thresholds $first] - ($first - $code) * $tau}]
        } else {
            lappend result [expr {[dict get $thresholds $last] + ($code - $last) * $tau}]
        }
    }
    return $result
}

# Edge jitter from the thermal noise of a node, sqrt(kT/C) over the slope
proc jitter::edge_sigma {capacitance slope temp} {
    variable boltzmann
    if {$capacitance <= 0 || $slope <= 0} { error "jitter: capacitance $capacitance or slope $slope is not positive" }
    return [expr {sqrt($boltzmann * ($temp + 273.15) / $capacitance) / $slope}]
}

# Edge rates of CKREF and DIV in the TDC run of the model bench
proc jitter::tdc_edges {path vdd} {
    set bits {}
    for {set k 15} {$k >= 0} {incr k -1} { lappend bits tdc$k }
    set data [measure::read_wrdata $path [concat ckref div $bits]]
    set time [dict get $data time]
    set result [dict create]
    foreach name {ckref div} {
        set rise [measure::transition $time [dict get $data $name] [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] rise 0 [lindex $time end]]
        dict set result $name [expr {0.8 * $vdd / $rise}]
    }
    return $result
}

# Write the budget's input file
proc jitter::write_input {path values} {
    set lines [list "# Input of model/noise_budget.py, written by bench/lib/jitter.tcl"]
    dict for {key value} $values {
        if {[llength $value] > 1} {
            lappend lines "$key = [join [lmap v $value {format %.6e $v}] { }]"
        } elseif {[string is double -strict $value] && ![string is integer -strict $value]} {
            lappend lines [format "%s = %.6e" $key $value]
        } else {
            lappend lines "$key = $value"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Run the budget and return its figures
proc jitter::run_budget {dir input} {
    variable root
    set script [file join $root model noise_budget.py]
    set curves [file join $dir phase_noise.txt]
    if {[catch {exec python3 $script $input $curves 2>@1} output]} {
        error "jitter: the noise budget failed: [string trim $output]"
    }
    set handle [open [file join $dir budget.txt] w]
    puts $handle $output
    close $handle
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "jitter: the noise budget printed '$line'"
        }
        dict set figures $name $value
    }
    foreach name {rj_ps rj_sum_ps rj_loop_sim_ps rj_seed rj_comparator_ps rj_reset_ps rj_bias_ps rj_fine_ps rj_tdc_ps rj_reference_ps rj_divider_ps rj_gate_ps} {
        if {![dict exists $figures $name]} { error "jitter: the noise budget printed no $name" }
    }
    return $figures
}

# Estimate the random jitter at 3.0 GHz from device noise and sensitivities
#
# osc is the model's oscillator at the corner, tdc_points the TDC run's
# {lead code} pairs and tdc_file its waveforms, band and fine the code of
# 3.0 GHz, and g, kp and ki the loop's gains in force after calibration.
proc jitter::estimate {dir corner osc tdc_points tdc_file band fine g kp ki progress} {
    variable alpha
    variable seed
    variable cycles
    variable bias_frequencies
    file mkdir $dir
    set vdd [spice::vdd $corner]
    set temp [dict get [spice::corners] $corner temp]
    set cap_factor [spice::param cap_factor $corner]

    {*}$progress [format "jitter estimate from device noise and simulated sensitivities: DCO at band %d, fine %d" $band $fine]
    set bias [dco_run $dir $corner $band $fine]
    {*}$progress [format "ramp slope at VREF %.3f V/ns, %.1f uA into %.1f fF, CK at %.4f GHz" \
        [expr {[dict get $bias slope] * 1e-9}] [expr {[dict get $bias current] * 1e6}] \
        [expr {[dict get $bias capacitance] * 1e15}] [expr {[dict get $bias frequency] * 1e-9}]]

    # Comparator at each crossing
    set squares {}
    foreach side {v1 v2} {
        set noise [comparator_vn $dir $corner $bias $side]
        {*}$progress [format "comparator .noise, %s 5 mV below its trip at VREF %+.2f mV: Vn %.3f mV rms at %s (gain %.1f)" \
            [string toupper $side] [expr {[dict get $noise trip] * 1e3}] [expr {[dict get $noise vn] * 1e3}] \
            [dict get $noise node] [dict get $noise gain]]
        lappend squares [expr {[dict get $noise vn] ** 2}]
    }
    set vn [expr {sqrt([measure::mean $squares])}]

    # Frequency noise of the charging current and VREF's threshold together
    set td [dict get $osc td]
    set factor [expr {1.0 - $td * [dict get $bias frequency]}]
    set density [noise::frequency_noise [file join $dir bias] $corner $band $fine $factor $bias_frequencies]
    if {[llength $density] != 2 * [llength $bias_frequencies]} {
        error "jitter: the frequency noise has [llength $density] values for [llength $bias_frequencies] frequencies"
    }
    foreach {f d} $density {
        if {![string is double -strict $f] || ![string is double -strict $d] || $d < 0} {
            error "jitter: the frequency noise holds '$f $d'"
        }
    }
    set alone [noise::charging_current [file join $dir current] $corner $band $fine {1e4 1e7}]
    {*}$progress [format "frequency noise df/f with 1 - Td f = %.3f (Td %.1f ps): %.3g /rtHz at 10 kHz, %.3g /rtHz at 10 MHz; current alone %.2f and %.2f pA/rtHz" \
        $factor [expr {$td * 1e12}] [density_at $density 1e4] [density_at $density 1e7] \
        [expr {[lindex $alone 1] * 1e12}] [expr {[lindex $alone 3] * 1e12}]]

    # Fractional fine code that puts the DCO at 3.0 GHz, about the lock code
    set target [expr {[model::fine_for $osc $band 3.0e9] - $fine}]

    # Edges of the reference, divider and gate, from their edge rates
    set edges [tdc_edges $tdc_file $vdd]
    set reference [expr {hypot([edge_sigma [expr {2e-15 * $cap_factor}] [expr {$vdd / 100e-12}] $temp], \
        [edge_sigma [expr {28e-15 * $cap_factor}] [dict get $edges ckref] $temp])}]
    set divider [edge_sigma 1e-15 [dict get $edges div] $temp]
    set ck_slope [expr {0.8 * $vdd / [dict get $bias ck_rise]}]
    set gate [expr {hypot([edge_sigma [expr {3e-15 * $cap_factor}] $ck_slope $temp], \
        [edge_sigma [expr {50e-15 * $cap_factor}] [expr {0.8 * $vdd / 20e-12}] $temp])}]

    # Fine LSB at the code of 3.0 GHz
    set kdco [expr {[model::frequency $osc $band [expr {$fine + 0.5}]] - [model::frequency $osc $band [expr {$fine - 0.5}]]}]
    set tau [dict get $osc tau]
    set input [dict create corner $corner temp_c $temp f0_hz 3.0e9 fref_hz [expr {1.0 / [dict get $osc tref]}] \
        g $g kp $kp ki $ki delay 0 alpha $alpha vn_v $vn slope_v_s [dict get $bias slope] \
        current_a [dict get $bias current] capacitance_f [dict get $bias capacitance] kdco_hz $kdco \
        tau_s $tau thresholds_s [tdc_thresholds $tdc_points $tau] bias_relative_density $density fine_target $target \
        reference_s $reference divider_s $divider gate_s $gate seed $seed cycles $cycles]
    set path [file join $dir budget_input.txt]
    write_input $path $input
    set figures [run_budget $dir $path]
    dict set figures vn_mv [expr {$vn * 1e3}]
    dict set figures ramp_slope_v_ns [expr {[dict get $bias slope] * 1e-9}]
    {*}$progress [format "jitter estimate (model, device noise and simulated sensitivities): %.2f ps rms, the larger of the sum %.2f and the quantised loop with every source %.2f (seed %d)" \
        [dict get $figures rj_ps] [dict get $figures rj_sum_ps] [dict get $figures rj_loop_sim_ps] [dict get $figures rj_seed]]
    {*}$progress [format "sum by source: comparator %.2f, charging current and threshold %.2f, reset %.2f, TDC %.2f, fine code %.2f, reference %.2f, divider %.2f, gate %.2f ps" \
        [dict get $figures rj_comparator_ps] [dict get $figures rj_bias_ps] [dict get $figures rj_reset_ps] \
        [dict get $figures rj_tdc_ps] [dict get $figures rj_fine_ps] [dict get $figures rj_reference_ps] \
        [dict get $figures rj_divider_ps] [dict get $figures rj_gate_ps]]
    return $figures
}

# Density of a {f d ...} list at a frequency, log-log between points
proc jitter::density_at {pairs frequency} {
    set previous ""
    foreach {f d} $pairs {
        if {$f >= $frequency} {
            if {$previous eq "" || $f == $frequency} { return $d }
            lassign $previous f0 d0
            if {$d0 <= 0 || $d <= 0} { return [expr {$d0 + ($d - $d0) * ($frequency - $f0) / ($f - $f0)}] }
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {exp(log($d0) + $share * (log($d) - log($d0)))}]
        }
        set previous [list $f $d]
    }
    error "jitter: no density at [format %g $frequency] Hz"
}
