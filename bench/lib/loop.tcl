# Closed-loop decks for Lawtick benches

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] op.tcl]

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable reference_period 4e-9
    variable reference_start 1e-9
    # Spacing of the first edges, while the DCO is held off: the reference
    # buffer, the TDC and the logic follow 4 GHz, and each nanosecond of them
    # costs 500 time points at the 2 ps step
    variable fast_period 0.25e-9
    variable max_step 2e-12
    variable coarse_step 100e-12
    # Fine-step window about each rising and falling reference edge of the
    # settling deck. At ss the reference buffer starts to move 30 ps before
    # the edge and the TDC's sense amplifiers come to rest 310 ps after a
    # falling one, both at 1 % of the supply in 10 ps (notes/loop-settling-windows.md).
    variable window_before 60e-12
    variable window_after 300e-12
    # Window after the edges of the stretched period, which the reference
    # skips. DIV then runs down the TDC line with every sampler open, which
    # slows it to 214 ps for the 18 stages at ss with doubled wire load, and
    # it enters 138 ps after the edge, so the line ends 341 ps after it
    # (notes/loop-stretch-window.md).
    variable window_after_stretch 450e-12
    # Step growth in the tail of each window, from hold after the edge on
    variable window_hold 150e-12
    variable window_growth 0.02
    variable sample_step 20e-12
    variable corner tt

    # Outputs of lawtick_ctrl in the order of its d_cosim vector, MSB first
    variable outputs {bias_en dco_en div_rstb gate_en div_n3 div_n2 div_n1 div_n0
        band4 band3 band2 band1 band0
        fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0}
    variable tdc_nodes {tdc15 tdc14 tdc13 tdc12 tdc11 tdc10 tdc9 tdc8
        tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0}

    # Keep both on one line when they go into deck text
    set outputs [list {*}$outputs]
    set tdc_nodes [list {*}$tdc_nodes]
}

# Compile lawtick_ctrl and its d_cosim wrapper for Icarus
proc loop::compile_ctrl {dir} {
    variable root
    set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
    set sources [lsearch -all -inline -not -glob $sources *_cosim.sv]
    if {[llength $sources] == 0} { error "loop: no logic sources in rtl/" }
    lappend sources [file join $root model lawtick_ctrl_cosim.sv]
    set vvp [file join $dir lawtick_ctrl_cosim.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "loop: iverilog failed on lawtick_ctrl: $message"
    }
    return $vvp
}

# Rising edges of the reference
#
# The first fast_edges edges come every fast_period, while the registers are
# written and the DCO is still held off, so that the 16 cycles that the logic
# needs to scale its gains cost little simulated time. From the last of them
# the reference runs at 250 MHz, and from edge stretch_edge on every edge is delay later, which
# steps the phase of the reference against an oscillator that already runs.
# Edges are counted from 1, as the logic counts its cycles.
proc loop::reference_edges {stop fast_edges {stretch_edge ""} {delay 0.0}} {
    variable reference_period
    variable reference_start
    variable fast_period
    set edges {}
    set t $reference_start
    for {set edge 1} {$t < $stop} {incr edge} {
        set shift [expr {$stretch_edge ne "" && $edge >= $stretch_edge ? $delay : 0.0}]
        lappend edges [expr {$t + $shift}]
        set t [expr {$t + ($edge < $fast_edges ? $fast_period : $reference_period)}]
    }
    return $edges
}

# Reference source with the same edges as reference_edges
#
# lawtick_ref makes the waveform from time alone, so it sets no breakpoint:
# ngspice restarts its integration at every breakpoint, which ties the time
# grid to the reference and pulls the DCO numerically (notes/loop-pulling.md).
proc loop::reference_source {fast_edges {stretch_edge ""} {delay 0.0}} {
    variable reference_period
    variable reference_start
    variable fast_period
    if {$stretch_edge eq ""} { set stretch_edge 0 }
    if {$stretch_edge != 0 && $stretch_edge < $fast_edges + 2} {
        error "loop: the reference can be stretched only from edge [expr {$fast_edges + 2}] on"
    }
    return [list [format ".model reference lawtick_ref vdd={vdd} first=%.6g fast=%.6g fast_edges=%d period=%.6g stretch_edge=%d delay=%.6g" \
        $reference_start $fast_period $fast_edges $reference_period $stretch_edge $delay] "Nref ref_source reference"]
}

