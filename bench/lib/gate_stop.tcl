# Output gate stopped by the DCO

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]

namespace eval gate_stop {
    variable cells {vref_bias idac dco_core dco_stop ddlc sync_flop dco outgate icg clkbuf gate_inv}
    variable codes {tt {12 462} ss {21 479} ff {6 478}}
    variable enable_at 20e-12
    variable edge 15e-12
    variable start_length 2.6e-9
    variable tail 1.0e-9
    variable coarse_count 8
    variable lead 60e-12
    variable coarse 50e-12
    variable settle 250e-12
}

proc gate_stop::ps {time} {
    return [format %.3fp [expr {$time * 1e12}]]
}

# Code nearest 3.0 GHz at a corner
proc gate_stop::code {corner} {
    variable codes
    set process [string range $corner 0 1]
    if {![dict exists $codes $process]} { error "gate_stop: no 3.0 GHz code for corner $corner" }
    return [dict get $codes $process]
}

# Bias, DCO and output gate, with GATE_EN high throughout
#
# dco_source is the PWL of the inverted DCO_EN. The code inputs and DCO_EN
# come through small inverters as in dco::deck, and GATE_EN through the
# logic's output inverter as in the gate sweep.
proc gate_stop::circuit {corner dco_source} {
    variable cells
    lassign [code $corner] band fine
    set lines [list [spice::header $corner] [spice::netlist_include $cells]]
    lappend lines "" "* Supply and static enables" "Vdd vdd 0 {vdd}" "VBIAS_EN BIAS_EN 0 {vdd}"
    lappend lines "Vgate gate_src 0 0" "Xgate_buf gate_src gate_en vdd 0 gate_inv"

    # Drive the code and DCO_EN from small inverters
    lappend lines "" "* Control inputs through small inverters"
    set inputs {}
    for {set k 4} {$k >= 0} {incr k -1} { lappend inputs BAND$k [expr {($band >> $k) & 1 ? 0 : "{vdd}"}] }
    for {set k 9} {$k >= 0} {incr k -1} { lappend inputs FINE$k [expr {($fine >> $k) & 1 ? 0 : "{vdd}"}] }
    lappend inputs DCO_EN $dco_source
    foreach {pin level} $inputs {
        lappend lines "V$pin ${pin}_in 0 $level"
        lappend lines "Ninv${pin}n $pin ${pin}_in 0 0 nmos_lvt l=20n nfin=1 nf=1"
        lappend lines "Ninv${pin}p $pin ${pin}_in vdd vdd pmos_lvt l=20n nfin=1 nf=1"
    }

    lappend lines "" "* Bias and oscillator"
    lappend lines "Xbias BIAS_EN vref vbp vdd 0 vref_bias"
    lappend lines "Xdco BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 DCO_EN vbp vref ck run vdd 0 dco"

    # Stand in for the divider input on CK
    lappend lines "" "* Divider input and route on CK"
    lappend lines "Cck ck 0 {3f*cap_factor}"
    lappend lines "Nloadn ck_load ck 0 0 nmos_lvt l=20n nfin=1 nf=1"
    lappend lines "Nloadp ck_load ck vdd vdd pmos_lvt l=20n nfin=1 nf=1"
    lappend lines "Cck_load ck_load 0 {0.5f*cap_factor}"

    lappend lines "" "* Output gate into the specified 50 fF"
    lappend lines "Xdut ck gate_en run ckout vdd 0 outgate" "Cload ckout 0 50f"
    return [join $lines \n]
}

