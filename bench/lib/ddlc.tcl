# Comparator runs for Lawtick benches

source [file join [file dirname [info script]] dco.tcl]

namespace eval ddlc {
    # Input ramp of the trip decks: 10 mV/ns, about 160 times slower than
    # the ramp at 3.0 GHz, so the delay adds under 0.3 mV
    variable ramp_low 0.15
    variable ramp_high 0.40
    variable ramp_time 25e-9
    # Input below the nominal trip at which .noise is taken
    variable noise_margin 2e-3
    variable noise_band {1e6 1e12}
    # Length of the transient that sets the state for .noise
    variable settle_time 20e-9
}

# Internal nodes of subcircuit netlists, as the instance sees them
#
# files is a list of {path instance}. Ports and ground are left out, because
# the deck names them itself.
proc ddlc::internal_nodes {files} {
    set nodes {}
    foreach {path instance} $files {
        if {![file exists $path]} { error "ddlc: no netlist $path" }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set ports {}
        set found 0
        foreach line [split [string map [list "\n+" " "] $text] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {![llength $fields]} continue
            set kind [string tolower [string index [lindex $fields 0] 0]]
            if {[string tolower [lindex $fields 0]] eq ".subckt"} {
                set ports [string tolower [lrange $fields 2 end]]
                set found 1
                continue
            }
            switch -- $kind {
                n { set terminals [lrange $fields 1 4] }
                r - c { set terminals [lrange $fields 1 2] }
                default { continue }
            }
            foreach node [string tolower $terminals] {
                if {$node in $ports || $node eq "0"} continue
                set name $instance.$node
                if {$name ni $nodes} { lappend nodes $name }
            }
        }
        if {!$found} { error "ddlc: $path holds no subcircuit" }
    }
    return [lsort $nodes]
}

# Nodeset line from printed "v(node)[last] = value" lines
proc ddlc::nodeset {log nodes} {
    set pairs {}
    foreach node $nodes {
        set pattern "(?m)^v\\([string map {. \\.} $node]\\)\\\[last\\\]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern $log -> value] || ![regexp $measure::number $value]} {
            error "ddlc: no operating point value for $node"
        }
        lappend pairs "v($node)=$value"
    }
    return ".nodeset [join $pairs]"
}

# Input-referred noise: integrated output noise over the low-frequency gain
proc ddlc::input_noise {output_rms gain} {
    if {![regexp $measure::number $output_rms] || $output_rms < 0} { error "ddlc: output noise '$output_rms' is not a level" }
    if {![regexp $measure::number $gain] || $gain <= 0} { error "ddlc: gain '$gain' is not positive" }
    return [expr {$output_rms / $gain}]
}