# Compile the bench's Verilog-A helpers: the reference shaper and the step bound
proc loop::compile_helpers {dir {names {lawtick_ref lawtick_step}}} {
    variable root
    file mkdir $dir
    set libraries {}
    foreach name $names {
        set library [file join $dir $name.osdi]
        if {[catch {exec openvaf [file join $root model $name.va] -o $library 2>@1} message]} {
            error "loop: openvaf failed on $name.va: $message"
        }
        if {![file exists $library]} { error "loop: openvaf wrote no $library" }
        lappend libraries $library
    }
    return $libraries
}

# d_cosim instance of lawtick_ctrl with its bridges and output buffers
#
# The logic reads CKREF, DIV and the TDC bits through adc_bridge and drives
# every analog control through a dac_bridge and a logic_buf, so the blocks see
# transistor edges. ngspice lowercases the model line, sim_args too, so the
# deck names the compiled logic by its file name in the deck's own folder,
# where run_deck copies it, and not by a path that may hold capitals.
proc loop::ctrl_lines {vvp script trace div_node} {
    variable outputs
    variable tdc_nodes
    set digital_in [list ckref_d rst_n_d div_d]
    foreach node $tdc_nodes { lappend digital_in ${node}_d }
    set digital_out {}
    set analog_out {}
    foreach name $outputs {
        lappend digital_out ${name}_d
        lappend analog_out ${name}_x
    }
    set lines [list \
        ".model lawtick_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p" \
        ".model lawtick_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p" \
        ".model lawtick_ctrl d_cosim simulation=\"ivlng\" delay=1p sim_args=\[\"./[file tail $vvp]\" \"+script=$script\" \"+trace=$trace\"\]" \
        "abridge_in \[ckref rst_n $div_node $tdc_nodes\] \[$digital_in\] lawtick_to_digital" \
        "actrl \[$digital_in\] \[$digital_out\] lawtick_ctrl" \
        "abridge_out \[$digital_out\] \[$analog_out\] lawtick_to_analog"]
    foreach name $outputs {
        lappend lines "X$name ${name}_x $name vlogic 0 logic_buf"
    }
    return $lines
}

# Transient with the phase step placed within the run
#
# placement: fast_edges (of the reference), stretch (the reference edge whose
# period is stretched), target (DIV minus CKREF wanted on it, at the TDC's
# ports), stop (the run's end without the stretch) and vth. The run pauses 2.5 ns after edge stretch - 1,
# before the reference starts to hold its phase (3 ns after that edge). It
# reads the DIV edges nearest the two edges before the stretched one, takes
# DIV's period from them, and predicts where DIV lands on the stretched edge;
# the stretch is that less the target, plus a period if it would be negative.
# The run then resumes to stop plus the stretch. step_tref0 is the step
# bound's edge grid, which moves with the stretched edges, where the deck has
# one. The log prints stretch_delay; the bench checks it against the
# waveforms.
proc loop::placed_tran {placement step max_step {step_tref0 ""}} {
    variable reference_period
    variable reference_start
    variable window_before
    variable window_after
    variable window_after_stretch
    dict with placement {}
    set unstretched [reference_edges [expr {$stop + $reference_period}] $fast_edges]
    set pause [expr {[lindex $unstretched $stretch-2] + 2.5e-9}]
    set a [expr {$stretch - 2}]
    set b [expr {$stretch - 1}]
    set lines [list [format "stop when time > %.6g" $pause] \
        [format "tran %s %.6g 0 %s" $step [expr {$stop + $reference_period}] $max_step] \
        "meas tran probe_ck_a when v(ckref)=$vth rise=$a" \
        "meas tran probe_ck_b when v(ckref)=$vth rise=$b" \
        "let probe_from_a = probe_ck_a - 2e-9" \
        "let probe_from_b = probe_ck_b - 2e-9" \
        "meas tran probe_div_a when v(div)=$vth rise=1 td=\$&probe_from_a" \
        "meas tran probe_div_b when v(div)=$vth rise=1 td=\$&probe_from_b" \
        [format "let stretch_delay = 2 * probe_div_b - probe_div_a - 2 * probe_ck_b + probe_ck_a - %.6g" $target] \
        "while stretch_delay < 0" \
        [format "let stretch_delay = stretch_delay + %.6g" $reference_period] \
        "end" \
        "print stretch_delay" \
        "delete all" \
        "altermod reference delay=\$&stretch_delay"]
    # Widen the step windows up to half a period after the stretched edge
    # A stop condition stays armed after it fires, so each is deleted before
    # the next is set.
    if {$step_tref0 ne ""} {
        set restore [expr {[lindex $unstretched $stretch-1] + $reference_period / 2.0 - $window_before}]
        lappend lines [format "let step_tref0 = %.6g + stretch_delay" $step_tref0] \
            "altermod step_bound tref0=\$&step_tref0" \
            [format "altermod step_bound after=%.6g" $window_after_stretch] \
            [format "let step_restore = %.6g + stretch_delay" $restore] \
            "stop when time > \$&step_restore" "resume" "delete all" \
            [format "altermod step_bound after=%.6g" $window_after]
    }
    lappend lines [format "let run_stop = %.6g + stretch_delay" $stop] \
        "stop when time > \$&run_stop" "resume"
    return $lines
}

