# Behavioural loop model for Lawtick benches

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] jitter.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable parameters {vdd fu base dfi td df tref tref0 tau zero psi0 tedge}
    variable inputs {band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
        fine1 fine0 dco_en div_n3 div_n2 div_n1 div_n0 drift}
    variable outputs {ck div tdc15 tdc14 tdc13 tdc12 tdc11 tdc10 tdc9 tdc8 tdc7 tdc6 tdc5 tdc4
        tdc3 tdc2 tdc1 tdc0 lead run}
    # Reference period and first edge of the TDC sweeps
    variable tdc_period 0.7e-9
    variable tdc_first 0.5e-9
    # Bias wait of the sequencer, which every start from Off runs
    variable bias_cycles 250
}

# CPU seconds of every finished child process
proc model::child_cpu {} {
    return [spice::child_cpu]
}

# Compile the oscillator into a run folder and return the library
proc model::compile {dir} {
    variable root
    file mkdir $dir
    set source [file join $root model lawtick_osc.va]
    set library [file join $dir lawtick_osc.osdi]
    if {[catch {exec openvaf $source -o $library 2>@1} message]} {
        error "model: openvaf failed on $source: $message"
    }
    if {![file exists $library]} { error "model: openvaf wrote no $library" }
    return $library
}

# Model card of the oscillator, with every parameter given
proc model::osc_card {name values} {
    variable parameters
    set optional {fnom steps dnl_code dnl_lsb weight0 weight1 weight2 weight3 weight4 weight5 weight_unary}
    set fields {}
    foreach key $parameters {
        if {![dict exists $values $key]} { error "model: oscillator parameter $key is missing" }
        set value [dict get $values $key]
        if {![string is double -strict $value]} { error "model: oscillator parameter $key is '$value'" }
        lappend fields "$key=[format %.10g $value]"
    }
    dict for {key value} $values {
        if {$key ni $parameters && $key ni $optional} { error "model: unknown oscillator parameter $key" }
        if {$key in $optional} { lappend fields "$key=[format %.10g $value]" }
    }
    return ".model $name lawtick_osc [join $fields { }]"
}

# Instance of the oscillator, nodes given as a dict of port to node
proc model::osc_instance {name card nodes} {
    variable inputs
    variable outputs
    set line [list N$name]
    foreach port [concat $inputs $outputs] {
        if {![dict exists $nodes $port]} { error "model: oscillator port $port is not connected" }
        lappend line [dict get $nodes $port]
    }
    dict for {port node} $nodes {
        if {$port ni $inputs && $port ni $outputs} { error "model: the oscillator has no port $port" }
    }
    lappend line $card
    return [join $line { }]
}

# Bits of a value, most significant first
proc model::bits {value width} {
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
        error "model: $value does not fit in $width bits"
    }
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Fine code in LSB with the measured weights of its bits, when the values hold them
proc model::weighted_fine {values fine} {
    if {![dict exists $values weight_unary]} { return $fine }
    if {![string is integer -strict $fine] || $fine < 0 || $fine > 1023} {
        error "model: weighted fine code '$fine' is not a code from 0 to 1023"
    }
    set sum [expr {[dict get $values weight_unary] * ($fine >> 6)}]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![dict exists $values weight$bit]} { error "model: fine weight$bit is missing" }
        if {($fine >> $bit) & 1} { set sum [expr {$sum + [dict get $values weight$bit]}] }
    }
    return $sum
}

# Frequency of a code from the oscillator's parameters
proc model::frequency {values band fine} {
    set fine [weighted_fine $values $fine]
    dict with values {}
    set ideal [expr {$fu * ($base + $band) + $dfi * $fine}]
    return [expr {$ideal / (1.0 + $td * $ideal) + $df}]
}

# Weights of the fine bits at a code, from DCO runs with each bit toggled
#
# measure is a command prefix that returns the frequency of a fine code.
# Each bit of 0 to 5 and one unary cell is toggled from the code, and its
# weight is the step it makes in the model's own codes, read back through the
# model's curve so that the curve's bend over a unary cell drops out.
proc model::fine_weights {values band fine measure} {
    if {[dict exists $values weight_unary]} { error "model: the values already hold fine weights" }
    if {[frequency $values $band [expr {$fine + 0.5}]] <= [frequency $values $band [expr {$fine - 0.5}]]} {
        error "model: the fine code does not raise the model's frequency at $fine"
    }
    set here [fine_for $values $band [{*}$measure $fine]]
    set weights [dict create]
    foreach {name toggled} [list \
            weight0 [expr {$fine ^ 1}] weight1 [expr {$fine ^ 2}] weight2 [expr {$fine ^ 4}] \
            weight3 [expr {$fine ^ 8}] weight4 [expr {$fine ^ 16}] weight5 [expr {$fine ^ 32}] \
            weight_unary [expr {$fine < 960 ? $fine + 64 : $fine - 64}]] {
        set other [fine_for $values $band [{*}$measure $toggled]]
        dict set weights $name [expr {$toggled > $fine ? $other - $here : $here - $other}]
    }
    return $weights
}

# Fine code that puts the oscillator at a frequency, not rounded
proc model::fine_for {values band frequency} {
    dict with values {}
    set actual [expr {$frequency - $df}]
    set ideal [expr {$actual / (1.0 - $td * $actual)}]
    return [expr {($ideal - $fu * ($base + $band)) / $dfi}]
}

# TDC code that the model gives for a DIV lead in seconds
proc model::tdc_code {values lead} {
    dict with values {}
    set wrapped [expr {$tref * ($lead / $tref + 0.5 - floor($lead / $tref + 0.5) - 0.5)}]
    set code [expr {8 + round(($wrapped - $zero) / $tau)}]
    return [expr {min(max($code, 0), 16)}]
}

# Compile lawtick_ctrl with its wrapper, the divider and the gate for Icarus
#
# ctrl_sources replaces the logic's own sources when it is given.
proc model::compile_logic {dir {ctrl_sources {}}} {
    variable root
    file mkdir $dir
    if {[llength $ctrl_sources] == 0} {
        set ctrl_sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
        set ctrl_sources [lsearch -all -inline -not -glob $ctrl_sources *_cosim.sv]
        if {[llength $ctrl_sources] == 0} { error "model: no logic sources in rtl/" }
        lappend ctrl_sources [file join $root model lawtick_ctrl_cosim.sv]
    }
    lappend ctrl_sources [file join $root model lawtick_div_cosim.sv] [file join $root model lawtick_model_cosim.sv]
    foreach source $ctrl_sources {
        if {![file exists $source]} { error "model: no logic source $source" }
    }
    set vvp [file join $dir lawtick_model_cosim.vvp]
    if {[catch {exec iverilog -g2012 -s lawtick_model_cosim -o $vvp {*}$ctrl_sources 2>@1} message]} {
        error "model: iverilog failed on the logic: $message"
    }
    return $vvp
}