# Sample standard deviation
proc ddlc::sigma {values} {
    if {[llength $values] < 2} { error "ddlc: [llength $values] values give no spread" }
    set mean [measure::mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Built netlist of a leaf cell
proc ddlc::netlist {cell} {
    set path [file join $spice::root build cells $cell.sp]
    if {![file exists $path]} { error "ddlc: no netlist $path; run make netlists" }
    return $path
}

# Header and netlists of a comparator deck, with an optional mismatch seed
#
# The first .option seed wins, so the seed goes ahead of the header, and the
# last .param wins, so vt_mismatch goes after the netlists.
proc ddlc::preamble {title corner {seed ""}} {
    set lines [list "* $title"]
    if {$seed ne ""} { lappend lines ".option seed=$seed" }
    lappend lines [spice::header $corner] ".include [netlist vref_bias]" ".include [netlist ddlc]"
    if {$seed ne ""} { lappend lines ".param vt_mismatch=1" }
    lappend lines "Vdd vdd 0 {vdd}" "Xbias vdd vref vbp vdd 0 vref_bias"
    return $lines
}

# Trip deck: V1 ramps through VREF with V2 low, then V2 with V1 low
#
# V2 starts above VREF, so that R is set and S clear whatever state the
# operating point found, and falls before V1 ramps. S rises when the V1 half
# trips, R when the V2 half does.
proc ddlc::trip_deck {corner {seed ""}} {
    variable ramp_low
    variable ramp_high
    variable ramp_time
    set first_end [expr {2e-9 + $ramp_time}]
    set second_start [expr {$first_end + 3e-9}]
    set second_end [expr {$second_start + $ramp_time}]
    set lines [preamble "Comparator trip levels" $corner $seed]
    set half [expr {[spice::vdd $corner] / 2}]
    lappend lines "Ven en 0 pwl(0 0 1n 0 1.02n {vdd})"
    lappend lines [format "Vin1 v1 0 pwl(0 %g 2n %g %g %g %g 0)" $ramp_low $ramp_low $first_end $ramp_high [expr {$first_end + 1e-9}]]
    lappend lines [format "Vin2 v2 0 pwl(0 %g 1.5n %g 1.6n %g %g %g %g %g)" $ramp_high $ramp_high $ramp_low $second_start $ramp_low $second_end $ramp_high]
    lappend lines "Xddlc v1 v2 vref s r en vbp vdd 0 ddlc"
    lappend lines "Cs s 0 {3f*cap_factor}" "Cr r 0 {3f*cap_factor}"
    lappend lines ".options method=trap rshunt=1e10"
    lappend lines [format ".tran 1p %g 0 2p" $second_end]
    lappend lines ".control" "run"
    lappend lines "meas tran s_trip when v(s)=$half rise=1"
    lappend lines "meas tran r_trip when v(r)=$half rise=1"
    lappend lines "meas tran v1_trip find v(v1) at=s_trip"
    lappend lines "meas tran v2_trip find v(v2) at=r_trip"
    lappend lines "meas tran vref_level find v(vref) at=s_trip"
    lappend lines "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

# Trip levels of both halves against VREF, in V
proc ddlc::trips {dir corner {seed ""}} {
    set name [expr {$seed eq "" ? "trip" : "trip_$seed"}]
    set run [file join $dir $name]
    file mkdir $run
    set handle [open [file join $run trip.sp] w]
    puts $handle [trip_deck $corner $seed]
    close $handle
    set values [spice::values [spice::run $run [file join $run trip.sp]]]
    foreach key {s_trip r_trip v1_trip v2_trip vref_level} {
        if {![dict exists $values $key]} { error "ddlc: $name gave no $key" }
    }
    if {[dict get $values r_trip] <= [dict get $values s_trip]} {
        error "ddlc: $name: R rose before S"
    }
    set vref [dict get $values vref_level]
    return [list [expr {[dict get $values v1_trip] - $vref}] [expr {[dict get $values v2_trip] - $vref}] $vref]
}

# Input-referred noise of the V1 half at a given input level
#
# The cell holds more than one state at any V1 below the trip, and the
# operating point must be the one with S low. A short transient takes the
# cell along the cycle's own path from the state with EN low, which every
# corner converges to: EN rises with V2 above VREF, V2 falls to ground and V1
# rises to its level. Every node at its last point then goes into .nodeset
# for the operating point of the .noise run. Returns {vn gain r_level}.
proc ddlc::noise {dir corner node v1} {
    variable noise_band
    variable ramp_low
    variable ramp_high
    variable settle_time
    set run [file join $dir noise]
    file mkdir $run
    set cell [list "Xddlc v1 v2 vref s r en vbp vdd 0 ddlc"]

    # Walk the cell into its state below the trip
    set nodes [concat [internal_nodes [list [netlist ddlc] xddlc [netlist vref_bias] xbias]] {s r vref vbp}]
    set lines [concat [preamble "Comparator state below the trip" $corner] $cell [list ".options method=trap rshunt=1e10"]]
    lappend lines "Ven en 0 pwl(0 0 1n 0 1.02n \{vdd\})" \
        [format "Vin2 v2 0 pwl(0 %g 1.5n %g 1.6n 0)" $ramp_high $ramp_high] \
        [format "Vin1 v1 0 pwl(0 %g 2n %g 4n %g)" $ramp_low $ramp_low $v1] \
        [format ".tran 1p %g 0 2p" $settle_time]
    lappend lines ".control" "run" "let last = length(v(s)) - 1"
    foreach name $nodes { lappend lines "print v($name)\[last\]" }
    lappend lines "echo analysis_done" ".endc" ".end"
    set handle [open [file join $run state.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set nodeset [nodeset [spice::run $run [file join $run state.sp]] $nodes]

    # Take the operating point there and run .noise
    lassign $noise_band low high
    set lines [concat [preamble "Comparator noise" $corner] $cell \
        [list "Ven en 0 dc \{vdd\}" "Vin v1 0 dc $v1 ac 1" "Vin2 v2 0 dc 0" ".options rshunt=1e10" $nodeset]]
    lappend lines ".control" "op" "print v(xddlc.$node) v(s) v(r)" \
        "noise v(xddlc.$node) vin dec 20 [format %g $low] [format %g $high]" \
        "setplot noise1" "let gain_spectrum = sqrt(onoise_spectrum / inoise_spectrum)" \
        "let gain_low = gain_spectrum\[0\]" "print gain_low" \
        "setplot noise2" "print onoise_total" "echo analysis_done" ".endc" ".end"
    set handle [open [file join $run noise.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set log [spice::run $run [file join $run noise.sp]]
    return [noise_result $log [spice::vdd $corner]]
}

# Noise figures from the .noise run's log, failing on a point with S high
proc ddlc::noise_result {log vdd} {
    set values [spice::values $log]
    foreach key {gain_low onoise_total} {
        if {![dict exists $values $key]} { error "ddlc: the noise run gave no $key" }
    }
    foreach name {s r} {
        if {![regexp -line "^v\\($name\\)\\s*=\\s*(\\S+)\\s*$" $log -> level($name)] || ![regexp $measure::number $level($name)]} {
            error "ddlc: the noise run printed no [string toupper $name] level"
        }
    }
    if {$level(s) > 0.1 * $vdd} { error "ddlc: the operating point has S at $level(s) V, not low" }
    set gain [dict get $values gain_low]
    return [list [input_noise [dict get $values onoise_total] $gain] $gain $level(r)]
}

# Supply power of the comparator alone in the DCO at one code
#
# The DCO deck is run with the comparator on its own supply, so the figure
# leaves out the DAC, the core and the bias.
proc ddlc::power {dir corner band fine} {
    set vdd [spice::vdd $corner]
    set guess [dco::guess $band $fine]
    set stop [expr {$dco::enable_at + 0.1e-9 + ($dco::periods + 1.5) / (0.75 * $guess)}]
    set run [file join $dir power_b${band}_f$fine]
    file mkdir $run
    set deck [dco::deck $corner $band $fine $stop]
    set instance "Xdco BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 DCO_EN vbp vref ck run vdd 0 dco"
    if {[string first $instance $deck] < 0} { error "ddlc: the DCO deck has no dco instance to split" }
    set split [join [list \
        "Xidac BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 vbp iout vdd 0 idac" \
        "Xstop DCO_EN ck stopq ckn arm run vdd 0 dco_stop" \
        "Xstopflop vdd ckn arm stopq vdd 0 sync_flop" \
        "Xcore iout s r run ck v1 v2 vdd 0 dco_core" \
        "Vddc vddc 0 {vdd}" \
        "Xddlc v1 v2 vref s r run vbp vddc 0 ddlc"] \n]
    set deck [string map [list $instance $split] $deck]
    regsub -line {^wrdata .*$} $deck "wrdata ddlc.txt v(ck) i(vddc)" deck
    regsub -line {^save .*$} $deck "save all" deck
    dco::run_deck $run power.sp [list string cat $deck]
    set data [measure::read_wrdata [file join $run ddlc.txt] {ck icell}]
    set time [dict get $data time]
    set rises [lrange [measure::crossings $time [dict get $data ck] [expr {$vdd / 2}] rise [expr {$vdd / 10}]] 1 end]
    if {[llength $rises] < 3} { error "ddlc: the power run at band $band fine $fine gave too few CK edges" }
    return [measure::average_power $time [dict get $data icell] $vdd [lindex $rises 0] [lindex $rises end]]
}

# Code nearest a frequency: band at mid-code, then a line through two codes
proc ddlc::code_for {dir frequency} {
    set band [dco::band_for $frequency $dir]
    set low [dco::frequency $dir $band 256]
    set high [dco::frequency $dir $band 768]
    set code [expr {round([dco::crossing 256 $low 768 $high $frequency])}]
    return [list $band [expr {max(0, min($dco::fine_top, $code))}]]
}