# Stretch that a placed run printed, checked against its waveforms
# ckref, div: rising edges at the TDC's ports. The stretch must be the one
# that the same edges give here, and CKREF's stretched period must show it.
proc loop::placed_delay {log placement ckref div} {
    variable reference_period
    dict with placement {}
    if {![regexp -line {^stretch_delay\s*=\s*([-+0-9.eE]+)\s*$} $log -> delay]} {
        error "loop: the run printed no stretch_delay"
    }
    if {$delay < 0 || $delay >= $reference_period} { error "loop: stretch_delay $delay is outside one period" }
    if {[llength $ckref] < $stretch} { error "loop: the run has no CKREF edge $stretch" }
    set seen [expr {[lindex $ckref $stretch-1] - [lindex $ckref $stretch-2] - $reference_period}]
    if {abs($seen - $delay) > 0.5e-12} {
        error [format "loop: CKREF edge %d came %.3f ps late, not the %.3f ps set" $stretch [expr {$seen * 1e12}] [expr {$delay * 1e12}]]
    }
    set probes {}
    foreach index [list [expr {$stretch - 3}] [expr {$stretch - 2}]] {
        set ck [lindex $ckref $index]
        set found ""
        foreach edge $div {
            if {$edge > $ck - 2e-9} { set found $edge; break }
        }
        if {$found eq "" || $found > $ck + 2e-9} { error "loop: no DIV edge near CKREF edge [expr {$index + 1}]" }
        lappend probes $ck $found
    }
    lassign $probes ck_a div_a ck_b div_b
    set expected [expr {2 * $div_b - $div_a - 2 * $ck_b + $ck_a - $target}]
    while {$expected < 0} { set expected [expr {$expected + $reference_period}] }
    if {abs($expected - $delay) > 0.1e-12} {
        error [format "loop: the run set a stretch of %.3f ps where its edges give %.3f ps" [expr {$delay * 1e12}] [expr {$expected * 1e12}]]
    }
    return $delay
}

# Guess of the bias's reference tap and of the node that the bias regulates to it
#
# Both sit at the tap's share of the supply, 26.25k of 70k, less a few mV.
# Without them source stepping with KLU ends with no operating point at ff
# (notes/loop-ff-operating-point.md).
proc loop::bias_nodeset {instance vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} { error "loop: no supply for the bias guess ($vdd)" }
    set level [format %.4g [expr {$vdd * 26.25 / 70.0}]]
    return ".nodeset v($instance.vref)=$level v($instance.xbias.x)=$level"
}