# Start deck: DCO_EN rises early and the run ends with the gate open
proc gate_stop::start_deck {corner length} {
    variable enable_at
    variable edge
    set source "pwl(0 {vdd} [ps $enable_at] {vdd} [ps [expr {$enable_at + $edge}]] 0)"
    return [join [list "* DCO started into the output gate, $corner" [circuit $corner $source] \
        "" ".options method=trap @SETTINGS@" ".tran 1p [ps $length] 0 2p" \
        ".control" "@OPTRAN@" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata start.txt v(ck) v(ckout) v(xdco.s) v(run)" "wrnodev snapshot.ic" \
        "rusage tranpoints traniter" "echo analysis_done" ".endc" ".end"] \n]
}

# Phase deck: DCO_EN falls at one instant after the snapshot
#
# The step is held at 2 ps up to quiet and may grow to coarse after it, once
# CK is parked and nothing switches.
proc gate_stop::phase_deck {corner fall quiet} {
    variable edge
    variable tail
    variable coarse
    set source "pwl(0 0 [ps $fall] 0 [ps [expr {$fall + $edge}]] {vdd})"
    return [join [list "* DCO stopped with the output gate open, $corner" [circuit $corner $source] \
        ".include snapshot.ic" \
        "" "* Step bound" \
        ".model step_bound lawtick_step start=[format %.6g $quiet] tref0=0 tref=1 before=0 after=0 fine=2e-12 coarse=[format %.6g $coarse]" \
        "Nstep step_node step_bound" \
        "" ".options method=trap @SETTINGS@" ".tran 1p [ps [expr {$fall + $edge + $tail}]] 0 [ps $coarse]" \
        ".control" "@OPTRAN@" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata phase.txt v(ck) v(ckout) v(xdco.s) v(run) v(dco_en)" \
        "rusage tranpoints traniter" "echo analysis_done" ".endc" ".end"] \n]
}

# Run a deck with each operating-point setting of the DCO decks in turn
proc gate_stop::run_deck {dir name script {osdi {}}} {
    set failures {}
    foreach setting $::dco::settings {
        set deck [file join $dir $name]
        set handle [open $deck w]
        puts $handle [string map [list @SETTINGS@ $setting @OPTRAN@ [dco::optran_off $setting]] [uplevel 1 $script]]
        close $handle
        if {![catch {spice::run $dir $deck "" $osdi} log]} { return $log }
        lappend failures "$setting: $log"
    }
    error "gate_stop: $name failed with every setting: [join $failures {; }]"
}

# Time from the last S rise to the CK rise after it
proc gate_stop::window {ck s} {
    foreach {name edges} [list CK $ck S $s] {
        if {[llength $edges] < 2} { error "gate_stop: fewer than two $name rises in the start run" }
        measure::check_order $edges "$name rises"
    }
    set period [expr {[lindex $ck end] - [lindex $ck end-1]}]
    set s_last [lindex $s end]
    set ck_next [lindex $ck [measure::edge_index $ck $s_last]]
    if {$ck_next eq ""} { set ck_next [expr {[lindex $ck end] + $period}] }
    set window [expr {$ck_next - $s_last}]
    if {$window <= 0 || $window >= 0.5 * $period} {
        error "gate_stop: S rises [ps $window] before CK, outside half a period"
    }
    return $window
}

# Instants at which DCO_EN falls, after the start run's snapshot
#
# ck and s are the rising edges of CK and S in the start run and snapshot the
# time at which it ended. The edges go on at the last period. The coarse
# phases step over one whole period from lead after the snapshot, and the fine
# ones in steps of step from the first S rise after lead up to the CK rise
# after it. Returns a list of {kind time}, coarse phases first.
proc gate_stop::plan {ck s snapshot step {count ""} {lead ""}} {
    if {$count eq ""} { set count $::gate_stop::coarse_count }
    if {$lead eq ""} { set lead $::gate_stop::lead }
    set window [window $ck $s]
    foreach {name value} [list snapshot $snapshot step $step lead $lead] {
        if {![string is double -strict $value] || $value <= 0} { error "gate_stop: $name '$value' is not a positive time" }
    }
    if {![string is integer -strict $count] || $count < 0} { error "gate_stop: coarse count '$count' is not a count" }
    if {[lindex $ck end] > $snapshot || [lindex $s end] > $snapshot} { error "gate_stop: an edge lies after the snapshot" }
    set period [expr {[lindex $ck end] - [lindex $ck end-1]}]
    if {$step >= $period} { error "gate_stop: step [ps $step] is not shorter than the period [ps $period]" }

    # Coarse phases over one period
    set falls {}
    set first [expr {$snapshot + $lead}]
    for {set index 0} {$index < $count} {incr index} {
        lappend falls [list coarse [expr {$lead + $index * $period / $count}]]
    }

    # Fine phases from S rising to CK rising
    set s_rise [lindex $s end]
    while {$s_rise < $first} { set s_rise [expr {$s_rise + $period}] }
    set steps [expr {int(ceil($window / $step - 1e-6))}]
    for {set index 0} {$index <= $steps} {incr index} {
        lappend falls [list fine [expr {$s_rise - $snapshot + $index * $step}]]
    }
    return $falls
}

# Whole CKOUT high pulse of a run, the median of its high pulses
proc gate_stop::whole_pulse {time ckout vdd} {
    set half [expr {$vdd / 2.0}]
    set rises [measure::crossings $time $ckout $half rise]
    set falls [measure::crossings $time $ckout $half fall]
    set widths {}
    foreach rise $rises {
        set index [measure::edge_index $falls $rise]
        if {$index < [llength $falls]} { lappend widths [expr {[lindex $falls $index] - $rise}] }
    }
    if {[llength $widths] == 0} { error "gate_stop: no whole CKOUT pulse" }
    set widths [lsort -real $widths]
    return [lindex $widths [expr {[llength $widths] / 2}]]
}

# Judge CKOUT around a stop
#
# CKOUT is judged from its first low sample (under VDD/10) after from. A high
# pulse counts as a runt if it is shorter than whole by more than tolerance, and
# so does a rise that no fall follows. After the fall of DCO_EN at stop, glitch
# is the highest CKOUT level outside the high pulses, from settle after each
# falling crossing of VDD/2 to settle before the next rising one, or to the end
# after the last pulse.
# Returns a dict: runts, glitch in V, pulses (high pulses that begin after
# stop), shortest (shortest high pulse that ends after stop, or "" if none) and
# last (end of the last pulse, or stop if none).
proc gate_stop::judge {time ckout vdd from stop whole tolerance {settle 30e-12}} {
    if {[llength $time] != [llength $ckout]} {
        error "gate_stop: [llength $time] times against [llength $ckout] CKOUT samples"
    }
    if {[llength $time] < 2} { error "gate_stop: no waveform" }
    foreach t $time v $ckout {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "gate_stop: sample '$t $v' is not a number"
        }
    }
    foreach {name value} [list vdd $vdd whole $whole tolerance $tolerance settle $settle] {
        if {![string is double -strict $value] || $value <= 0} { error "gate_stop: $name '$value' is not positive" }
    }
    if {$tolerance >= $whole} { error "gate_stop: tolerance is not less than the whole pulse" }
    if {$stop < $from || $stop > [lindex $time end]} { error "gate_stop: the stop lies outside the judged span" }
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd / 10.0}]

    # Start at a low sample
    set first ""
    for {set index 0} {$index < [llength $time]} {incr index} {
        if {[lindex $time $index] >= $from && [lindex $ckout $index] < $low} { set first $index; break }
    }
    if {$first eq ""} { error "gate_stop: CKOUT is never low after [ps $from]" }
    set begin [lindex $time $first]
    set time [lrange $time $first end]
    set ckout [lrange $ckout $first end]

    # Pair each rise with the next fall
    set rises [measure::crossings $time $ckout $half rise]
    set falls [measure::crossings $time $ckout $half fall]
    set runts 0
    set pulses 0
    set shortest ""
    set last $stop
    set stretches {}
    set previous_fall $begin
    foreach rise $rises {
        set index [measure::edge_index $falls $rise]
        if {$index >= [llength $falls]} {
            incr runts
            set last [lindex $time end]
            set previous_fall ""
            break
        }
        set fall [lindex $falls $index]
        set width [expr {$fall - $rise}]
        if {$width < $whole - $tolerance} { incr runts }
        if {$rise > $stop} { incr pulses }
        if {$fall > $stop} {
            if {$shortest eq "" || $width < $shortest} { set shortest $width }
            set last $fall
        }
        lappend stretches [list $previous_fall $rise]
        set previous_fall $fall
    }
    if {$previous_fall ne ""} { lappend stretches [list $previous_fall ""] }
    if {[llength $falls] > [llength $rises]} { incr runts [expr {[llength $falls] - [llength $rises]}] }

    # Highest level in each low stretch after the stop, clear of the edges
    set glitch 0.0
    foreach stretch $stretches {
        lassign $stretch opens closes
        set from_time [expr {max($opens + $settle, $stop)}]
        set to_time [expr {$closes eq "" ? [lindex $time end] : $closes - $settle}]
        foreach t $time v $ckout {
            if {$t > $to_time} break
            if {$t >= $from_time && $v > $glitch} { set glitch $v }
        }
    }
    return [dict create runts $runts glitch $glitch pulses $pulses shortest $shortest last $last]
}

# Start run and its edges
#
# The run is made again once, a period longer, if the gate has not passed a
# whole pulse by its end. Returns a dict: snapshot (end of the run), ck and s
# (rising edges), whole (CKOUT high pulse) and period.
proc gate_stop::start {dir corner} {
    variable start_length
    set vdd [spice::vdd $corner]
    set half [expr {$vdd / 2.0}]
    set length $start_length
    foreach attempt {1 2} {
        file delete -force [file join $dir snapshot.ic]
        dco::run_deck $dir start.sp {start_deck $corner $length}
        if {![file exists [file join $dir snapshot.ic]]} { error "gate_stop: the start run wrote no snapshot" }
        set data [measure::read_wrdata [file join $dir start.txt] {ck ckout s run}]
        set time [dict get $data time]
        set ck [measure::crossings $time [dict get $data ck] $half rise]
        set s [measure::crossings $time [dict get $data s] $half rise]
        if {[llength $ck] < 4} { error "gate_stop: the DCO gave [llength $ck] CK rises in its start run" }
        if {![catch {whole_pulse $time [dict get $data ckout] $vdd} whole]} break
        if {$attempt == 2} { error "gate_stop: the gate passed no whole pulse in the start run" }
        set length [expr {$length + [lindex $ck end] - [lindex $ck end-1]}]
    }
    set period [expr {[lindex $ck end] - [lindex $ck end-1]}]
    return [dict create snapshot [lindex $time end] ck $ck s $s whole $whole period $period]
}

# Figures of one phase run from its waveform file
#
# base is the start run's dict, whose S rises, moved to the snapshot, give
# the lead of a fall that comes before the phase run's first S rise. Fails
# if DCO_EN does not fall once, if RUN does not fall once after a CK fall,
# if CK rises after RUN falls or if CK is not parked low at the end. Returns
# the dict of judge, with fall (DCO_EN at the DCO), lead (after the last S
# rise), ck_after (CK rises after the fall) and parked (CK's last fall to
# RUN's fall).
proc gate_stop::phase_figures {path vdd base tolerance} {
    set half [expr {$vdd / 2.0}]
    set data [measure::read_wrdata $path {ck ckout s run dco_en}]
    set time [dict get $data time]
    set dco_fall [measure::crossings $time [dict get $data dco_en] $half fall]
    if {[llength $dco_fall] != 1} { error "gate_stop: DCO_EN fell [llength $dco_fall] times in $path" }
    set dco_fall [lindex $dco_fall 0]
    set ck_rise [measure::crossings $time [dict get $data ck] $half rise]
    set ck_fall [measure::crossings $time [dict get $data ck] $half fall]
    set s_rise [measure::crossings $time [dict get $data s] $half rise]
    set s_rise [concat [lmap t [dict get $base s] { expr {$t - [dict get $base snapshot]} }] $s_rise]
    set s_before [lmap t $s_rise { expr {$t <= $dco_fall ? $t : [continue]} }]
    if {[llength $s_before] == 0} { error "gate_stop: no S rise before DCO_EN fell in $path" }

    # Fail a DCO that runs on or parks CK high
    set run_fall [measure::crossings $time [dict get $data run] $half fall]
    if {[llength $run_fall] != 1} { error "gate_stop: RUN fell [llength $run_fall] times in $path" }
    set run_fall [lindex $run_fall 0]
    set ck_last [lindex [lmap t $ck_fall { expr {$t <= $run_fall ? $t : [continue]} }] end]
    if {$ck_last eq ""} { error "gate_stop: RUN fell before any CK fall in $path" }
    if {[measure::count_between $ck_rise $run_fall [lindex $time end]] > 0} { error "gate_stop: CK rose after RUN fell in $path" }
    if {[lindex [dict get $data ck] end] > 0.1 * $vdd} { error "gate_stop: CK did not park low in $path" }

    set result [judge $time [dict get $data ckout] $vdd 0 $dco_fall [dict get $base whole] $tolerance]
    dict set result fall $dco_fall
    dict set result lead [expr {$dco_fall - [lindex $s_before end]}]
    dict set result ck_after [measure::count_between $ck_rise $dco_fall [lindex $time end]]
    dict set result parked [expr {$run_fall - $ck_last}]
    dict set result run_fall $run_fall
    return $result
}

# Run every phase and judge it
#
# The first deck finds the delay of DCO_EN's inverter, and the later ones
# place its source edge so that DCO_EN crosses VDD/2 at the planned instant.
# Returns a dict of the start run's figures and a list of phases, each a dict:
# kind, fall (DCO_EN at the DCO, from the snapshot), lead (after the last S
# rise), runts, glitch, pulses, shortest, ck_after (CK rises after the fall),
# parked (CK's fall to RUN's fall) and cpu.
proc gate_stop::run {dir corner step osdi {count ""} {tolerance 3e-12}} {
    variable edge
    variable settle
    set vdd [spice::vdd $corner]
    set half [expr {$vdd / 2.0}]
    file mkdir $dir
    set base [start $dir $corner]
    set falls [plan [dict get $base ck] [dict get $base s] [dict get $base snapshot] $step $count]

    set delay 10e-12
    set phases {}
    set index 0
    foreach planned $falls {
        lassign $planned kind target
        set run [file join $dir phase$index]
        file mkdir $run
        file copy -force [file join $dir snapshot.ic] $run
        set source [expr {$target - $delay - $edge / 2}]
        set quiet [expr {$target + [dict get $base period] + $settle}]
        set cpu [spice::child_cpu]
        run_deck $run phase.sp {phase_deck $corner $source $quiet} $osdi
        set cpu [expr {[spice::child_cpu] - $cpu}]

        set result [phase_figures [file join $run phase.txt] $vdd $base $tolerance]
        if {$index == 0} { set delay [expr {[dict get $result fall] - $source - $edge / 2}] }
        if {[dict get $result run_fall] > $quiet - 100e-12} {
            error "gate_stop: RUN fell [ps [expr {$quiet - [dict get $result run_fall]}]] before the step could grow in phase $index"
        }
        dict set result kind $kind
        dict set result cpu $cpu
        lappend phases $result
        puts [format "gate_stop: %s, %s phase %d, DCO_EN fell %.1f ps after S rose, %d CK rises after it, %d runts, glitch %.1f mV, %.1f s of CPU" \
            $corner $kind $index [expr {1e12 * [dict get $result lead]}] [dict get $result ck_after] \
            [dict get $result runts] [expr {1e3 * [dict get $result glitch]}] $cpu]
        incr index
    }
    return [dict merge $base [dict create phases $phases]]
}
