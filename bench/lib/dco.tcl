# DCO runs for Lawtick benches

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] op.tcl]

namespace eval dco {
    variable cells {idac dco_core dco_stop sync_flop ddlc vref_bias dco}
    variable enable_at 50e-12
    variable periods 4
    variable fine_top 1023
    variable fine_middle 512
    variable binary_bits 6
    # Operating-point settings, tried in turn (see doc/notes/dco-operating-point.md)
    variable settings {{rshunt=1e10 gminsteps=0} {rshunt=1e10} {rshunt=1e9 gminsteps=0} {rshunt=1e9}}
    variable seeded 0
}

# Run a deck written by a script, with each operating-point setting in turn
#
# The setting goes in place of @SETTINGS@, and a command that turns off the
# transient operating point in place of @OPTRAN@.
proc dco::run_deck {dir name script} {
    variable settings
    variable seeded
    set failures {}
    foreach setting $settings {
        set deck [file join $dir $name]
        set handle [open $deck w]
        puts $handle [string map [list @SETTINGS@ $setting @OPTRAN@ [optran_off $setting]] [uplevel 1 $script]]
        close $handle
        if {![catch {spice::run $dir $deck} log]} {
            op::count_start [expr {$seeded ? "rough" : [llength $failures] ? "setting" : "first"}]
            return $log
        }
        lappend failures "$setting: $log"
    }
    error "dco: $name failed with every setting: [join $failures {; }]"
}

# Command that turns off ngspice's transient operating point for a setting
#
# That last fallback never found an operating point in these decks, and at ff
# it spent up to 40 s on each failed setting before the next one was tried
# (doc/notes/dco-operating-point.md). The command's first three flags replace
# noopiter, gminsteps and srcsteps, so they restate the setting's own.
proc dco::optran_off {setting} {
    set gmin_stepping [expr {[lsearch -exact $setting gminsteps=0] < 0}]
    return "optran 1 $gmin_stepping 1 0 1n 0"
}

# Rough frequency of a code at tt, used only to size a run
proc dco::guess {band fine} {
    set ideal [expr {1.0e9 + 0.16e9 * $band + 1.14e6 * $fine}]
    return [expr {$ideal / (1.0 + 45e-12 * $ideal)}]
}