# Write a register script, one {cycle address data} a write
proc model::write_script {path writes} {
    set lines [list "# cycle address data"]
    foreach write [lsort -integer -index 0 $writes] {
        lassign $write cycle address data
        if {![string is integer -strict $cycle] || $cycle < 1} { error "model: write cycle '$cycle' is not a count" }
        lappend lines [format "%d %d 0x%x" $cycle $address $data]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Deck of the model loop
#
# settings: osc (the oscillator's parameters), library, logic (compiled
# logic, divider and gate), stop (the longest run), release (rst_n rises),
# reset_at (rst_n falls, crossing mid-rail then, none if absent),
# drift (list of time and MHz pairs, empty for none) and phases. Each phase
# runs until a condition: {until T}, {extra T} after the last phase,
# {gate_open} or {gate_closed}. With clock set to 0 the divider and gate get
# no clock, for runs that read only the loop. {gate_open T} ends at T after
# the phase's start if the gate is still closed then, and skips the phases
# after it. The reference rises at tref0 + k tref, and tref0
# must be a whole number of periods so that the lead can be sampled on a
# uniform grid. The register script, the logic trace and the edges of the
# divider and gate are ./script.txt, ./trace.txt and ./edges.txt in the run
# folder, and ./after_lock.txt holds writes timed from lock.
proc model::deck {settings} {
    variable inputs
    variable outputs
    dict with settings {}
    set vdd [dict get $osc vdd]
    set tref [dict get $osc tref]
    set tref0 [dict get $osc tref0]
    if {abs($tref0 / $tref - round($tref0 / $tref)) > 1e-9 || $tref0 <= 0} {
        error "model: tref0 must be a whole number of reference periods"
    }
    set lines [list "Lawtick behavioural loop" ".control" "pre_osdi $library" ".endc" ""]

    # Reference and reset
    set rise 10e-12
    set reset ""
    if {[dict exists $settings reset_at]} {
        set reset_at [dict get $settings reset_at]
        if {$reset_at <= $release + 20e-12} { error "model: the reset at $reset_at s comes before the release" }
        set reset [format " %.6g %g %.6g 0" [expr {$reset_at - 10e-12}] $vdd [expr {$reset_at + 10e-12}]]
    }
    lappend lines "* Reference and reset" \
        [format "Vckref ckref 0 pulse(0 %g %.6g %g %g %.6g %.6g)" $vdd [expr {$tref0 - $rise / 2}] \
            $rise $rise [expr {$tref / 2 - $rise}] $tref] \
        [format "Vrst_n rst_n 0 pwl(0 0 %.6g 0 %.6g %g%s)" $release [expr {$release + 20e-12}] $vdd $reset]
    set points {0 0}
    foreach {time mhz} $drift { lappend points [format %.6g $time] [format %.6g $mhz] }
    lappend lines "Vdrift drift 0 pwl([join $points { }])" ""

    # Oscillator
    set nodes [dict create]
    foreach port $inputs { dict set nodes $port ${port}_a }
    dict set nodes drift drift
    foreach port $outputs { dict set nodes $port $port }
    lappend lines "* Oscillator" [osc_card osc_card $osc] [osc_instance osc osc_card $nodes] ""

    # Bridges
    # Without the clock, the oscillator's own DIV stands in on the ck input, so
    # lock still counts DIV edges while the divider and gate cost little
    set div_arg ""
    if {![dict exists $settings clock] || [dict get $settings clock]} {
        set clock ck
    } else {
        set clock div
        set div_arg " \"+div_from_ck\""
    }
    set tdc {}
    set tdc_digital {}
    set retimed {}
    for {set k 15} {$k >= 0} {incr k -1} {
        lappend tdc tdc$k
        lappend tdc_digital tdc${k}_d
        lappend retimed tdc${k}_r
    }
    lappend lines "* Bridges with picosecond delays" \
        ".model to_digital adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p" \
        ".model to_analog dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] input_load=1f t_rise=10p t_fall=10p" \
        "abridge_in \[ckref rst_n $clock run [join $tdc]\] \[ckref_d rst_n_d ck_d run_d [join $tdc_digital]\] to_digital" ""

    # TDC flops, sampled on the rising edge and retimed on the falling edge
    lappend lines "* TDC flops" \
        ".model tdc_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p" \
        ".model clock_inverter d_inverter rise_delay=1p fall_delay=1p" \
        "ackref_n ckref_d ckref_n_d clock_inverter"
    foreach bit $tdc_digital out $retimed {
        set name [string range $bit 0 end-2]
        lappend lines "asample_$name $bit ckref_d NULL NULL ${name}_s NULL tdc_flop" \
            "aretime_$name ${name}_s ckref_n_d NULL NULL $out NULL tdc_flop"
    }
    lappend lines ""

    # Logic, divider and gate
    set controls {bias_en dco_en div_rstb gate_en div_n3 div_n2 div_n1 div_n0 band4 band3 band2 band1 band0
        fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0}
    lappend lines "* Logic, divider and gate" \
        ".model lawtick_model d_cosim simulation=\"ivlng\" delay=1p sim_args=\[\"./[file tail $logic]\" \"+script=./script.txt\" \"+trace=./trace.txt\" \"+edges=./edges.txt\" \"+after_lock=./after_lock.txt\"$div_arg\]" \
        "alogic \[ckref_d rst_n_d ck_d run_d [join $retimed]\] \[[join $controls] div_model ckout\] lawtick_model"
    set analog [lmap name $controls { expr {$name in {bias_en div_rstb gate_en} ? [continue] : $name} }]
    lappend lines "abridge_out \[[join $analog]\] \[[join [lmap name $analog {string cat $name _a}]]\] to_analog" ""

    # Run in phases, then sample the lead at every reference edge
    lappend lines "abridge_probe \[gate_en\] \[gate_en_a\] to_analog" ""
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save v(lead) v(gate_en_a)"
    # A gate_open phase with a cap ends at the cap if the gate has not opened
    # by then, and the phases after it are not run: going falls to 0.
    set first 1
    set index 0
    foreach phase $phases {
        lassign $phase kind value
        incr index
        if {!$first} { lappend lines "if going > 0.5" "delete all" }
        switch -- $kind {
            until { lappend lines [format "stop when time > %.6g" $value] }
            extra {
                lappend lines [format "let phase_end = time\[length(time) - 1\] + %.6g" $value] \
                    "stop when time > \$&phase_end"
            }
            gate_open {
                lappend lines [format "stop when v(gate_en_a) > %g" [expr {$vdd / 2}]]
                if {$value ne ""} {
                    lappend lines [format "let phase_cap = %s + %.6g" \
                        [expr {$first ? "0" : "time\[length(time) - 1\]"}] $value] "stop when time > \$&phase_cap"
                }
            }
            gate_closed { lappend lines [format "stop when v(gate_en_a) < %g" [expr {$vdd / 2}]] }
            default { error "model: unknown run phase '$kind'" }
        }
        lappend lines [expr {$first ? [format "tran %.6g %.6g" $tref $stop] : "resume"}]
        if {$first} { lappend lines "let going = 1" }
        if {$kind eq "gate_open" && $value ne ""} {
            lappend lines [format "if v(gate_en_a)\[length(time) - 1\] < %g" [expr {$vdd / 2}]] \
                "let going = 0" "echo lawtick_model: phase $index reached its cap with the gate closed" "end"
        }
        if {!$first} { lappend lines "end" }
        set first 0
    }
    if {$first} { error "model: a run needs at least one phase" }
    lappend lines "rusage time tranpoints" \
        "let run_end = time\[length(time) - 1\]" "print run_end" \
        "linearize v(lead)" \
        "wrdata lead.txt v(lead)" \
        "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

# Run a model deck in its own folder
#
# writes is the register script, after_lock a list of {delay address data},
# each taken delay cycles after the next rise of lock. Returns a dict: dir, trace (one dict a
# reference cycle), leads (list of {time lead}), ckout_rises, ckout_falls,
# div_rises, cpu_s and points.
proc model::run {dir settings writes {after_lock {}}} {
    file mkdir $dir
    # The deck names the compiled logic in its own folder: ngspice lowercases
    # sim_args, and a path may hold capitals
    file copy -force [dict get $settings logic] $dir
    foreach name {trace.txt edges.txt lead.txt} { file delete -force [file join $dir $name] }
    write_script [file join $dir script.txt] $writes
    set lines {}
    foreach write $after_lock {
        lassign $write delay address data
        lappend lines [format "%d %d 0x%x" $delay $address $data]
    }
    set handle [open [file join $dir after_lock.txt] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $dir model.sp] w]
    puts $handle [deck $settings]
    close $handle
    set started [child_cpu]
    set log [spice::run $dir model.sp]
    set cpu [expr {[child_cpu] - $started}]
    if {[regexp -line {^.*Error:.*$} $log line]} { error "model: [string trim $line] in $dir" }
    return [parse_run $dir $settings $log $cpu]
}

# Results of a finished model run in its folder
proc model::parse_run {dir settings log cpu} {
    if {![regexp {Transient timepoints\s*=\s*(\d+)} $log -> points]} {
        error "model: no time-point count in the log of $dir"
    }
    set values [spice::values $log]
    if {![dict exists $values run_end]} { error "model: no end time in the log of $dir" }
    set result [dict create dir $dir cpu_s $cpu points $points end [dict get $values run_end] log $log]
    dict set result writes [lmap {-> time} [regexp -all -inline -line {lawtick_model: write at (\d+) ps} $log] {
        expr {$time * 1e-12}
    }]
    dict set result trace [read_trace [file join $dir trace.txt]]
    dict set result leads [read_leads [file join $dir lead.txt] [dict get $settings osc tref]]
    dict for {key value} [read_edges [file join $dir edges.txt]] { dict set result $key $value }
    return $result
}

# Read the wrapper's trace: one dict a reference cycle
proc model::read_trace {path} {
    if {![file exists $path]} { error "model: no logic trace $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set columns {}
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            set columns [regexp -all -inline {\w+} $line]
            continue
        }
        if {[llength $columns] == 0} { error "model: trace $path has no header" }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "model: trace $path line '$line' has [llength $fields] fields for [llength $columns] columns"
        }
        set row [dict create]
        foreach column $columns field $fields {
            if {![string is integer -strict $field]} { error "model: trace $path holds '$field' in column $column" }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "model: trace $path holds no cycle" }
    foreach column {cycle time_ps state lock code fine band gate_en dco_en cal_failed} {
        if {$column ni $columns} { error "model: trace $path has no column $column" }
    }
    return $rows
}

# Read the lead sampled on the reference grid, keeping whole periods only
proc model::read_leads {path tref} {
    set data [measure::read_wrdata $path {lead}]
    set leads {}
    foreach time [dict get $data time] value [dict get $data lead] {
        set periods [expr {$time / $tref}]
        if {abs($periods - round($periods)) > 1e-6 || $time <= 0} continue
        lappend leads [list $time [expr {$value * 1e-9}]]
    }
    if {[llength $leads] == 0} { error "model: $path holds no lead on the reference grid" }
    return $leads
}

# Read the divider and gate edges written by their wrapper
proc model::read_edges {path} {
    if {![file exists $path]} { error "model: no edge file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names {div ckout gate_en dco_en run}
    set result [dict create]
    foreach name $names { dict set result ${name}_rises {}; dict set result ${name}_falls {} }
    set levels {x x x x x}
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6 || ![string is integer -strict [lindex $fields 0]]} {
            error "model: $path holds '$line'"
        }
        set time [expr {[lindex $fields 0] * 1e-12}]
        set new [lrange $fields 1 end]
        foreach name $names old $levels level $new {
            if {$level ni {0 1 x z}} { error "model: $path holds '$line'" }
            if {$time > 0 && $level ni {0 1}} {
                error "model: $name is unknown at [format %.3f [expr {$time * 1e9}]] ns in $path"
            }
            if {$level eq "1" && $old ne "1"} { dict lappend result ${name}_rises $time }
            if {$level eq "0" && $old eq "1"} { dict lappend result ${name}_falls $time }
        }
        set levels $new
        incr count
    }
    if {$count == 0} { error "model: $path holds no edge" }
    return $result
}

# Block measurements

