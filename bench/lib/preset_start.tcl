# Preset start from off

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval preset_start {
    variable ratio 12
    variable hold 8
    variable fast_edges 17
    variable control_cycle 16
    variable release 0.5e-9
    # Nominal TDC step of the LOOP register, for the GAIN word only
    variable tau 6.25e-12
    variable code_window 20e-9
    variable bias_window 100e-9
    variable bias_limit 5e-3
    # Step bound: 2 ps up to fine_until and while the DCO may switch, 5 ps from
    # 60 ps before to 100 ps after each rising reference edge, where the
    # logic's outputs change, and 1 ns otherwise. Through the bias wait the
    # logic's outputs hold still, so the windows start windows_lead reference
    # edges before the edge on which DCO_EN rises (notes/preset-start-timestep.md).
    variable fine_step 2e-12
    variable window_step 5e-12
    variable coarse_step 1e-9
    variable window_before 60e-12
    variable window_after 100e-12
    variable fine_until 8e-9
    variable windows_lead 3
    variable sample_step 20e-12
}

# Register writes of the start: GAIN, MANUAL, then CTRL with preset mode
proc preset_start::writes {band fine gain} {
    variable ratio
    variable hold
    variable control_cycle
    return [list [list 1 3 [model::gain_word $gain]] [list 2 5 [model::manual_word $band $fine]] \
        [list $control_cycle 0 [model::ctrl_word 1 $ratio 1 0 $hold]]]
}