# Deck of vref_bias and dco at one code, with the standard loads
#
# The operating point is taken with BIAS_EN high and DCO_EN low, so the bias
# starts settled. DCO_EN rises at enable_at through a small inverter.
proc dco::deck {corner band fine stop {enable_at ""}} {
    variable cells
    variable fine_top
    if {$enable_at eq ""} { set enable_at $::dco::enable_at }
    if {![string is integer -strict $band] || ![string is integer -strict $fine]
        || $band < 0 || $band > 31 || $fine < 0 || $fine > $fine_top} {
        error "dco: code $band/$fine is out of range"
    }
    set lines [list "* DCO at band $band, fine $fine" [spice::header $corner] [spice::netlist_include $cells]]
    lappend lines "" "* Supply and a static BIAS_EN" "Vdd vdd 0 {vdd}" "VBIAS_EN BIAS_EN 0 {vdd}"

    # Drive each control input from a small inverter
    lappend lines "" "* Control inputs through small inverters"
    set inputs {}
    for {set k 4} {$k >= 0} {incr k -1} { lappend inputs BAND$k [expr {($band >> $k) & 1}] }
    for {set k 9} {$k >= 0} {incr k -1} { lappend inputs FINE$k [expr {($fine >> $k) & 1}] }
    foreach {pin level} $inputs {
        lappend lines "V$pin ${pin}_in 0 [expr {$level ? 0 : "{vdd}"}]"
        lappend lines "Ninv${pin}n $pin ${pin}_in 0 0 nmos_lvt l=20n nfin=1 nf=1"
        lappend lines "Ninv${pin}p $pin ${pin}_in vdd vdd pmos_lvt l=20n nfin=1 nf=1"
    }
    set rise [expr {$enable_at + 20e-12}]
    lappend lines "VDCO_EN DCO_EN_in 0 pwl(0 {vdd} [format %g $enable_at] {vdd} [format %g $rise] 0)"
    lappend lines "NinvDCO_ENn DCO_EN DCO_EN_in 0 0 nmos_lvt l=20n nfin=1 nf=1"
    lappend lines "NinvDCO_ENp DCO_EN DCO_EN_in vdd vdd pmos_lvt l=20n nfin=1 nf=1"

    lappend lines "" "* Bias and oscillator"
    lappend lines "Xbias BIAS_EN vref vbp vdd 0 vref_bias"
    lappend lines "Xdco BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 DCO_EN vbp vref ck run vdd 0 dco"

    # Stand in for the divider and output gate inputs
    lappend lines "" "* Clock load"
    lappend lines "Cck ck 0 {3f*cap_factor}"
    lappend lines "Nloadn ck_load ck 0 0 nmos_lvt l=20n nfin=1 nf=1"
    lappend lines "Nloadp ck_load ck vdd vdd pmos_lvt l=20n nfin=1 nf=1"
    lappend lines "Cck_load ck_load 0 {0.5f*cap_factor}"

    # Hold the largest step at 2 ps, above which kit FinFET decks can stall.
    # run_deck puts the operating-point settings in place of @SETTINGS@.
    lappend lines "" ".options method=trap @SETTINGS@"
    lappend lines ".tran 1p [format %g $stop] 0 2p"
    lappend lines ".control" "@OPTRAN@" "save all @n.xdco.xcore.ncas\[ids\]" "run"
    lappend lines "wrdata dco.txt v(ck) v(xdco.V1) v(vref) i(vdd) @n.xdco.xcore.ncas\[ids\]"
    lappend lines "rusage totiter traniter tranpoints" "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

# Mean slope of the rising ramps of a waveform between two levels
proc dco::ramp_slope {time values low high start} {
    if {$high <= $low} { error "dco: ramp levels $low and $high are not in order" }
    set lows [measure::crossings $time $values $low rise]
    set highs [measure::crossings $time $values $high rise]
    set slopes {}
    foreach t $lows {
        if {$t < $start} continue
        foreach u $highs {
            if {$u > $t} { lappend slopes [expr {($high - $low) / ($u - $t)}]; break }
        }
    }
    if {[llength $slopes] == 0} { error "dco: no whole ramp after [format %g $start] s" }
    return [measure::mean $slopes]
}

# Mean of samples over a window, trapezoidal
proc dco::window_mean {time values start stop} {
    if {$stop <= $start} { error "dco: averaging window ends before it starts" }
    set sum 0.0
    set previous_time {}
    set previous {}
    foreach t $time v $values {
        if {$previous_time ne ""} {
            set a [expr {max($previous_time, $start)}]
            set b [expr {min($t, $stop)}]
            if {$b > $a} { set sum [expr {$sum + 0.5 * ($v + $previous) * ($b - $a)}] }
        }
        set previous_time $t
        set previous $v
    }
    return [expr {$sum / ($stop - $start)}]
}

# Run one code and measure it
#
# Returns a dict: frequency and ideal frequency in Hz, duty in percent, the
# charging current in A, the timing capacitance in F (charging current over
# ramp slope, parasitics included), VREF, supply power of bias and DCO in W,
# and the highest CK level before DCO_EN rose.
proc dco::measure_code {dir band fine {corner ""} {enable_at ""}} {
    variable periods
    if {$corner eq ""} { set corner [spice::corner_name] }
    if {$enable_at eq ""} { set enable_at $::dco::enable_at }
    set vdd [spice::vdd $corner]
    set guess [guess $band $fine]
    set stop [expr {$enable_at + 0.1e-9 + ($periods + 1.5) / (0.75 * $guess)}]

    set run [file join $dir b${band}_f$fine]
    file mkdir $run
    run_deck $run dco.sp {deck $corner $band $fine $stop $enable_at}
    set data [measure::read_wrdata [file join $run dco.txt] {ck v1 vref idd icharge}]
    set time [dict get $data time]
    set ck [dict get $data ck]

    # Skip the first period, which starts from the reset state
    set rises [measure::crossings $time $ck [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
    set falls [measure::crossings $time $ck [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
    if {[llength $rises] < 4} {
        error "dco: band $band fine $fine gave [llength $rises] CK edges in [format %g $stop] s"
    }
    set rises [lrange $rises 1 end]
    set start [lindex $rises 0]
    set end [lindex $rises end]
    set frequency [measure::frequency $rises]
    set duty [measure::duty_pct $rises $falls]

    # Ideal frequency from the charging current and the ramp
    set vref [window_mean $time [dict get $data vref] $start $end]
    set current [expr {-[window_mean $time [dict get $data icharge] $start $end]}]
    set slope [ramp_slope $time [dict get $data v1] [expr {0.2 * $vref}] [expr {0.8 * $vref}] $start]
    set capacitance [expr {$current / $slope}]
    set ideal [expr {$current / (2.0 * $capacitance * $vref)}]
    set power [measure::average_power $time [dict get $data idd] $vdd $start $end]

    # CK before DCO_EN rose
    set idle 0.0
    foreach t $time v $ck {
        if {$t > $enable_at} break
        if {$v > $idle} { set idle $v }
    }
    return [dict create band $band fine $fine frequency $frequency ideal $ideal duty $duty \
        current $current capacitance $capacitance vref $vref power $power idle $idle]
}

# Headroom of a comparator tail with both inputs at VREF
#
# Returns {vsd ratio}: the tail's source-drain voltage, and gds*Vsd/Id, which
# is near 1 in triode and about 0.2 well into saturation for these devices.
# EN is held low, so that the latches are set and the operating point is not
# taken at the balance of two regenerative loops; the tail sees the same
# inputs either way.
proc dco::tail_headroom {dir {corner ""}} {
    if {$corner eq ""} { set corner [spice::corner_name] }
    set run [file join $dir tail]
    file mkdir $run
    set log [run_deck $run tail.sp {join [list "* Comparator tail at the switching point" [spice::header $corner] \
        [spice::netlist_include {vref_bias ddlc}] \
        "Vdd vdd 0 {vdd}" \
        "Xbias vdd vref vbp vdd 0 vref_bias" \
        "Xddlc vref vref vref s r 0 vbp vdd 0 ddlc" \
        ".options @SETTINGS@" \
        ".control" "op" \
        "let tail_vsd = v(vdd) - v(xddlc.t1)" \
        "let tail_ratio = @n.xddlc.nt1\[gds\] * tail_vsd / @n.xddlc.nt1\[ids\]" \
        "print tail_vsd" "print tail_ratio" "echo analysis_done" ".endc" ".end"] \n}]
    set values [spice::values $log]
    foreach name {tail_vsd tail_ratio} {
        if {![dict exists $values $name]} { error "dco: $name was not printed" }
    }
    return [list [dict get $values tail_vsd] [expr {abs([dict get $values tail_ratio])}]]
}

# Operating point with DCO_EN low from a guess of a running DCO
#
# The deck of a code, with the transient replaced by an operating point whose
# guess puts RUN, the comparator's S output and CK high and the stop flop's
# output low, the state of a DCO running in a high phase. The delayed copy of
# DCO_EN must force the stop, so the only solution is the stopped one. Returns
# CK, RUN and S in volts.
proc dco::stopped_from_guess {dir band fine {corner ""}} {
    if {$corner eq ""} { set corner [spice::corner_name] }
    set vdd [spice::vdd $corner]
    set run [file join $dir guess]
    file mkdir $run
    set text [deck $corner $band $fine 1e-9]
    set start [string first "\n.tran " $text]
    if {$start < 0} { error "dco: the deck of $band/$fine has no .tran line" }
    set text [string range $text 0 $start]
    append text [join [list \
        [format ".nodeset v(run)=%g v(ck)=%g v(xdco.s)=%g v(xdco.r)=0 v(xdco.stopq)=0" $vdd $vdd $vdd] \
        ".control" "op" "let guess_ck = v(ck)" "let guess_run = v(run)" "let guess_s = v(xdco.s)" \
        "print guess_ck" "print guess_run" "print guess_s" "echo analysis_done" ".endc" ".end"] \n]
    set log [run_deck $run guess.sp [list set text $text]]
    set values [spice::values $log]
    set result {}
    foreach name {guess_ck guess_run guess_s} {
        if {![dict exists $values $name]} { error "dco: $name was not printed by the guessed operating point" }
        lappend result [dict get $values $name]
    }
    return $result
}

# CK frequency in Hz of one code at the current corner
proc dco::frequency {dir band fine} {
    return [dict get [measure_code $dir $band $fine] frequency]
}

# Band whose mid-code is nearest a frequency, by bisection at mid-code
proc dco::band_for {frequency dir} {
    variable fine_middle
    set measured [dict create]
    set low 0
    set high 31
    dict set measured $low [dco::frequency $dir $low $fine_middle]
    dict set measured $high [dco::frequency $dir $high $fine_middle]
    if {$frequency <= [dict get $measured $low]} { return $low }
    if {$frequency >= [dict get $measured $high]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        dict set measured $middle [dco::frequency $dir $middle $fine_middle]
        if {[dict get $measured $middle] < $frequency} { set low $middle } else { set high $middle }
    }
    return [nearest $measured $frequency]
}

# Key of a dict of band to centre frequency nearest a target
proc dco::nearest {centres target} {
    if {[dict size $centres] == 0} { error "dco: no band to choose from" }
    set best ""
    dict for {band f} $centres {
        if {$best eq "" || abs($f - $target) < abs([dict get $centres $best] - $target)} {
            set best $band
        }
    }
    return $best
}

# Least overlap of adjacent bands, in percent of the narrower band
#
# ranges is a dict of band to {f_fine0 f_fine1023}. Bands that were not run are
# skipped, so only bands one apart are compared.
proc dco::overlap_pct {ranges} {
    set worst ""
    foreach band [lsort -integer [dict keys $ranges]] {
        set next [expr {$band + 1}]
        if {![dict exists $ranges $next]} continue
        lassign [dict get $ranges $band] low high
        lassign [dict get $ranges $next] next_low next_high
        if {$high <= $low || $next_high <= $next_low} {
            error "dco: band $band or $next does not rise with the fine code"
        }
        set width [expr {min($high - $low, $next_high - $next_low)}]
        set overlap [expr {100.0 * ($high - $next_low) / $width}]
        if {$worst eq "" || $overlap < $worst} { set worst $overlap }
    }
    if {$worst eq ""} { error "dco: no two adjacent bands to compare" }
    return $worst
}

# Band whose fine range holds a frequency nearest mid-code, and the fine code
#
# Returns {band code}, with the code interpolated linearly from the two ends,
# or an empty list when no band holds the frequency.
proc dco::locate {ranges target} {
    variable fine_top
    variable fine_middle
    set best {}
    set best_distance ""
    dict for {band range} $ranges {
        lassign $range low high
        if {$target < $low || $target > $high} continue
        set code [expr {$fine_top * ($target - $low) / ($high - $low)}]
        set distance [expr {abs($code - $fine_middle)}]
        if {$best_distance eq "" || $distance < $best_distance} {
            set best [list $band $code]
            set best_distance $distance
        }
    }
    return $best
}

# Delay per cycle fitted to f_actual = f_ideal / (1 + Td f_ideal)
#
# pairs is a list of {f_actual f_ideal}. The relation is 1/f_actual =
# 1/f_ideal + Td, so the least-squares Td is the mean period difference.
proc dco::fit_td {pairs} {
    if {[llength $pairs] == 0} { error "dco: no frequencies to fit" }
    set differences {}
    foreach pair $pairs {
        lassign $pair actual ideal
        if {$actual <= 0 || $ideal <= 0} { error "dco: frequency $actual or $ideal is not positive" }
        lappend differences [expr {1.0 / $actual - 1.0 / $ideal}]
    }
    return [measure::mean $differences]
}

# Output switches of the fine cells: the binary bits from bit 0, then the
# unary cells. Each fine source always conducts and its switch pair steers it
# to IOUT or to VSS, so a cell's share of IOUT is the current of its output
# switch.
proc dco::fine_switches {} {
    variable binary_bits
    variable fine_top
    set names {}
    for {set k 0} {$k < $binary_bits} {incr k} { lappend names nfw$k }
    for {set cell 1} {$cell <= ($fine_top >> $binary_bits)} {incr cell} { lappend names nuw$cell }
    return $names
}

# Output current of every code from one seed's printed values
#
# Fails when a value is missing or when the cells do not add up to the
# output change from code 0 to 1023 within 1 %. The bias settles to a
# slightly different VBP in each operating point, and the band units move
# with it by up to about 0.5 % of the fine range.
proc dco::code_currents {values} {
    set names [list output_bottom output_top]
    foreach switch [fine_switches] { lappend names cell_$switch leak_$switch }
    foreach name $names {
        if {![dict exists $values $name]} { error "dco: $name was not printed" }
        if {![string is double -strict [dict get $values $name]]} { error "dco: $name is [dict get $values $name]" }
    }
    set bottom [dict get $values output_bottom]
    set top [dict get $values output_top]
    variable binary_bits
    set binary {}
    set unary {}
    foreach switch [fine_switches] {
        set step [expr {[dict get $values cell_$switch] - [dict get $values leak_$switch]}]
        if {[string match nfw* $switch]} { lappend binary $step } else { lappend unary $step }
    }
    set sum [expr {[tcl::mathop::+ {*}$binary] + [tcl::mathop::+ {*}$unary]}]
    set lsb [expr {($top - $bottom) / double($::dco::fine_top)}]
    if {$lsb <= 0} { error "dco: the fine range does not rise" }
    if {abs($sum - ($top - $bottom)) > 0.01 * ($top - $bottom)} {
        error "dco: the cells add up to [format %.4g $sum] A, not [format %.4g [expr {$top - $bottom}]] A"
    }
    set currents {}
    for {set code 0} {$code <= $::dco::fine_top} {incr code} {
        set current $bottom
        for {set k 0} {$k < $binary_bits} {incr k} {
            if {($code >> $k) & 1} { set current [expr {$current + [lindex $binary $k]}] }
        }
        for {set cell 1} {$cell <= ($code >> $binary_bits)} {incr cell} {
            set current [expr {$current + [lindex $unary [expr {$cell - 1}]]}]
        }
        lappend currents $current
    }
    return $currents
}

# Worst DNL over a range of codes, with the LSB from the end points
#
# currents is the list of output currents by code. Returns
# {low low_code high high_code lsb}, each DNL at the step into that code.
proc dco::range_dnl {currents lowest highest} {
    if {[llength $currents] != $::dco::fine_top + 1} { error "dco: [llength $currents] codes, not [expr {$::dco::fine_top + 1}]" }
    if {$lowest < 1 || $highest > $::dco::fine_top || $lowest > $highest} { error "dco: codes $lowest to $highest are out of range" }
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / double($::dco::fine_top)}]
    if {$lsb <= 0} { error "dco: the fine range does not rise" }
    set low ""
    set high ""
    for {set code $lowest} {$code <= $highest} {incr code} {
        set dnl [expr {([lindex $currents $code] - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
        if {$low eq "" || $dnl < $low} { set low $dnl; set low_code $code }
        if {$high eq "" || $dnl > $high} { set high $dnl; set high_code $code }
    }
    return [list $low $low_code $high $high_code $lsb]
}

# Fine code where a line through two measured codes meets the target
proc dco::crossing {code frequency other_code other_frequency target} {
    if {$other_frequency == $frequency} { error "dco: codes $code and $other_code give the same frequency" }
    if {($other_frequency - $frequency) * ($other_code - $code) < 0} {
        error "dco: the frequency falls from code $code to $other_code"
    }
    return [expr {$code + ($target - $frequency) * ($other_code - $code) / ($other_frequency - $frequency)}]
}

# Steps across a carry of the fine code, in LSB less one
#
# codes and frequencies run over consecutive codes; kdco is the mean step in
# Hz a code. Returns the list of DNL values, one per step.
proc dco::step_dnl {codes frequencies kdco} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $frequencies]} {
        error "dco: [llength $codes] codes and [llength $frequencies] frequencies give no steps"
    }
    if {![string is double -strict $kdco] || $kdco <= 0} { error "dco: Kdco '$kdco' is not a positive gain" }
    set steps {}
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] fa [lrange $frequencies 0 end-1] fb [lrange $frequencies 1 end] {
        if {$b != $a + 1} { error "dco: codes $a and $b are not consecutive" }
        foreach value [list $fa $fb] {
            if {![string is double -strict $value] || $value != $value} { error "dco: frequency '$value' is not a number" }
        }
        lappend steps [expr {($fb - $fa) / $kdco - 1.0}]
    }
    return $steps
}

# Codes either side of the unary carry nearest a code
proc dco::carry_codes {fine} {
    set carry [expr {64 * round($fine / 64.0)}]
    set carry [expr {max(64, min($carry, 960))}]
    return [list [expr {$carry - 2}] [expr {$carry - 1}] $carry [expr {$carry + 1}]]
}

# Runs of consecutive codes whose steps judge the running DCO near a code
#
# An on fine cell can add a fixed step of its own, so a step depends on how
# many trailing ones the code below it clears. The 16 steps up to the 16-code
# carry nearest the code take every pattern up to four trailing ones, and the
# steps across the nearest unary carry take six. Returns a list of runs, each
# a list of consecutive codes.
proc dco::judged_codes {fine} {
    if {![string is double -strict $fine] || $fine < 0 || $fine > $::dco::fine_top} {
        error "dco: code '$fine' is out of range"
    }
    set carry [expr {16 * round($fine / 16.0)}]
    set carry [expr {max(16, min($carry, $::dco::fine_top - 15))}]
    set run {}
    for {set code [expr {$carry - 16}]} {$code <= $carry} {incr code} { lappend run $code }
    return [list $run [carry_codes $fine]]
}

# Worst steps over several runs of consecutive codes
#
# frequencies is a dict of code to frequency in Hz, kdco the mean step in Hz a
# code. Returns {low low_code high high_code}, each DNL at the step into that
# code.
proc dco::runs_dnl {runs frequencies kdco} {
    set low ""
    set high ""
    foreach run $runs {
        set values {}
        foreach code $run {
            if {![dict exists $frequencies $code]} { error "dco: code $code was not measured" }
            lappend values [dict get $frequencies $code]
        }
        foreach dnl [step_dnl $run $values $kdco] code [lrange $run 1 end] {
            if {$low eq "" || $dnl < $low} { set low $dnl; set low_code $code }
            if {$high eq "" || $dnl > $high} { set high $dnl; set high_code $code }
        }
    }
    if {$low eq ""} { error "dco: no runs of codes to judge" }
    return [list $low $low_code $high $high_code]
}

# Table of measured frequencies, one "code frequency" line each, as a dict
#
# Lines that begin with # are skipped. Fails on a garbled line or a code
# given twice.
proc dco::read_frequencies {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set frequencies [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { error "dco: '$line' in $file is not a code and a frequency" }
        lassign $line code frequency
        if {![string is integer -strict $code] || $code < 0 || $code > $::dco::fine_top} {
            error "dco: code '$code' in $file is out of range"
        }
        if {![string is double -strict $frequency] || $frequency != $frequency || $frequency <= 0} {
            error "dco: frequency '$frequency' of code $code in $file is not a number"
        }
        if {[dict exists $frequencies $code]} { error "dco: code $code is given twice in $file" }
        dict set frequencies $code $frequency
    }
    if {[dict size $frequencies] == 0} { error "dco: $file holds no frequencies" }
    return $frequencies
}