# Least-squares solution of a small linear system, rows of {x1 ... xn y}
proc model::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} { error "model: [llength $rows] points for $n unknowns" }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach row $rows {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # Solve the normal equations by elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} { set pivot $i }
        }
        if {abs($a($pivot,$k)) < 1e-300} { error "model: the points do not fix every unknown" }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}] }
        }
    }
    set solution {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - $a($i,$j) * [lindex $solution [expr {$j - $i - 1}]]}] }
        set solution [linsert $solution 0 [expr {$sum / $a($i,$i)}]]
    }
    return $solution
}

# Oscillator parameters from measured codes
#
# points is a list of dicts from dco::measure_code (band, fine, frequency,
# ideal). td comes from the points of the kept band, where the loop runs,
# and every frequency is turned into an ideal one with it before fu, base
# and dfi are fitted, so that the model meets the measured frequencies of
# that band.
proc model::fit_dco {points kept} {
    set pairs {}
    foreach point $points {
        if {[dict get $point band] == $kept} {
            lappend pairs [list [dict get $point frequency] [dict get $point ideal]]
        }
    }
    if {[llength $pairs] < 2} { error "model: fewer than two codes of band $kept were measured" }
    set td [dco::fit_td $pairs]
    set rows {}
    foreach point $points {
        set f [dict get $point frequency]
        if {$td * $f >= 1} { error "model: Td of [format %.1f [expr {$td * 1e12}]] ps leaves no ideal frequency for $f Hz" }
        lappend rows [list [dict get $point band] 1.0 [dict get $point fine] [expr {$f / (1.0 - $td * $f)}]]
    }
    lassign [least_squares $rows] fu offset dfi
    if {$fu <= 0 || $dfi <= 0} { error "model: the fit gives fu [format %g $fu] and dfi [format %g $dfi], not rising" }
    return [dict create fu $fu base [expr {$offset / $fu}] dfi $dfi td $td]
}

# Band that puts a frequency nearest mid-code, and the fine code there
proc model::band_for {values frequency} {
    set best ""
    for {set band 0} {$band < 32} {incr band} {
        set fine [fine_for $values $band $frequency]
        if {$best eq "" || abs($fine - 512) < abs([lindex $best 1] - 512)} { set best [list $band $fine] }
    }
    return $best
}

# Measure the DCO near a frequency and fit the oscillator parameters
#
# Two bands at mid-code, one near the target and one near half of it, give
# the band unit. The band nearest mid-code for the target is then run at fine
# 320 and 704, which gives the fine gain and Td. Returns the fitted
# parameters with the kept band and the measured points.
proc model::measure_dco {dir corner target progress} {
    set guess [dict create fu 0.16e9 base 6.0 dfi [expr {0.16e9 / 141}] td 40e-12 df 0.0]
    set points {}
    foreach frequency [list $target [expr {$target / 2}]] {
        set band [lindex [band_for $guess $frequency] 0]
        {*}$progress [format "DCO at band %d, fine 512" $band]
        lappend points [dco::measure_code $dir $band 512 $corner]
    }

    # Band unit from the two, then the band nearest mid-code
    lassign $points high low
    set unit [expr {([dict get $high ideal] - [dict get $low ideal]) / ([dict get $high band] - [dict get $low band])}]
    set td [dco::fit_td [list [list [dict get $high frequency] [dict get $high ideal]]]]
    dict set guess fu $unit
    dict set guess dfi [expr {$unit / 141}]
    dict set guess td $td
    dict set guess base [expr {[dict get $high ideal] / $unit - [dict get $high band] - 512.0 / 141}]
    set kept [lindex [band_for $guess $target] 0]
    foreach fine {320 704} {
        {*}$progress [format "DCO at band %d, fine %d" $kept $fine]
        lappend points [dco::measure_code $dir $kept $fine $corner]
    }
    set values [fit_dco $points $kept]
    dict set values kept $kept
    dict set values points $points
    return $values
}

# Measure tau and the zero of the TDC with the reference buffer
#
# Inputs and loads are those of the TDC testbench: REF_IN behind 1 kOhm and
# 2 fF into the refbuf, 28 fF on CKREF, 1 fF on every bit. DIV comes through
# the divider's output stage, as in the loop decks. The lead is measured at the
# TDC pins, and the code is read on the next rising edge of CKREF.
#
# The divider's output stage and the refbuf move the lead at the pins from the
# one placed at the sources by 10 to 20 ps, depending on the corner, so a
# coarse pass of four edges 15 ps apart finds the lead of code 8 first. The
# window of ten edges in 5 ps steps is then centred on that lead, and a line
# through the codes read inside it gives tau and the zero.
proc model::measure_tdc {dir corner} {
    set step 5e-12
    set started [child_cpu]
    set coarse [tdc_sweep $dir coarse $corner {-5e-12 10e-12 25e-12 40e-12}]
    set window [tdc_sweep $dir tdc $corner [tdc_window $coarse $step 10]]
    set points [in_window [dict get $window points] [dict get $coarse points]]
    set fit [fit_tdc $points]
    check_window $fit $points $step
    dict set fit points $points
    dict set fit coarse_points [dict get $coarse points]
    dict set fit cpu_s [expr {[child_cpu] - $started}]
    return $fit
}

# Source leads of a window of count edges centred on the coarse zero
#
# coarse holds the coarse pass's {lead code} pairs at the TDC pins and the
# skew of each edge, its lead at the pins less its lead at the sources.
proc model::tdc_window {coarse step count} {
    set points [dict get $coarse points]
    set skews [dict get $coarse skews]
    if {[llength $skews] != [llength $points]} {
        error "model: the coarse TDC pass has [llength $skews] skews for [llength $points] points"
    }
    foreach skew $skews {
        if {![string is double -strict $skew]} { error "model: the coarse TDC pass holds a skew '$skew'" }
    }
    set centre [expr {[dict get [fit_tdc $points] zero] - [measure::mean $skews]}]
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {$centre + ($k - ($count - 1) / 2.0) * $step}]
    }
    return $offsets
}

# Window's points with those of the coarse pass that fall inside its span
#
# A line through codes sampled on one 5 ps grid misses tau by up to 7 % at tt,
# where the grid beats with the 6.3 ps codes. The coarse points lie at other
# phases of the codes, so they are kept where they fall in the window.
proc model::in_window {window coarse} {
    set leads [lmap point $window {lindex $point 0}]
    set low [tcl::mathfunc::min {*}$leads]
    set high [tcl::mathfunc::max {*}$leads]
    set points $window
    foreach point $coarse {
        set lead [lindex $point 0]
        if {$lead > $low && $lead < $high} { lappend points $point }
    }
    return [lsort -real -index 0 $points]
}

# Fail unless code 8 lies within one step of the middle of the window
proc model::check_window {fit points step} {
    set leads [lmap point $points {lindex $point 0}]
    set middle [expr {([tcl::mathfunc::min {*}$leads] + [tcl::mathfunc::max {*}$leads]) / 2.0}]
    set off [expr {[dict get $fit zero] - $middle}]
    if {abs($off) > $step} {
        error [format "model: code 8 of the TDC lies at a lead of %.1f ps, %+.1f ps off the middle of its window" \
            [expr {[dict get $fit zero] * 1e12}] [expr {$off * 1e12}]]
    }
}

# Sources of a TDC sweep: {ref_points div_points stop}
#
# The reference source has one more rising edge than there are offsets, so
# that the code of the last DIV edge is read. Its edges take 100 ps and start
# 0.5 ns in and then every 0.7 ns, which keeps the run short, and the run
# stops 210 ps after the start of the last one, once that code has been read.
# Each DIV edge of 15 ps crosses mid-rail offset ahead of the reference's
# mid-point delayed by 60 ps, near the reference buffer's own delay. A shorter
# period or first edge moves the zero by up to 0.02 ps at ss, which is enough
# to change the G that the model's logic reads there.
proc model::tdc_schedule {offsets vdd} {
    variable tdc_period
    variable tdc_first
    set tail 210e-12
    set ref_edge 100e-12
    set div_edge 15e-12
    set ref_delay 60e-12
    set cycles [llength $offsets]
    if {$cycles == 0} { error "model: a TDC sweep needs at least one offset" }
    foreach offset $offsets {
        if {![string is double -strict $offset] || abs($offset) > $tdc_period / 4} {
            error "model: TDC offset '$offset' is not a lead within a quarter of the period"
        }
    }
    set ref_points {0 0}
    for {set k 0} {$k <= $cycles} {incr k} {
        set start [expr {$tdc_first + $k * $tdc_period}]
        lappend ref_points [format %.6g $start] 0 [format %.6g [expr {$start + $ref_edge}]] $vdd \
            [format %.6g [expr {$start + $tdc_period / 2}]] $vdd [format %.6g [expr {$start + $tdc_period / 2 + $ref_edge}]] 0
    }
    set div_points [list 0 0]
    set k 0
    foreach offset $offsets {
        set rise [expr {$tdc_first + $ref_edge / 2 + $k * $tdc_period + $ref_delay - $offset}]
        set start [expr {$rise - $div_edge / 2}]
        lappend div_points [format %.6g $start] 0 [format %.6g [expr {$start + $div_edge}]] $vdd \
            [format %.6g [expr {$start + $tdc_period / 2}]] $vdd [format %.6g [expr {$start + $tdc_period / 2 + $div_edge}]] 0
        incr k
    }
    return [list $ref_points $div_points [expr {$tdc_first + $cycles * $tdc_period + $tail}]]
}