# Deck of the whole transistor loop
#
# settings: reference (arguments of reference_source), script, trace, stop,
# release (reset release), and placement (see placed_tran; empty for a run
# with no stretch or a fixed one)
proc loop::transistor_deck {vvp settings} {
    variable outputs
    variable tdc_nodes
    variable max_step
    variable sample_step
    dict with settings {}
    variable corner
    set lines [list "Lawtick loop on transistors" [spice::header $corner] [spice::netlist_include] ""]
    lappend lines "* Supplies" "Vdd vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" ""

    # Reference from off the block, behind its source resistance
    lappend lines "* Reference" {*}[reference_source {*}$reference] "Rref ref_source ref_in 1k" ""

    # Logic
    lappend lines "* Logic" "Vrst_n rst_n 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})"
    lappend lines {*}[ctrl_lines $vvp $script $trace div] ""

    # Lawtick and its loads
    set fine_nodes [lrange $outputs 13 end]
    set band_nodes [lrange $outputs 8 12]
    # Hold BIAS_EN high from the start, so that the operating point has the
    # bias settled. The bias needs about 0.2 us, which a deck that starts in
    # lock does not simulate, and the logic's own BIAS_EN drives only its load.
    lappend lines "* Bias enabled before the run" "Vbias_on bias_on_x 0 {vdd}" \
        "Xbias_on bias_on_x bias_on vlogic 0 logic_buf" "Cbias_en bias_en 0 {wire_ff*1f}"
    set ports [list ref_in bias_on dco_en {*}$band_nodes {*}$fine_nodes \
        div_n3 div_n2 div_n1 div_n0 div_rstb gate_en ckref div {*}$tdc_nodes ckout vdd 0]
    lappend lines "* Lawtick" "Xlawtick $ports lawtick" "Ckout ckout 0 50f" {*}[clock_load]

    # Guess the TDC's clocks together with its inputs and the divider's output
    # stage. With the clocks alone the operating point at ff failed through
    # gmin and source stepping.
    set vdd_level [spice::vdd $corner]
    lappend lines [spice::tdc_nodeset xlawtick.xtdc $vdd_level] \
        ".nodeset v(ref_in)=0 v(ckref)=0 v(div)=0 v(xlawtick.xdivider.a6b)=$vdd_level" \
        [bias_nodeset xlawtick $vdd_level]
    set index 0
    foreach net [lrange $ports 0 end-3] {
        lappend lines "Cwire[incr index] $net 0 {wire_ff*1f}"
    }

    # Keep only the probed vectors
    # The control block quits when it is done, because batch mode would
    # otherwise look for analyses in the netlist and report it empty.
    # Storing every node of about a thousand devices at every time point costs
    # memory and time.
    set probes [list ckref div xlawtick.ck ckout dco_en gate_en vdd#branch]
    # Currents converge to 0.1 nA rather than 1 pA, because at 1 pA Newton
    # could stall on the supply and bridge currents after a cut step.
    # run_deck puts the solver and the operating-point settings in place of
    # @OPTIONS@. KLU solves the same matrices as the default solver, to the
    # same edges within 0.1 fs, in about five sixths of the time
    # (notes/loop-cpu.md), and is tried first.
    lappend lines "" ".options method=trap abstol=1e-10 @OPTIONS@" ".control" \
        "save [join $probes { }]"
    if {[dict exists $settings placement] && [dict size $placement]} {
        lappend lines {*}[placed_tran $placement $sample_step $max_step]
    } else {
        lappend lines "tran $sample_step $stop 0 $max_step"
    }
    lappend lines "rusage totiter traniter tranpoints accept rejected time" \
        "wrdata edges.txt v(ckref) v(div) v(xlawtick.ck) v(ckout) v(dco_en) v(gate_en) i(vdd)" \
        "echo analysis_done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Run a deck text in its own folder and return {dir log seconds setting}
#
# copies: files that the deck names in its own folder (the compiled logic).
# The operating point is tried with 1 GOhm from every node to ground, as the
# TDC decks have it, by source stepping and then by gmin stepping. The
# samplers' latch rails float while they track, and at ff the settling deck
# finds no operating point with 10 GOhm or none. Each setting names the
# linear solver too. The default solver (Sparse 1.3) stays in the list for a
# deck whose operating point KLU misses: the whole transistor deck at ff did
# until it had the bias guess of bias_nodeset, and a run on the default solver
# takes about a tenth longer (doc/notes/loop-ff-operating-point.md). Source
# stepping is tried before gmin stepping, which takes minutes to fail there.
proc loop::run_deck {dir name text {osdi {}} {copies {}}} {
    file mkdir $dir
    foreach path $copies { file copy -force $path $dir }
    set failures {}
    set settings {{klu rshunt=1e9 gminsteps=0} {rshunt=1e9 gminsteps=0} {klu rshunt=1e8 gminsteps=0}
        {rshunt=1e8 gminsteps=0} {klu rshunt=1e9} {rshunt=1e9}}
    set index 0
    foreach setting $settings {
        set result [try_setting $dir $name $text $osdi $setting failures]
        if {$result ne ""} {
            op::count_start [expr {$index ? "setting" : "first"}]
            return $result
        }
        if {![regexp {operating point|op failed|gmin|source stepping|singular} [lindex $failures end]]} break
        incr index
    }

    # Start again from the circuit solved with shunts
    # Only an operating point that no setting finds gets here, so the retry
    # takes the first two settings alone.
    if {$index == [llength $settings]} {
        puts "loop: $name in $dir found no operating point, so it starts from the solution with shunts"
        set nodeset [op::rough_nodeset $dir $text $osdi all]
        set options ".options method=trap"

        # Hold the run flops in their rough state
        # With DCO_EN low the DCO's stop flop and the divider's run flop
        # hold a free state, and source stepping stalls on them. A nodeset
        # is dropped after the first iterations, so their nodes are held by
        # initial conditions while the rest find their operating point. The
        # default solver goes first, since KLU failed where it converged.
        set held [held_lines $nodeset {\.xstop(flop)?\.|run$}]
        set seeded [string map [list $options [join [list {*}$held $options] \n]] $text]
        foreach setting [lreverse [lrange $settings 0 1]] {
            set result [try_setting $dir $name $seeded $osdi "$setting" failures]
            if {$result ne ""} {
                op::count_start rough
                return $result
            }
        }
    }
    error "loop: $name failed: [join $failures {; }]"
}

# Initial-condition lines for the nodes of nodeset lines that match a pattern
proc loop::held_lines {lines pattern} {
    set pairs {}
    foreach line $lines {
        foreach {-> node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
            if {[regexp -- $pattern $node]} { lappend pairs "v($node)=$value" }
        }
    }
    if {[llength $pairs] == 0} { error "loop: the solution with shunts holds no node that matches $pattern" }
    set held {}
    for {set first 0} {$first < [llength $pairs]} {incr first 8} {
        lappend held ".ic [join [lrange $pairs $first [expr {$first + 7}]] { }]"
    }
    return $held
}

# Run a deck with one setting, and return {dir log seconds setting} or nothing
proc loop::try_setting {dir name text osdi setting failures_name} {
    upvar 1 $failures_name failures
    set handle [open [file join $dir $name] w]
    puts $handle [string map [list @OPTIONS@ $setting] $text]
    close $handle
    set started [clock milliseconds]
    if {![catch {spice::run $dir $name "" $osdi} log]} {
        return [list $dir $log [expr {([clock milliseconds] - $started) / 1000.0}] $setting]
    }
    lappend failures "$setting: $log"
    return ""
}

# Rising edges of the transistor waveforms
proc loop::edges {dir vdd} {
    set data [measure::read_wrdata [file join $dir edges.txt] {ckref div ck ckout dco_en gate_en supply}]
    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set hysteresis [expr {0.1 * $vdd}]
    set result [dict create data $data]
    foreach name {ckref div ck ckout dco_en gate_en} {
        dict set result $name [measure::crossings $time [dict get $data $name] $half rise $hysteresis]
    }
    return $result
}

# Model card of the step bound, windows from start on about edges at tref0
proc loop::step_card {start tref0} {
    variable reference_period
    variable window_before
    variable window_after
    variable window_hold
    variable window_growth
    variable max_step
    variable coarse_step
    return [format ".model step_bound lawtick_step start=%.6g tref0=%.6g tref=%.6g before=%.6g after=%.6g fine=%.6g coarse=%.6g hold=%.6g growth=%.6g" \
        $start $tref0 $reference_period $window_before $window_after $max_step $coarse_step \
        $window_hold $window_growth]
}

# Deck of the settling run
#
# The model's oscillator and divider phase drive DIV through the divider's own
# output stage, and the product's reference buffer, TDC and logic close the
# loop. settings: oscillator (model parameters), reference (arguments of
# reference_source), edges (its rising edges), script, trace, stop, release,
# coarse_from: the time from which the step may grow between
# reference edges (the stop for a fine step throughout), and placement (see
# placed_tran; empty for none).
proc loop::settling_deck {vvp settings} {
    variable outputs
    variable tdc_nodes
    variable coarse_step
    variable reference_period
    variable sample_step
    dict with settings {}
    variable corner
    set lines [list "Lawtick settling run" [spice::header $corner] [spice::netlist_include] ""]
    lappend lines "* Supplies" "Vdd vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" ""
    lappend lines "* Reference" {*}[reference_source {*}$reference] "Rref ref_source ref_in 1k" ""
    lappend lines "* Logic" "Vrst_n rst_n 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})"
    lappend lines {*}[ctrl_lines $vvp $script $trace div] ""

    # Oscillator and divider phase of the model
    set nodes [dict create drift 0 ck ck_model div div_model lead lead run model_run]
    foreach name [lrange $outputs 4 end] { dict set nodes $name $name }
    dict set nodes dco_en dco_en
    foreach node $tdc_nodes { dict set nodes $node model_$node }
    lappend lines "* Oscillator" [model::osc_card oscillator [dict merge $oscillator {steps 0}]] \
        [model::osc_instance oscillator oscillator $nodes] ""

    # Bound the step near every reference edge from coarse_from on
    # The slow reference edges follow the last of the fast ones every period.
    set slow [lindex $edges end]
    set tref0 [expr {$slow - $reference_period * floor(($slow - $coarse_from) / $reference_period)}]
    lappend lines "* Time step" [step_card $coarse_from $tref0] "Nstep step_node step_bound" ""

    # Divider output stage, reference buffer and TDC
    lappend lines "* Blocks on transistors" \
        "Xdiv_drive div_model div_model_n vdd 0 gate_inv" \
        "Xdiv_output div_model_n div vdd 0 gate_inv_x4" \
        "Xrefbuf ref_in ckref vdd 0 refbuf" {*}[clock_load] \
        "Xtdc div ckref $tdc_nodes vdd 0 tdc" [spice::tdc_nodeset xtdc [spice::vdd $corner]]
    set index 0
    foreach net [concat ref_in ckref div div_model_n $tdc_nodes [lrange $outputs 0 end]] {
        lappend lines "Cwire[incr index] $net 0 {wire_ff*1f}"
    }

    # Quit from the control block, as in the transistor deck
    lappend lines "" ".options method=trap abstol=1e-10 @OPTIONS@" ".control" \
        "save ckref div lead"
    if {[dict exists $settings placement] && [dict size $placement]} {
        lappend lines {*}[placed_tran $placement $sample_step $coarse_step $tref0]
    } else {
        lappend lines "tran $sample_step $stop 0 $coarse_step"
    }
    lappend lines "rusage totiter traniter tranpoints accept rejected time" \
        "wrdata edges.txt v(ckref) v(div) v(lead)" \
        "echo analysis_done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Logic clock on CKREF and the reference's route
#
# The d_cosim logic reads CKREF through a bridge that loads nothing, so the
# deck adds the clock tree's load that the TDC benches and the model's TDC
# sweep put on CKREF. Without it CKREF rises faster than in the sweep, which
# moved the code-8 point of the sweep by 6.1 ps of lead at ss (doc/notes/model-agreement.md).
proc loop::clock_load {} {
    return [list "Croute ref_in 0 {2f*cap_factor}" "Cclock ckref 0 {28f*cap_factor}"]
}

# Rising edges of CKREF and DIV at the TDC's ports
proc loop::port_edges {dir vdd} {
    set data [measure::read_wrdata [file join $dir edges.txt] {ckref div lead}]
    set time [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set hysteresis [expr {0.1 * $vdd}]
    return [dict create \
        ckref [measure::crossings $time [dict get $data ckref] $half rise $hysteresis] \
        div [measure::crossings $time [dict get $data div] $half rise $hysteresis]]
}