# Deck of the start, with the logic driving every enable and code
#
# settings: corner, vvp (compiled logic), stop, tref0 (the first reference
# edge at the slow period) and windows_from (the start of the windows about
# the reference edges, after the bias wait)
proc preset_start::deck {settings} {
    variable fast_edges
    variable release
    variable fine_step
    variable window_step
    variable coarse_step
    variable window_before
    variable window_after
    variable fine_until
    variable sample_step
    dict with settings {}
    set outputs $loop::outputs
    set tdc_nodes $loop::tdc_nodes
    set vdd_level [spice::vdd $corner]
    set lines [list "Lawtick preset start from off" [spice::header $corner] [spice::netlist_include] ""]
    lappend lines "* Supplies" "Vdd vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" ""
    # Clock the logic from the reference behind its source resistance
    # The reference buffer is left out, because its edges would hold the step
    # near 2 ps at both edges of every cycle of the bias wait.
    lappend lines "* Reference" {*}[loop::reference_source $fast_edges] "Rref ref_source ckref 1k" ""

    # Hold the TDC at code 8, the lower eight bits high
    lappend lines "* Logic" "Vrst_n rst_n 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})"
    foreach node $tdc_nodes {
        set bit [string range $node 3 end]
        lappend lines "V$node $node 0 [expr {$bit < 8 ? "{vdd}" : 0}]"
    }
    lappend lines {*}[loop::ctrl_lines $vvp ./script.txt ./trace.txt div] ""

    # Blocks as the top level wires them
    set band_nodes [lrange $outputs 8 12]
    set fine_nodes [lrange $outputs 13 end]
    lappend lines "* Bias, DCO, divider and output gate" \
        "Xbias bias_en vref vbp vdd 0 vref_bias" \
        "Xdco $band_nodes $fine_nodes dco_en vbp vref ck run vdd 0 dco" \
        "Xdivider ck div_n3 div_n2 div_n1 div_n0 div_rstb div vdd 0 divider" \
        "Xoutgate ck gate_en run ckout vdd 0 outgate" ""

    # Load DIV with the TDC's first stage, and CKOUT as the loop deck does
    lappend lines "* Loads" "Xdiv_load div div_load vdd 0 tdc_stage" "Ckout ckout 0 50f"
    set index 0
    foreach net [list ckref div div_load ckout vref vbp ck run {*}$outputs] {
        lappend lines "Cwire[incr index] $net 0 {wire_ff*1f}"
    }
    lappend lines ""

    # Bound the step
    lappend lines "* Time step" \
        [format ".model step_bound lawtick_start_step start=%.6g windows_from=%.6g tref0=%.6g tref=%.6g before=%.6g after=%.6g fine=%.6g window=%.6g coarse=%.6g supply=%.6g" \
            $fine_until $windows_from $tref0 $loop::reference_period $window_before $window_after $fine_step $window_step $coarse_step \
            $vdd_level] \
        "Nstep dco_en step_node step_bound" ""

    # Guess the divider's output stage and the bias with BIAS_EN low
    lappend lines ".nodeset v(ckref)=0 v(div)=0 v(xdivider.a6b)=$vdd_level v(vbp)=$vdd_level"

    # Quit from the control block, as the loop decks do
    lappend lines "" ".options method=trap abstol=1e-10 @OPTIONS@" ".control" \
        "save ck vbp bias_en dco_en ckref" \
        [format "tran %.6g %.6g 0 %.6g" $sample_step $stop $coarse_step] \
        "rusage totiter traniter tranpoints accept rejected time" \
        "wrdata start.txt v(ck) v(vbp) v(bias_en) v(dco_en)" \
        "echo analysis_done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Rising edge of an enable, which must rise exactly once
proc preset_start::enable_rise {time values vdd name} {
    set rises [measure::crossings $time $values [expr {$vdd / 2.0}] rise [expr {$vdd / 10.0}]]
    if {[llength $rises] != 1} { error "preset_start: $name rises [llength $rises] times, not once" }
    set falls [measure::crossings $time $values [expr {$vdd / 2.0}] fall [expr {$vdd / 10.0}]]
    if {[llength $falls]} { error "preset_start: $name falls after it rose" }
    return [lindex $rises 0]
}

# Frequency error of CK at the end of a run against a reference, in percent
#
# CK counts as stopped, and reads -100, when it has fewer than two rising
# edges in the window or its last edge lies more than two of its periods
# before the window's end.
proc preset_start::ck_error {rises stop window reference} {
    if {![string is double -strict $reference] || $reference <= 0} {
        error "preset_start: reference frequency '$reference' is not positive"
    }
    measure::check_order $rises "CK rising edges"
    set kept {}
    foreach edge $rises {
        if {$edge > $stop - $window && $edge <= $stop} { lappend kept $edge }
    }
    if {[llength $kept] < 2} { return [list -100.0 [llength $kept]] }
    set frequency [measure::frequency $kept]
    if {$stop - [lindex $kept end] > 2.0 / $frequency} { return [list -100.0 [llength $kept]] }
    return [list [expr {100.0 * ($frequency / $reference - 1.0)}] [llength $kept]]
}

# Level at the end and movement of a slow node over a window before stop
#
# The movement is the mean of the window's last tenth less that of its first
# tenth, so that ripple from the running DCO does not count.
proc preset_start::drift {time values stop window} {
    if {[lindex $time end] < $stop - 1e-15 || [lindex $time 0] > $stop - $window} {
        error "preset_start: the waveform does not cover [format %.1f [expr {$window * 1e9}]] ns before [format %.1f [expr {$stop * 1e9}]] ns"
    }
    set tenth [expr {$window / 10.0}]
    set first [dco::window_mean $time $values [expr {$stop - $window}] [expr {$stop - $window + $tenth}]]
    set last [dco::window_mean $time $values [expr {$stop - $tenth}] $stop]
    return [list $last [expr {$last - $first}]]
}

# Figures of a finished run from its waveform file
proc preset_start::figures {path vdd stop reference} {
    variable code_window
    variable bias_window
    set data [measure::read_wrdata $path {ck vbp bias_en dco_en}]
    set time [dict get $data time]
    if {[lindex $time end] < $stop - 1e-12} {
        error [format "preset_start: %s ends at %.3f ns, before %.3f ns" $path [expr {[lindex $time end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set bias_at [enable_rise $time [dict get $data bias_en] $vdd BIAS_EN]
    set dco_at [enable_rise $time [dict get $data dco_en] $vdd DCO_EN]
    set rises [measure::crossings $time [dict get $data ck] [expr {$vdd / 2.0}] rise [expr {$vdd / 10.0}]]
    lassign [ck_error $rises $stop $code_window $reference] error_pct count
    lassign [drift $time [dict get $data vbp] $stop $bias_window] vbp_end vbp_move
    return [dict create preset_start_error_pct $error_pct ck_rises_end $count vbp_end_v $vbp_end \
        vbp_move_mv [expr {$vbp_move * 1e3}] dco_en_after_bias_ns [expr {($dco_at - $bias_at) * 1e9}] \
        bias_en_ns [expr {$bias_at * 1e9}] dco_en_ns [expr {$dco_at * 1e9}] \
        ck_first_ns [expr {[llength $rises] ? [lindex $rises 0] * 1e9 : -1}] ck_rises [llength $rises] \
        ck_last_ns [expr {[llength $rises] ? [lindex $rises end] * 1e9 : -1}]]
}