# Run the TDC with one DIV edge in each reference cycle
#
# offsets holds the wanted lead of each edge at the sources, and the first
# cycle has an edge at zero lead to settle. Returns the {lead code} pairs at
# the TDC pins and the skew of each edge, its lead at the pins less its lead
# at the sources.
proc model::tdc_sweep {dir name corner offsets} {
    set vdd [spice::vdd $corner]
    set half [expr {$vdd / 2.0}]
    set offsets [linsert $offsets 0 0]
    set cycles [llength $offsets]
    lassign [tdc_schedule $offsets $vdd] ref_points div_points stop
    set bits {}
    for {set k 15} {$k >= 0} {incr k -1} { lappend bits tdc$k }

    set lines [list "* TDC with the reference buffer, short sweep" [spice::header $corner] \
        [spice::netlist_include {tdc_stage tdc_flop retime_flop refbuf gate_inv gate_inv_x4 tdc}] "" \
        "* Supplies" "Vtdc vtdc 0 {vdd}" "Vbuffer vbuffer 0 {vdd}" "Vdivider vdivider 0 {vdd}" "" \
        "* Reference from the pad receiver over its route" \
        "Vsource source 0 pwl([join $ref_points { }])" \
        "Rsource source ref_in {1k*res_factor}" "Croute ref_in 0 {2f*cap_factor}" \
        "Xrefbuf ref_in ckref vbuffer 0 refbuf" "Cclock ckref 0 {28f*cap_factor}" "" \
        "* Divider output stage, as the divider and the loop decks have it" \
        "Vdivsource div_source 0 pwl([join $div_points { }])" \
        "Xdiv_drive div_source div_n vdivider 0 gate_inv" \
        "Xdiv_output div_n div vdivider 0 gate_inv_x4" "" \
        "Xtdc div ckref [join $bits { }] vtdc 0 tdc"]
    foreach bit $bits { lappend lines "Cinput_$bit $bit 0 {1f*cap_factor}" }
    lappend lines [spice::tdc_nodeset xtdc $vdd] ".nodeset v(ckref)=0 v(div)=0 v(div_n)=$vdd"

    # The sampler's latch rails float while it tracks, so every node gets a
    # path for the operating point. Gmin stepping fails on this deck at every
    # corner before source stepping finds the point, so it is skipped. The
    # step is held at 2 ps, as in the TDC testbench.
    lappend lines "" ".options rshunt=1e9 gminsteps=0" ".tran 1p [format %.6g $stop] 0 2p" ".control" \
        "set wr_singlescale" "set wr_vecnames" "run" "rusage totiter traniter tranpoints" \
        "wrdata $name.txt v(ckref) v(div) [join [lmap bit $bits {string cat v( $bit )}] { }]" \
        "echo analysis_done" ".endc" ".end"
    file mkdir $dir
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
    spice::run $dir $name.sp

    # Lead at each cycle and the code read on the next reference edge
    set data [measure::read_wrdata [file join $dir $name.txt] [concat ckref div $bits]]
    set time [dict get $data time]
    set refs [measure::crossings $time [dict get $data ckref] $half rise [expr {0.1 * $vdd}]]
    set divs [measure::crossings $time [dict get $data div] $half rise [expr {0.1 * $vdd}]]
    if {[llength $refs] < $cycles + 1 || [llength $divs] < $cycles} {
        error "model: the TDC run $name gave [llength $refs] reference and [llength $divs] DIV edges for $cycles cycles"
    }
    set points {}
    set skews {}
    for {set k 1} {$k < $cycles} {incr k} {
        set lead [expr {[lindex $refs $k] - [lindex $divs $k]}]
        set index [measure::sample_index $time [expr {[lindex $refs [expr {$k + 1}]] + 50e-12}]]
        set word ""
        foreach bit $bits { append word [expr {[lindex [dict get $data $bit] $index] > $half}] }
        if {![regexp {^0*1*$} $word]} { error "model: TDC bits $word at a lead of [format %.1f [expr {$lead * 1e12}]] ps are not a thermometer code" }
        lappend points [list $lead [regexp -all 1 $word]]
        lappend skews [expr {$lead - [lindex $offsets $k]}]
    }
    return [dict create points $points skews $skews]
}

# Frequency of one code at two ends of temperature and supply
#
# The corner's process and passives are kept and only temperature and supply
# move, to -40 C at 0.735 V and to 125 C at 0.665 V. Returns a dict of those
# two names to the frequency in Hz.
proc model::measure_drift {dir corner band fine progress} {
    global env
    set corners [spice::corners]
    if {![dict exists $corners $corner]} { error "model: no corner named '$corner'" }
    set process [string toupper [dict get $corners $corner process]]
    set saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_VDD} {
        if {[info exists env($name)]} { dict set saved $name $env($name) }
    }
    set result [dict create]
    file mkdir $dir
    set failed [catch {
        foreach {name temp vdd} {cold_high -40 0.735 hot_low 125 0.665} {
            {*}$progress [format "DCO at band %d, fine %d, %d C and %.3f V" $band $fine $temp $vdd]
            set lines [list "* $corner at $temp C and $vdd V" \
                ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm" ".temp $temp" ".param vdd=$vdd"]
            foreach key {res_factor cap_factor wire_ff vt_sigma_mv} {
                lappend lines ".param $key=[spice::param $key $corner]"
            }
            set header [file join $dir $name.spice]
            set handle [open $header w]
            puts $handle [join $lines \n]
            close $handle
            set env(SIGNOFF_HEADER) $header
            set env(SIGNOFF_VDD) $vdd
            dict set result $name [dict get [dco::measure_code [file join $dir $name] $band $fine $corner] frequency]
        }
    } message]
    foreach name {SIGNOFF_HEADER SIGNOFF_VDD} {
        if {[dict exists $saved $name]} { set env($name) [dict get $saved $name] } else { unset -nocomplain env($name) }
    }
    if {$failed} { error $message }
    return $result
}

# Tau and zero from {lead code} pairs, through the unsaturated codes
proc model::fit_tdc {points} {
    set rows {}
    foreach point $points {
        lassign $point lead code
        if {$code > 0 && $code < 16} { lappend rows [list $lead 1.0 $code] }
    }
    if {[llength $rows] < 4} { error "model: only [llength $rows] TDC codes lie inside the range" }
    lassign [least_squares $rows] slope intercept
    if {$slope <= 0} { error "model: the TDC code does not rise with the lead" }
    set tau [expr {1.0 / $slope}]
    return [dict create tau $tau zero [expr {(8.0 - $intercept) * $tau}]]
}

# Loop figures

# Closed-loop gain of the sampled loop at a frequency (fraction of fref)
#
# The lead x (TDC steps) integrates the fine code F: x[n+1] = x[n] + G F[n].
# The filter reads at edge n the error sampled at edge n-1 and registers only
# its output, so F[n] = Kp e[n-1] + Ki (e[0] + ... + e[n-1]). delay counts
# further whole cycles between sample and update (0 for this pipeline).
proc model::loop_gain {g kp ki delay fraction} {
    set w [expr {2 * acos(-1) * $fraction}]
    # z^-1 as a complex number {re im}
    set zr [expr {cos($w)}]
    set zi [expr {-sin($w)}]
    # 1 - z^-1
    set ar [expr {1 - $zr}]
    set ai [expr {-$zi}]
    # Kp + Ki / (1 - z^-1)
    set d [expr {$ar * $ar + $ai * $ai}]
    set cr [expr {$kp + $ki * $ar / $d}]
    set ci [expr {-$ki * $ai / $d}]
    # G z^-(2 + delay) / (1 - z^-1)
    set n [expr {2 + $delay}]
    set pr [expr {cos($n * $w)}]
    set pi [expr {-sin($n * $w)}]
    set qr [expr {$g * ($pr * $ar + $pi * $ai) / $d}]
    set qi [expr {$g * ($pi * $ar - $pr * $ai) / $d}]
    # Open loop L, closed loop L / (1 + L)
    set lr [expr {$cr * $qr - $ci * $qi}]
    set li [expr {$cr * $qi + $ci * $qr}]
    set den [expr {(1 + $lr) * (1 + $lr) + $li * $li}]
    return [expr {sqrt(($lr * $lr + $li * $li) / $den)}]
}

# Jitter-transfer peaking in dB of the sampled loop
#
# A log grid from 1e-5 of fref up to fref/2, then a golden-section search
# around the largest point.
proc model::peaking_db {g kp ki {delay 0}} {
    foreach {name value} [list G $g Kp $kp Ki $ki] {
        if {![string is double -strict $value] || $value < 0} { error "model: $name '$value' is not a gain" }
    }
    if {![string is integer -strict $delay] || $delay < 0} { error "model: delay '$delay' is not a cycle count" }
    set best 0.0
    set best_fraction 1e-5
    set points 4000
    for {set k 0} {$k <= $points} {incr k} {
        set fraction [expr {1e-5 * pow(0.5 / 1e-5, double($k) / $points)}]
        set gain [loop_gain $g $kp $ki $delay $fraction]
        if {$gain > $best} { set best $gain; set best_fraction $fraction }
    }
    set low [expr {max(1e-6, $best_fraction * 0.99)}]
    set high [expr {min(0.5, $best_fraction * 1.01)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[loop_gain $g $kp $ki $delay $a] > [loop_gain $g $kp $ki $delay $b]} { set high $b } else { set low $a }
    }
    set best [expr {max($best, [loop_gain $g $kp $ki $delay [expr {($low + $high) / 2}]])}]
    if {![string is double -strict $best] || $best != $best} { error "model: the loop gain is not a number" }
    return [expr {20 * log10($best)}]
}

# Lead after a step of the reference phase, in the sampled loop
#
# Returns the lead (TDC steps, 0 at lock) at each edge from the one that
# first sees the step. With quantise set, the code and the fine code are
# rounded as the product rounds them.
proc model::step_response {g kp ki cycles {step 1.0} {quantise 0}} {
    set x $step
    set integ 0.0
    set fine 0.0
    set result {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend result $x
        set next [expr {$x + $g * $fine}]
        set error [expr {$quantise ? -round($x) : -$x}]
        set integ [expr {$integ + $ki * $error}]
        set fine [expr {$integ + $kp * $error}]
        if {$quantise} { set fine [expr {floor($fine + 0.5)}] }
        set x $next
    }
    return $result
}

# Event figures

# Time of the trace row at or before a time, as an index, or -1
proc model::row_at {trace time} {
    set low 0
    set high [expr {[llength $trace] - 1}]
    if {$high < 0 || [dict get [lindex $trace 0] time_ps] * 1e-12 > $time} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[dict get [lindex $trace $middle] time_ps] * 1e-12 <= $time} { set low $middle } else { set high [expr {$middle - 1}] }
    }
    return $low
}

# Time of the first row after a time with lock set, or empty
#
# With relock set, lock must first be seen clear after that time.
proc model::lock_time {trace after {relock 0}} {
    set cleared [expr {!$relock}]
    foreach row $trace {
        set time [expr {[dict get $row time_ps] * 1e-12}]
        if {$time <= $after} continue
        if {![dict get $row lock]} { set cleared 1 } elseif {$cleared} { return $time }
    }
    return ""
}

# CK period at a time, from the codes in the trace
proc model::period_at {values trace time} {
    set index [row_at $trace $time]
    if {$index < 0} { error "model: no trace row before [format %.3f [expr {$time * 1e9}]] ns" }
    set row [lindex $trace $index]
    return [expr {1.0 / [frequency $values [dict get $row band] [dict get $row fine]]}]
}

# Cycles of CK phase between two times, from the codes in the trace
proc model::phase_between {values trace from to} {
    set index [row_at $trace $from]
    if {$index < 0} { error "model: no trace row before [format %.3f [expr {$from * 1e9}]] ns" }
    set phase 0.0
    set time $from
    while {$time < $to} {
        set row [lindex $trace $index]
        set next [expr {$index + 1 < [llength $trace] ? [dict get [lindex $trace $index+1] time_ps] * 1e-12 : $to}]
        set end [expr {min($next, $to)}]
        set phase [expr {$phase + ($end - $time) * [frequency $values [dict get $row band] [dict get $row fine]]}]
        set time $end
        incr index
    }
    return $phase
}

# CKOUT pulses, high or low, shorter than a share of the CK period
#
# Each pulse is judged by the CK phase that the codes in force give over it,
# so a pulse during which the codes change counts as a runt only if it lasts
# less than the share of a cycle. Given a period, each pulse is judged by its
# width against the share of that period instead. Only pulses that start
# inside the window count.
proc model::runts {values trace rises falls from to {share 0.4} {period ""}} {
    measure::check_order $rises "CKOUT rising edges"
    measure::check_order $falls "CKOUT falling edges"
    set count 0
    foreach {starts ends} [list $rises $falls $falls $rises] {
        foreach start $starts {
            if {$start < $from || $start > $to} continue
            set index [measure::edge_index $ends $start]
            if {$index >= [llength $ends]} continue
            set end [lindex $ends $index]
            if {$period ne ""} {
                if {$end - $start < $share * $period} { incr count }
            } elseif {[phase_between $values $trace $start $end] < $share} {
                incr count
            }
        }
    }
    return $count
}

# First edge after a time, or empty
proc model::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} { return $edge }
    }
    return ""
}

# CKOUT rising edges in a window, with the end included
proc model::edges_in {rises from to} {
    if {$to eq ""} { error "model: the window has no end" }
    return [measure::count_between $rises $from $to]
}

# Falls of DCO_EN and entries to a bias-wait state in a window of the trace
proc model::cold_starts {trace from to {bias_state ""}} {
    set count 0
    set previous ""
    foreach row $trace {
        set time [expr {[dict get $row time_ps] * 1e-12}]
        if {$time < $from || $time > $to} { set previous ""; continue }
        if {$previous ne ""} {
            if {[dict get $previous dco_en] && ![dict get $row dco_en]} { incr count }
            if {$bias_state ne "" && [dict get $row state] == $bias_state && [dict get $previous state] != $bias_state} {
                incr count
            }
        }
        set previous $row
    }
    return $count
}

# Falls of lock after a time at which lock was set
proc model::lock_losses {trace locked} {
    set losses 0
    set previous 1
    foreach row $trace {
        if {[dict get $row time_ps] * 1e-12 <= $locked} continue
        if {$previous && ![dict get $row lock]} { incr losses }
        set previous [dict get $row lock]
    }
    return $losses
}

# Least distance of the fine code to its rails over a window
proc model::fine_margin {trace from to} {
    set least ""
    foreach row $trace {
        set time [expr {[dict get $row time_ps] * 1e-12}]
        if {$time < $from || $time > $to} continue
        set fine [dict get $row fine]
        set margin [expr {min($fine, 1023 - $fine)}]
        if {$least eq "" || $margin < $least} { set least $margin }
    }
    if {$least eq ""} { error "model: no trace row in the drift window" }
    return $least
}

# RMS difference of two edge-error trajectories as a share of the step
proc model::rms_share {measured predicted step} {
    if {[llength $measured] != [llength $predicted] || [llength $measured] == 0} {
        error "model: [llength $measured] and [llength $predicted] edge errors to compare"
    }
    if {$step == 0} { error "model: a step of zero" }
    set sum 0.0
    foreach a $measured b $predicted { set sum [expr {$sum + ($a - $b) ** 2}] }
    return [expr {sqrt($sum / [llength $measured]) / abs($step)}]
}

# Register words of lawtick_ctrl (fields as in doc/logic.md)
proc model::ctrl_word {enable ratio {preset 0} {restart 0} {hold 0}} {
    if {$ratio < 6 || $ratio > 12 || $hold < 0 || $hold > 255} { error "model: ratio $ratio or hold $hold is out of range" }
    return [expr {($enable ? 1 : 0) | ($preset ? 4 : 0) | ($restart ? 8 : 0) | ($ratio << 4) | ($hold << 8)}]
}

proc model::manual_word {band fine} {
    if {$band < 0 || $band > 31 || $fine < 0 || $fine > 1023} { error "model: code $band/$fine is out of range" }
    return [expr {$fine | ($band << 16)}]
}

proc model::gain_word {g} {
    set word [expr {round($g * 65536)}]
    if {$word < 1 || $word > 65535} { error "model: G [format %.4f $g] does not fit the GAIN register" }
    return $word
}

# Gains that the logic chose, from its last report before a time
#
# Returns a dict of g (the logic's G, TDC steps a code), kp and ki (codes a
# step).
proc model::chosen_gains {log {before ""}} {
    set chosen ""
    foreach {-> time g kp ki} [regexp -all -inline -line {lawtick_ctrl: gain at (\d+) ps g=(\d+) kp=(\d+) ki=(\d+)} $log] {
        if {$before ne "" && $time * 1e-12 > $before} break
        set chosen [list $g $kp $ki]
    }
    if {$chosen eq ""} { error "model: the logic reported no gains" }
    lassign $chosen g kp ki
    if {$g == 0 || $kp == 0 || $ki == 0} { error "model: the logic reported G $g, kp $kp and ki $ki" }
    return [dict create g [expr {$g / 65536.0}] kp [expr {$kp / 256.0}] ki [expr {$ki / 32768.0}]]
}

# G of the measured blocks at a code: TDC steps a reference cycle a fine code
proc model::block_g {values band fine} {
    set kdco [expr {[frequency $values $band [expr {$fine + 0.5}]] - [frequency $values $band [expr {$fine - 0.5}]]}]
    set f0 [frequency $values $band $fine]
    return [expr {$kdco * [dict get $values tref] / ($f0 * [dict get $values tau])}]
}

# Model bench
#
# Measures the blocks at the corner, runs the model cases, prints the figures
# as "name = value" lines and returns them as a dict. dir is the run folder
# (the model bench's own one by default), and reporter a command that takes
# each progress message.
proc model::bench {corner {dir ""} {reporter ""}} {
    variable progress_command
    set progress_command $reporter
    if {$dir eq ""} { set dir [spice::run_dir model $corner] }
    set started [child_cpu]
    progress "corner $corner, runs in $dir"
    set blocks [blocks $dir $corner]
    set figures [cases $dir $blocks]

    # Jitter at the code and gains of the cold start's lock
    if {[dict exists $figures loop_kp]} {
        # A failed estimate prints no rj_ps, which fails the jitter row, and
        # leaves the other figures standing
        set noise_started [child_cpu]
        if {[catch {jitter::estimate [file join $dir noise] $corner [dict get $blocks osc] \
            [dict get $blocks tdc_points] [dict get $blocks tdc_file] [dict get $figures lock_band] \
            [dict get $figures lock_fine] [dict get $figures loop_g] [dict get $figures loop_kp] \
            [dict get $figures loop_ki] [list model::progress]} jitter]} {
            progress "the jitter estimate failed, so no rj_ps: $jitter"
        } else {
            set figures [dict merge $figures $jitter]
        }
        dict set figures noise_cpu_s [expr {[child_cpu] - $noise_started}]
    } else {
        progress "no lock, so no jitter estimate"
    }
    dict set figures cpu_s [expr {[child_cpu] - $started}]
    report $figures
    return $figures
}

# Measure the blocks and return the oscillator's parameters, the drift and
# the figures of the blocks
proc model::blocks {dir corner} {
    set progress [list model::progress]
    set started [child_cpu]
    set target 3.0e9
    set tref 4e-9
    set dco [measure_dco [file join $dir dco] $corner $target $progress]
    progress "TDC with the reference buffer, a coarse pass and a window centred on code 8"
    set tdc [measure_tdc [file join $dir tdc] $corner]
    set osc [dict create vdd [spice::vdd $corner] df 0.0 tref $tref tref0 $tref psi0 0.0 tedge 18e-12]
    foreach key {fu base dfi td} { dict set osc $key [dict get $dco $key] }
    foreach key {tau zero} { dict set osc $key [dict get $tdc $key] }
    lassign [band_for $osc $target] band fine
    set kept [dict get $dco kept]
    set measured [measure_drift [file join $dir drift] $corner $kept 512 $progress]
    set nominal [frequency $osc $kept 512]
    set drift [dict create]
    dict for {name frequency} $measured { dict set drift $name [expr {$frequency - $nominal}] }
    set cpu [expr {[child_cpu] - $started}]

    set figures [dict create]
    dict set figures fu_mhz [expr {[dict get $osc fu] / 1e6}]
    dict set figures dfi_khz [expr {[dict get $osc dfi] / 1e3}]
    dict set figures td_ps [expr {[dict get $osc td] * 1e12}]
    dict set figures tau_ps [expr {[dict get $osc tau] * 1e12}]
    dict set figures zero_ps [expr {[dict get $osc zero] * 1e12}]
    dict set figures kdco_mhz [expr {([frequency $osc $band [expr {$fine + 0.5}]] - [frequency $osc $band [expr {$fine - 0.5}]]) / 1e6}]
    dict set figures block_g [block_g $osc $band [expr {round($fine)}]]
    dict set figures drift_cold_high_mhz [expr {[dict get $drift cold_high] / 1e6}]
    dict set figures drift_hot_low_mhz [expr {[dict get $drift hot_low] / 1e6}]
    dict set figures block_cpu_s $cpu
    progress [format "fu %.2f MHz, base %.3f, dfi %.1f kHz, Td %.2f ps, tau %.2f ps, zero %.2f ps" \
        [expr {[dict get $osc fu] / 1e6}] [dict get $osc base] [expr {[dict get $osc dfi] / 1e3}] \
        [expr {[dict get $osc td] * 1e12}] [expr {[dict get $osc tau] * 1e12}] [expr {[dict get $osc zero] * 1e12}]]
    progress [format "3.0 GHz at band %d, fine %.1f, G %.4f; %.1f s of CPU for the blocks" \
        $band $fine [dict get $figures block_g] $cpu]
    return [dict create osc $osc drift $drift figures $figures tdc_points [dict get $tdc points] \
        tdc_file [file join $dir tdc tdc.txt]]
}

# Run the model cases from measured blocks
#
# One run takes the loop through cold start at N = 12 and the ratio changes to
# 6 and back, each written 100 cycles after the loop locked. Restart and
# disable while locked each start from a preset lock. Shorter runs then keep
# the clock from the divider and gate, which only the loop needs: a phase
# step, and the drift of temperature and supply from each end.
proc model::cases {dir blocks {ctrl_sources {}}} {
    set osc [dict get $blocks osc]
    set drift [dict get $blocks drift]
    set figures [dict get $blocks figures]
    set target 3.0e9
    set tref [dict get $osc tref]
    set library [compile [file join $dir build]]
    set logic [compile_logic [file join $dir build] $ctrl_sources]
    set base [dict create osc $osc library $library logic $logic release 2e-9 drift {}]
    set loop_cpu 0.0
    set wait 100

    # Cold start and both ratio changes
    progress "cold start at N = 12, then N = 6 and back, each $wait cycles after lock"
    # Each wait for the gate to open ends 21 us after its start, beyond the
    # 20 us of the cold-start and relock rows, so that a start or change that
    # never locks ends the run there and fails its row
    set cap 21e-6
    set settings [dict replace $base stop 80e-6 \
        phases [list [list gate_open $cap] {gate_closed} [list gate_open $cap] {gate_closed} [list gate_open $cap] {extra 0.4e-6}]]
    set result [run [file join $dir sequence] $settings [list [list 1 0 [ctrl_word 1 12]]] \
        [list [list $wait 0 [ctrl_word 1 6]] [list $wait 0 [ctrl_word 1 12]]]]
    set trace [dict get $result trace]
    set log [dict get $result log]
    set rises [dict get $result ckout_rises]
    set writes [dict get $result writes]

    # Cold start
    set release [dict get $settings release]
    set lock [lock_time $trace $release]
    # Report a start that never locks by the length of the run, which fails
    # the cold-start row, and leave out the cases that need a lock
    if {$lock eq ""} {
        dict set figures coldstart_us [expr {([dict get $result end] - $release) * 1e6}]
        progress [format "no lock in the cold start by %.1f us, so no other case was run" [expr {[dict get $result end] * 1e6}]]
        return $figures
    }
    dict set figures coldstart_us [expr {($lock - $release) * 1e6}]
    set row [lindex $trace [row_at $trace $lock]]
    set lock_band [dict get $row band]
    set lock_fine [dict get $row fine]
    set gains [chosen_gains $log $lock]
    set true_g [block_g $osc $lock_band $lock_fine]
    dict set figures peaking_db [peaking_db $true_g [dict get $gains kp] [dict get $gains ki]]
    foreach {name value} [list lock_band $lock_band lock_fine $lock_fine loop_kp [dict get $gains kp] \
        loop_ki [dict get $gains ki] loop_g $true_g] { dict set figures $name $value }
    dict set figures logic_g [dict get $gains g]
    dict set figures g_error_pct [expr {100.0 * ([dict get $gains g] / $true_g - 1)}]
    set early [edges_in $rises 0 $lock]
    progress [format "cold start locked %.2f us after reset, band %d, fine %d; the logic read G %.4f against %.4f" \
        [dict get $figures coldstart_us] $lock_band $lock_fine [dict get $gains g] $true_g]

    # Ratio changes
    # A change that never relocks is reported by the time left in the run,
    # which fails the relock row, and the later cases are left out
    if {[llength $writes] < 1 || [llength $writes] > 2} { error "model: [llength $writes] ratio changes were written, not 2" }
    set relock 0.0
    foreach written $writes to [lrange {6 12} 0 [llength $writes]-1] {
        set again [lock_time $trace $written 1]
        if {$again eq ""} {
            dict set figures relock_us [expr {([dict get $result end] - $written) * 1e6}]
            progress [format "no lock after the change to N = %d by the end of the run at %.1f us, so no other case was run" \
                $to [expr {[dict get $result end] * 1e6}]]
            return $figures
        }
        set closed [first_after [dict get $result gate_en_falls] [expr {$written - 1e-12}]]
        if {$closed eq "" || $closed > $again} { error [format "model: the gate stayed open after the change at %.1f us" [expr {$written * 1e6}]] }
        incr early [edges_in $rises [expr {$closed + 3.5 * [period_at $osc $trace $closed]}] $again]
        set relock [expr {max($relock, $again - $written)}]
        set row [lindex $trace [row_at $trace $again]]
        progress [format "locked at N = %d %.2f us after the change, band %d, fine %d" $to \
            [expr {($again - $written) * 1e6}] [dict get $row band] [dict get $row fine]]
        if {$to == 6} {
            set n6 [chosen_gains $log $again]
            dict set figures peaking_n6_db [peaking_db [block_g $osc [dict get $row band] [dict get $row fine]] \
                [dict get $n6 kp] [dict get $n6 ki]]
        }
    }
    if {[llength $writes] != 2} { error "model: [llength $writes] ratio changes were written, not 2" }
    dict set figures relock_us [expr {$relock * 1e6}]
    dict set figures relock_cold_starts [cold_starts $trace [lindex $writes 0] $again 1]
    set runts [runts $osc $trace $rises [dict get $result ckout_falls] 0 [dict get $result end]]
    dict set figures sequence_cpu_s [dict get $result cpu_s]
    dict set figures sequence_us [expr {[dict get $result end] * 1e6}]
    dict set figures cpu_s_per_us [expr {[dict get $result cpu_s] / ([dict get $result end] * 1e6)}]

    # Restart and disable, each 60 cycles after a preset lock
    set hold 16
    set start 20
    set preset [list [list 1 3 [gain_word [dict get $gains g]]] [list 2 5 [manual_word $lock_band $lock_fine]] \
        [list $start 0 [ctrl_word 1 12 1 0 $hold]]]
    set locked_osc [dict replace $osc psi0 [expr {[dict get $osc zero] / $tref - 1.0}]]
    set after_restart {}
    foreach {name word} [list restart [ctrl_word 1 12 0 1] disable [ctrl_word 0 12]] {
        progress "$name while locked, from a preset at band $lock_band, fine $lock_fine"
        set settings [dict replace $base osc $locked_osc stop 5e-6 phases {{gate_open} {gate_closed} {extra 0.6e-6}}]
        set result [run [file join $dir $name] $settings $preset [list [list 60 0 $word]]]
        set loop_cpu [expr {$loop_cpu + [dict get $result cpu_s]}]
        set trace [dict get $result trace]
        set written [lindex [dict get $result writes] 0]
        if {$written eq ""} { error "model: the preset did not lock before the $name" }
        set closed [first_after [dict get $result gate_en_falls] [expr {$written - 1e-12}]]
        set stopped [first_after [dict get $result dco_en_falls] [expr {$written - 1e-12}]]
        if {$closed eq "" || $stopped eq ""} { error "model: $name did not close the gate and stop the DCO" }
        if {$stopped < $closed + 2 * $tref - 1e-12} { error "model: DCO_EN fell less than two cycles after GATE_EN on $name" }
        if {[first_after [dict get $result ckout_rises] $stopped] ne ""} { error "model: CKOUT rose after DCO_EN fell on $name" }
        incr runts [runts $osc $trace [dict get $result ckout_rises] [dict get $result ckout_falls] 0 [dict get $result end]]
        incr early [edges_in [dict get $result ckout_rises] [expr {$closed + 3.5 * [period_at $osc $trace $closed]}] [dict get $result end]]
        dict set figures ${name}_gate_lead_ns [expr {($stopped - $closed) * 1e9}]
        progress [format "%s: GATE_EN fell %.1f ns before DCO_EN" $name [expr {($stopped - $closed) * 1e9}]]
        if {$name eq "restart"} { set after_restart [list $result $written [list [list 60 0 $word]]] }
    }

    # Reset while locked, at phases over a CK period
    lassign $after_restart restart restart_written restart_writes
    set reset [reset_cases $dir $base $locked_osc $preset $restart_writes $restart $restart_written]
    set loop_cpu [expr {$loop_cpu + [dict get $reset cpu_s]}]
    incr runts [dict get $reset runts]
    dict set figures reset_runts [dict get $reset runts]
    dict set figures reset_cases [dict get $reset cases]
    dict set figures reset_pulse_min_pct [dict get $reset pulse_min_pct]
    dict set figures reset_run_after_fall_max_ps [dict get $reset run_after_fall_max_ps]
    dict set figures runts $runts
    dict set figures edges_before_lock $early

    # Loop runs: the lead and the TDC bits need no bound on the step
    set loop_osc [dict replace $locked_osc steps 0]

    # Phase step at N = 12 from a preset, against the sampled loop
    set step_cycle [expr {150 + $model::bias_cycles}]
    set step_lead [expr {6.0 * [dict get $osc tau]}]
    set step_mhz [expr {$step_lead * 12 / ($tref * 1e-9) / 1e6}]
    set step_start [expr {$tref * ($step_cycle + 0.25)}]
    set stop [expr {$tref * ($step_cycle + 80)}]
    progress [format "phase step of %.1f ps at N = 12 from a preset" [expr {$step_lead * 1e12}]]
    set writes [list [list 1 3 [gain_word [dict get $gains g]]] [list 2 5 [manual_word $lock_band $lock_fine]] \
        [list $start 0 [ctrl_word 1 12 1 0 $hold]]]
    set settings [dict replace $base osc $loop_osc clock 0 stop $stop phases [list [list until $stop]] \
        drift [list $step_start 0 [expr {$step_start + 1e-12}] $step_mhz [expr {$step_start + 1e-9}] $step_mhz \
            [expr {$step_start + 1e-9 + 1e-12}] 0]]
    set result [run [file join $dir step] $settings $writes]
    set loop_cpu [expr {$loop_cpu + [dict get $result cpu_s]}]
    set check [step_check $loop_osc $result $step_cycle $true_g [chosen_gains [dict get $result log]]]
    dict for {key value} $check { dict set figures $key $value }
    progress [format "step of %.2f steps: the model departs from the sampled loop by %.1f %% of the step, G off by a factor of 2 by %.1f %% or more" \
        [dict get $check step_steps] [dict get $check step_error_pct] [dict get $check step_resolution_pct]]
    if {[dict get $check step_error_pct] > 0.5 * [dict get $check step_resolution_pct]} {
        error [format "model: the step response departs from the sampled loop by %.1f %% of the step, more than half of the %.1f %% that a factor of 2 in G gives" \
            [dict get $check step_error_pct] [dict get $check step_resolution_pct]]
    }

    # Drift of temperature and supply, locked at one end
    set margin ""
    set lock_losses 0
    foreach {from to} {hot_low cold_high cold_high hot_low} {
        set offset [dict get $drift $from]
        set swing [expr {([dict get $drift $to] - $offset) / 1e6}]
        set values [dict replace $loop_osc df $offset]
        lassign [band_for $values $target] drift_band drift_fine
        set drift_fine [expr {round($drift_fine)}]
        set g [block_g $values $drift_band $drift_fine]
        set kdco [expr {[frequency $values $drift_band [expr {$drift_fine + 0.5}]] - [frequency $values $drift_band [expr {$drift_fine - 0.5}]]}]
        set codes [expr {abs($swing) * 1e6 / $kdco}]

        # Ramp slowly enough to hold the error near 2 steps
        set ramp [expr {min(60e-6, max(2e-6, $codes * $tref * $g / (2.0 * 1.5e-3)))}]
        set ramp_start [expr {$tref * (150 + $model::bias_cycles)}]
        set stop [expr {$ramp_start + $ramp + 0.4e-6}]
        progress [format "drift from %s to %s: %.1f MHz, %.0f codes over %.1f us, from band %d, fine %d" \
            $from $to $swing $codes [expr {$ramp * 1e6}] $drift_band $drift_fine]
        set writes [list [list 1 3 [gain_word $g]] [list 2 5 [manual_word $drift_band $drift_fine]] \
            [list $start 0 [ctrl_word 1 12 1 0 $hold]]]
        set settings [dict replace $base osc $values clock 0 stop $stop phases [list [list until $stop]] \
            drift [list $ramp_start 0 [expr {$ramp_start + $ramp}] $swing]]
        set result [run [file join $dir drift_$from] $settings $writes]
        set loop_cpu [expr {$loop_cpu + [dict get $result cpu_s]}]
        set trace [dict get $result trace]
        set locked [lock_time $trace 0]
        if {$locked eq "" || $locked > $ramp_start} { error "model: the preset at $from did not lock before the drift" }
        set losses [lock_losses $trace $locked]
        set least [fine_margin $trace $locked [dict get $result end]]
        set last [dict get [lindex $trace end] fine]
        progress "fine code from $drift_fine to $last, least margin $least codes, $losses losses of lock"
        incr lock_losses $losses
        if {$margin eq "" || $least < $margin} { set margin $least }
    }
    dict set figures fine_margin_codes $margin
    dict set figures drift_lock_losses $lock_losses
    dict set figures loop_runs_cpu_s $loop_cpu
    return $figures
}

# Resets while locked with the gate open
#
# Each run repeats the restart run up to that run's write. RST_N is placed
# from the restart run's CKOUT rises, so that DCO_EN falls at each share of
# the period after the first rise within ten reference cycles of the write.
# The logic's reset drops DCO_EN and GATE_EN together and puts the codes at
# their reset values (the slowest) at once. Returns the runts over every
# run, counting also each CKOUT pulse near a fall of DCO_EN that is shorter
# than 40 % of the lock period, the shortest such pulse in percent of the
# lock period, the latest fall of RUN after CKOUT's last fall, and the CPU.
proc model::reset_cases {dir base osc preset after_lock restart written {shares {0.05 0.15 0.3 0.45 0.6 0.8 0.9 0.97}}} {
    set tref [dict get $osc tref]
    set restart_trace [dict get $restart trace]
    set rise [first_after [dict get $restart ckout_rises] [expr {$written - 10 * $tref}]]
    if {$rise eq ""} { error "model: no CKOUT rise before the restart to place the reset" }
    set period [period_at $osc $restart_trace $rise]

    # DCO_EN's digital fall lags RST_N's mid-rail crossing through the
    # bridges and the logic, by the lag that this first run shows
    set lag 0.0
    set runts 0
    set cpu 0.0
    set least ""
    set latest ""
    set index 0
    foreach share $shares {
        incr index
        set reset_at [expr {$rise + $share * $period - $lag}]
        set settings [dict replace $base osc $osc stop 5e-6 reset_at $reset_at \
            phases [list {gate_open} [list until [expr {$reset_at + 0.1e-6}]]]]
        set result [run [file join $dir reset$index] $settings $preset $after_lock]
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        set trace [dict get $result trace]
        set found [reset_edges $osc $trace $result $reset_at $rise $period]
        if {$index == 1} { set lag [expr {[dict get $found stopped] - $reset_at}] }
        # Every pulse is judged against the lock period before the reset. The
        # reset's codes reach the oscillator through the bridges after the
        # trace's row at RST_N's fall, so the CK phase that the trace gives
        # over a pulse in flight is not the phase that the oscillator ran, and
        # a pulse at other codes must not be shorter than a lock pulse's share
        # either (doc/notes/model-reset-pulse.md)
        set count [runts $osc $trace [dict get $result ckout_rises] [dict get $result ckout_falls] 0 [dict get $result end] 0.4 $period]
        set pct ""
        foreach width [dict get $found widths] {
            set share_pct [expr {100.0 * $width / $period}]
            if {$pct eq "" || $share_pct < $pct} { set pct $share_pct }
        }
        incr runts $count
        if {$least eq "" || $pct < $least} { set least $pct }
        set delay [dict get $found run_delay]
        if {$latest eq "" || $delay > $latest} { set latest $delay }
        progress [format "reset %d: DCO_EN fell %.2f periods after a CKOUT rise, last pulses %s ps, RUN fell %.1f ps after CKOUT, %d runts" \
            $index [dict get $found phase] [join [lmap width [dict get $found widths] {format %.1f [expr {$width * 1e12}]}] {, }] \
            [expr {$delay * 1e12}] $count]
    }
    return [dict create runts $runts cases [llength $shares] pulse_min_pct $least run_after_fall_max_ps [expr {$latest * 1e12}] cpu_s $cpu]
}

# Edges of one reset run
#
# edges holds the CKOUT, DCO_EN, GATE_EN and RUN edges of the run. rise is
# the CKOUT rise that placed the reset, and period the CK period there.
# Returns the fall of DCO_EN, its phase after the last CKOUT rise in periods,
# the widths of the CKOUT pulses that started from a period before it, the
# least CK phase over any of them in percent of a cycle, and the time from
# CKOUT's last fall to RUN's fall.
proc model::reset_edges {values trace edges reset_at rise period} {
    set rises [dict get $edges ckout_rises]
    set falls [dict get $edges ckout_falls]
    measure::check_order $rises "CKOUT rising edges"
    measure::check_order $falls "CKOUT falling edges"
    set stopped [first_after [dict get $edges dco_en_falls] [expr {$reset_at - 1e-9}]]
    set closed [first_after [dict get $edges gate_en_falls] [expr {$reset_at - 1e-9}]]
    if {$stopped eq "" || $closed eq ""} { error "model: the reset did not stop the DCO and close the gate" }
    set parked [first_after [dict get $edges run_falls] $stopped]
    if {$parked eq ""} { error "model: RUN did not fall after the reset" }
    set last [lindex $rises [expr {[measure::edge_index $rises $stopped] - 1}]]
    if {$last eq "" || $last < $rise - 1e-12} { error "model: the reset came before the CKOUT rise that places it" }
    if {[first_after $rises $parked] ne ""} { error "model: CKOUT rose after RUN fell on the reset" }
    set final [lindex $falls end]
    if {$final > $parked} { error "model: CKOUT fell after RUN on the reset" }

    # Pulses from a period before the fall of DCO_EN
    set widths {}
    set least ""
    foreach start [lrange $rises [measure::edge_index $rises [expr {$stopped - $period}]] end] {
        set end [first_after $falls $start]
        if {$end eq ""} { error "model: CKOUT stayed high after the reset" }
        lappend widths [expr {$end - $start}]
        set pct [expr {100.0 * [phase_between $values $trace $start $end]}]
        if {$least eq "" || $pct < $least} { set least $pct }
    }
    return [dict create stopped $stopped phase [expr {($stopped - $last) / $period}] widths $widths \
        least_pct $least run_delay [expr {$parked - $final}]]
}

proc model::progress {message} {
    variable progress_command
    if {[info exists progress_command] && $progress_command ne ""} {
        uplevel #0 [list {*}$progress_command $message]
    } else {
        puts "model: $message"
        flush stdout
    }
}

# Lock at the worst fine step of the mismatch run
#
# The oscillator is moved so that 3.0 GHz lies midway across the step into
# dnl_code, whose size is 1 + dnl_lsb LSB, and the loop starts from a preset
# two codes below it, as close as the two-point count brings a cold start.
# The same run with an ideal step shows what the DNL changes. Returns
# figures for both: lock time after the preset start, losses of lock after
# it, drift and spread of the DIV lead over the last two windows of 20
# cycles, and the range of fine codes in the last 40 cycles.
proc model::dac_case {dir blocks dnl_lsb dnl_code} {
    set osc [dict get $blocks osc]
    set target 3.0e9
    set tref [dict get $osc tref]
    set library [compile [file join $dir build]]
    set logic [compile_logic [file join $dir build]]
    if {$dnl_code < 2 || $dnl_code > 1023} { error "model: step into code $dnl_code is out of reach" }
    lassign [band_for $osc $target] band -
    set middle [expr {$dnl_code - 1 + (1.0 + $dnl_lsb) / 2.0}]
    set values [dict replace $osc df [expr {$target - [frequency $osc $band $middle]}]]
    set preset [expr {$dnl_code - 2}]
    set g [block_g $values $band $preset]
    set hold 16
    set start 20
    set cycles [expr {250 + $model::bias_cycles}]
    set stop [expr {($start + $cycles) * $tref}]
    set writes [list [list 1 3 [gain_word $g]] [list 2 5 [manual_word $band $preset]] \
        [list $start 0 [ctrl_word 1 12 1 0 $hold]]]
    set figures [dict create]
    foreach {name step} [list worst $dnl_lsb ideal 0.0] {
        progress [format "%s DAC: step into fine %d of %+.3f LSB, band %d, preset fine %d" \
            $name $dnl_code $step $band $preset]
        set card [dict merge $values [dict create dnl_code $dnl_code dnl_lsb $step]]
        set settings [dict create osc $card library $library logic $logic release 2e-9 drift {} \
            clock 0 stop $stop phases [list [list until $stop]]]
        set result [run [file join $dir dac_$name] $settings $writes]
        set trace [dict get $result trace]
        set locked [lock_time $trace [expr {$start * $tref}]]
        if {$locked eq ""} { error "model: the $name DAC never locked after the preset start" }
        set losses [lock_losses $trace $locked]
        set codes {}
        foreach row $trace {
            if {[dict get $row time_ps] * 1e-12 > $locked} { lappend codes [dict get $row fine] }
        }
        set codes [lrange $codes end-39 end]
        set errors [lmap pair [dict get $result leads] { expr {-[lindex $pair 1]} }]
        dict set figures ${name}_lock_us [expr {($locked - $start * $tref) * 1e6}]
        dict set figures ${name}_lock_losses $losses
        dict set figures ${name}_drift_ps [expr {[measure::lock_drift $errors 20] * 1e12}]
        dict set figures ${name}_spread_ps [expr {[measure::lock_spread $errors 20] * 1e12}]
        dict set figures ${name}_fine_low [tcl::mathfunc::min {*}$codes]
        dict set figures ${name}_fine_high [tcl::mathfunc::max {*}$codes]
        progress [format "%s DAC: locked %.2f us after the start, %d losses, spread %.3f ps, fine %d to %d" \
            $name [dict get $figures ${name}_lock_us] $losses [dict get $figures ${name}_spread_ps] \
            [dict get $figures ${name}_fine_low] [dict get $figures ${name}_fine_high]]
    }
    return $figures
}

# Model step response against the sampled loop
#
# The lead before the step gives the lock level. The model's lead over the 12
# reference cycles after the first correction is compared with the linear
# sampled loop with the same G, Kp and Ki, as a share of the step. The
# resolution is the least share by which the loop with G halved or doubled
# differs from it.
proc model::step_check {values result step_cycle g gains} {
    set tref [dict get $values tref]
    set tau [dict get $values tau]
    set before {}
    set after {}
    foreach pair [dict get $result leads] {
        lassign $pair time lead
        set cycle [expr {round($time / $tref) - round([dict get $values tref0] / $tref) + 1}]
        if {$cycle > $step_cycle - 20 && $cycle <= $step_cycle} { lappend before [expr {$lead / $tau}] }
        if {$cycle > $step_cycle && [llength $after] < 14} { lappend after [expr {$lead / $tau}] }
    }
    if {[llength $before] < 20 || [llength $after] < 14} { error "model: too few edges around the phase step" }
    set level [measure::mean $before]
    set step [expr {[lindex $after 0] - $level}]
    set kp [dict get $gains kp]
    set ki [dict get $gains ki]
    set measured [lmap x [lrange $after 2 13] { expr {$x - $level} }]
    set predicted [lrange [step_response $g $kp $ki 14 $step] 2 13]
    set error [rms_share $measured $predicted $step]
    set resolution ""
    foreach factor {0.5 2.0} {
        set other [lrange [step_response [expr {$g * $factor}] $kp $ki 14 $step] 2 13]
        set share [rms_share $other $predicted $step]
        if {$resolution eq "" || $share < $resolution} { set resolution $share }
    }

    # Undershoot below the lock level over the rest of the run
    set tail {}
    foreach pair [dict get $result leads] {
        lassign $pair time lead
        set cycle [expr {round($time / $tref) - round([dict get $values tref0] / $tref) + 1}]
        if {$cycle > $step_cycle} { lappend tail [expr {$lead / $tau - $level}] }
    }
    set cycles [llength $tail]
    set peak [expr {-[tcl::mathfunc::min {*}[step_response $g $kp $ki $cycles 1.0]]}]
    set model_peak [expr {-[tcl::mathfunc::min {*}$tail] / $step}]
    return [dict create step_steps $step step_error_pct [expr {100 * $error}] \
        step_resolution_pct [expr {100 * $resolution}] \
        step_undershoot_pct [expr {100 * $model_peak}] step_undershoot_loop_pct [expr {100 * $peak}]]
}

# Print the figures as "name = value" lines, in a fixed order
proc model::report {figures} {
    set order {coldstart_us relock_us relock_cold_starts restart_gate_lead_ns disable_gate_lead_ns runts
        reset_runts reset_cases reset_pulse_min_pct reset_run_after_fall_max_ps edges_before_lock peaking_db peaking_n6_db rj_ps rj_sum_ps rj_loop_sim_ps rj_seed rj_loop_dco_sim_ps
        rj_dco_ps rj_comparator_ps rj_bias_ps rj_reset_ps
        rj_tdc_ps rj_fine_ps rj_reference_ps rj_divider_ps rj_gate_ps logic_g g_error_pct step_steps step_error_pct
        step_resolution_pct step_undershoot_pct step_undershoot_loop_pct fine_margin_codes drift_lock_losses
        fu_mhz dfi_khz td_ps tau_ps zero_ps kdco_mhz block_g drift_cold_high_mhz drift_hot_low_mhz
        cpu_s_per_us sequence_us sequence_cpu_s loop_runs_cpu_s block_cpu_s noise_cpu_s cpu_s}
    foreach name [concat $order [lsort [dict keys $figures]]] {
        if {![dict exists $figures $name] || [info exists printed($name)]} continue
        set value [dict get $figures $name]
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4g" $name $value]
        }
        set printed($name) 1
    }
}
