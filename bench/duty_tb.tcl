#!/usr/bin/env tclsh
# Output duty cycle under mismatch

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib duty.tcl]
source [file join [file dirname [info script]] lib op.tcl]

# Try the 1 GOhm shunt first: at ff the 10 GOhm one leaves the operating
# points of this deck to fail slowly through every code before the next try
set dco::settings {{rshunt=1e9 gminsteps=0} {rshunt=1e9} {rshunt=1e10 gminsteps=0} {rshunt=1e10}}

# Run a deck that has no nodeset with source stepping from the start, since
# Newton's method from no guess fails on these decks at every code after 100
# iterations
#
# Where the first setting fails, as at -40 C and 0.665 V, the deck starts
# again from its own circuit solved with low shunts, which converges there
# and costs about 2 s, where each further failed setting costs about 11 s.
# The other settings remain for a deck whose rough solution fails.
proc run_unguessed {run name script} {
    set all_settings $dco::settings
    set dco::settings [list "[lindex $all_settings 0] noopiter"]
    set status [catch {uplevel 1 [list dco::run_deck $run $name $script]} result]
    set dco::settings $all_settings
    if {!$status} { return $result }

    puts "duty_tb: $name found no operating point with its first setting, so it starts from the solution with low shunts"
    set saved $::nodeset
    set status [catch {
        set ::nodeset [op::rough_nodeset [file join $run rough] [uplevel 1 $script]]
        set dco::seeded 1
        uplevel 1 [list dco::run_deck $run $name $script]
    } result]
    set dco::seeded 0
    set ::nodeset $saved
    if {!$status} { return $result }

    puts "duty_tb: $name: $result"
    set dco::settings [lrange $all_settings 1 end]
    set status [catch {uplevel 1 [list dco::run_deck $run $name $script]} result]
    set dco::settings $all_settings
    return -code $status $result
}

# Arguments: -nominal for the nominal runs alone, then the corner, then
# optionally the cells whose devices draw mismatch
set nominal_only [expr {[lindex $argv 0] eq "-nominal"}]
if {$nominal_only} { set argv [lrange $argv 1 end]; incr argc -1 }
set corner [expr {$argc > 0 ? [lindex $argv 0] : [spice::corner_name tt]}]
set mismatch_cells [expr {$argc > 1 ? [lrange $argv 1 end] : "all"}]
set vdd [spice::vdd $corner]
set dir [spice::run_dir [expr {$nominal_only ? "duty_nominal" : $mismatch_cells eq "all" ? "duty" : "duty_[join $mismatch_cells _]"}] $corner]

set cells {vref_bias idac dco_core dco_stop ddlc dco sync_flop icg clkbuf outgate
    divider tspc_flop gate_inv gate_inv_x4 gate_nor2 gate_oai21 gate_mux2 gate_latch gate_decode}
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32}
set targets {3.0e9 1.5e9}
set periods 1
set enable_at 4e-12
set nodeset {}

# The band units lose current as the cascode's source rises with the total
# current, so a code draws a little less than the sum of its bits' currents
# measured alone. The nominal run at each target measures the ratio
# (compression).
#
# The nominal runs start from a guess of 1/f = a / I + b and of the
# compression. For the seeds the guess is the DCO bench's relation at tt
# with no compression. Every seed's code follows from the fit of these
# runs, and a seed whose current lies between two bands' mid-codes goes to
# the other band when the fit moves, which moves its duty by up to 0.07 %.
# The nominal runs alone start from the fits of the nominal runs in CI at
# commit 87ff660, so that they land on their targets at once, with those of
# tt at any other corner.
set relation {3.44e-14 43e-12}
set compression {3.0e9 1.0 1.5e9 1.0}
#
# Each start is kept under its models, temperature, supply and res_factor,
# so that a row judged at another temperature or supply starts near its own
# target. The one of ss at -40 C comes from the nominal runs at commit
# 2e45b07 (bench/duty_tb.tcl -nominal ss_cold), and the other ones at 0.665 V
# from those of `signoff sim signoff/lawtick.toml duty_nominal` at fb54576
# and, for tt at -40 C, at dffd5f9.
set start_guesses {
    {tt 25 0.700 1.00} {3.292e-14 66.2e-12 {3.0e9 0.9931 1.5e9 1.0012}}
    {ss 125 0.665 1.15} {3.537e-14 71.4e-12 {3.0e9 0.9897 1.5e9 0.9992}}
    {ff -40 0.735 0.85} {3.106e-14 55.8e-12 {3.0e9 0.9970 1.5e9 1.0027}}
    {ss -40 0.665 1.15} {3.372e-14 80.3e-12 {3.0e9 0.9938 1.5e9 0.9997}}
    {tt -40 0.665 1.00} {3.083e-14 69.6e-12 {3.0e9 0.9917 1.5e9 1.0010}}
    {tt 125 0.665 1.00} {3.242e-14 60.4e-12 {3.0e9 0.9843 1.5e9 1.0015}}
    {ff -40 0.665 0.85} {2.807e-14 60.7e-12 {3.0e9 0.9954 1.5e9 1.0011}}
    {ff 125 0.665 0.85} {3.000e-14 46.9e-12 {3.0e9 0.9933 1.5e9 1.0014}}
}

# Models, temperature, supply and res_factor of this run
proc conditions {corner} {
    global env
    if {[info exists env(SIGNOFF_PROCESS)] && [info exists env(SIGNOFF_TEMP)]} {
        set process $env(SIGNOFF_PROCESS)
        set temp $env(SIGNOFF_TEMP)
    } else {
        set process [dict get [spice::corners] $corner process]
        set temp [dict get [spice::corners] $corner temp]
    }
    return [list $process [format %g $temp] [format %.3f [spice::vdd $corner]] [format %.2f [spice::param res_factor $corner]]]
}

# Size the first runs' stop times for a clock this share of its target: the
# DCO bench's relation leaves them up to 11 % slow at ss
set first_slow 0.85
if {$nominal_only} {
    set first_slow 0.97
    set key [conditions $corner]
    if {![dict exists $start_guesses $key]} { set key {tt 25 0.700 1.00} }
    lassign [dict get $start_guesses $key] a b compression
    set relation [list $a $b]
}

# The nominal runs alone keep a first run this close to its target, in percent
set kept_error_pct 1.5

proc fail {message} {
    puts stderr "duty_tb: $message"
    exit 1
}

proc ps {time} {
    return [format %.2fp [expr {$time * 1e12}]]
}

# Netlists, with mismatch kept only in the chosen cells
#
# For a study of one block at a time, the other cells' netlists are copied
# with their threshold draws multiplied by 0, so the draws stay in the same
# order and each seed keeps its offsets in the chosen cells.
proc netlists {} {
    global cells mismatch_cells dir env
    if {$mismatch_cells eq "all"} { return [spice::netlist_include $cells] }
    if {[info exists env(SIGNOFF_NETLIST)]} { fail "a study of chosen cells runs outside sign-off" }
    set lines {}
    foreach line [split [spice::netlist_include $cells] \n] {
        set file [lindex $line 1]
        set name [file rootname [file tail $file]]
        if {$name in $mismatch_cells || [file dirname $file] ne [file join $spice::root build cells]} {
            lappend lines $line
            continue
        }
        set handle [open $file]
        set text [read $handle]
        close $handle
        set copy [file join $dir nominal_$name.sp]
        set handle [open $copy w]
        puts $handle [string map [list "\{ vt_mismatch *" "\{ 0 *"] $text]
        close $handle
        lappend lines ".include $copy"
    }
    return [join $lines \n]
}

# Code inputs as source levels: the sources drive inverters, so 0 V sets a bit
proc code_sources {band fine} {
    set levels {}
    for {set k 4} {$k >= 0} {incr k -1} { lappend levels BAND$k [expr {($band >> $k) & 1 ? 0 : "{vdd}"}] }
    for {set k 9} {$k >= 0} {incr k -1} { lappend levels FINE$k [expr {($fine >> $k) & 1 ? 0 : "{vdd}"}] }
    return $levels
}

# Deck of bias, DCO, divider and output gate at one code
#
# The output gate's flops start set through initial conditions on their
# master and output nodes, with the gate's own enable held high, so the gate
# is open from the first CK pulse whatever level CK starts at. The gate bench
# covers the opening sequence, which would take seven CK periods here. The
# divider runs at N = 12 as CK's other load.
#
# Each instance draws its threshold offsets from the seed in netlist order,
# so bias and DCO come first: a deck without the divider and gate (loads 0)
# then gives the same offsets in bias and DCO.
proc deck {seed band fine control {loads 1}} {
    global corner vdd
    set lines [list "* Duty at CKOUT, seed $seed, band $band, fine $fine"]
    if {$seed ne "nominal"} { lappend lines ".option seed=$seed" }
    lappend lines [spice::header $corner] [netlists] \
        ".param vt_mismatch=[expr {$seed eq "nominal" ? 0 : 1}]"
    lappend lines "" "* Supply and static enables" "Vdd vdd 0 {vdd}" "VBIAS_EN BIAS_EN 0 {vdd}"

    # Drive every control input from a small inverter
    lappend lines "" "* Control inputs through small inverters"
    set inputs [code_sources $band $fine]
    if {$loads} {
        lappend inputs DIV_N3 0 DIV_N2 0 DIV_N1 {{vdd}} DIV_N0 {{vdd}} DIV_RSTB 0 GATE_EN 0 GATE_DCO_EN 0
    }
    foreach {pin level} $inputs {
        lappend lines "V$pin ${pin}_in 0 $level"
        lappend lines "Ninv${pin}n $pin ${pin}_in 0 0 nmos_lvt l=20n nfin=1 nf=1"
        lappend lines "Ninv${pin}p $pin ${pin}_in vdd vdd pmos_lvt l=20n nfin=1 nf=1"
    }
    set rise [expr {$::enable_at + 20e-12}]
    lappend lines "VDCO_EN DCO_EN_in 0 pwl(0 {vdd} [ps $::enable_at] {vdd} [ps $rise] 0)"
    lappend lines "NinvDCO_ENn DCO_EN DCO_EN_in 0 0 nmos_lvt l=20n nfin=1 nf=1"
    lappend lines "NinvDCO_ENp DCO_EN DCO_EN_in vdd vdd pmos_lvt l=20n nfin=1 nf=1"

    lappend lines "" "* Bias and oscillator"
    lappend lines "Xbias BIAS_EN vref vbp vdd 0 vref_bias"
    lappend lines "Xdco BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 DCO_EN vbp vref ck run vdd 0 dco"
    if {$loads} {
        lappend lines "" "* Divider and output gate into the specified 50 fF"
        lappend lines "Xdivider ck DIV_N3 DIV_N2 DIV_N1 DIV_N0 DIV_RSTB div vdd 0 divider"
        lappend lines "Xgate ck GATE_EN GATE_DCO_EN ckout vdd 0 outgate"
        lappend lines "Cload ckout 0 50f"
        set conditions {}
        foreach flop {hold1 hold2 hold3 hold4 sync1 sync2} output {hold1 hold2 hold3 ready enable1 enable2} {
            lappend conditions "v(xgate.x$flop.m)=$vdd" "v(xgate.$output)=$vdd"
        }
        lappend lines ".ic [join $conditions]"
    }
    foreach line $::nodeset { lappend lines $line }

    # Turn the transient operating point off, because it never converged
    # these decks and ground for minutes before the next setting was tried
    set control [linsert $control [expr {[lsearch -exact $control .control] + 1}] @OPTRAN@]
    lappend lines "" ".options method=trap @SETTINGS@" {*}$control ".end"
    return [join $lines \n]
}

# Codes of the currents decks: the base, each band bit alone, and the whole
# fine range
set current_codes {base 0 0 band0 1 0 band1 2 0 band2 4 0 band3 8 0 band4 16 0 fine 0 1023}

# Operating points with DCO_EN low at every code of current_codes, each
# altered in turn from the one before. With DCO_EN low the charging current
# flows into C1's reset switch, and the cascode's current is that of the DAC
# at the code. With tables, each solution is also written to op_NAME.txt.
proc current_control {{tables 0}} {
    global vdd current_codes
    set lines {.control}
    if {$tables} { lappend lines "set wr_vecnames" }
    foreach {name band fine} $current_codes {
        if {$name ne "base"} {
            foreach {pin level} [code_sources $band $fine] {
                lappend lines "alter v$pin [string map [list {{vdd}} $vdd] $level]"
            }
        }
        lappend lines op "let current_$name = @n.xdco.xcore.ncas\[ids\]" "print current_$name"
        if {$tables} { lappend lines "wrdata op_$name.txt all" }
    }
    lappend lines "echo analysis_done" ".endc"
    return $lines
}

# Currents of one seed, one deck a code, each from the nominal solution at
# its code
#
# An operating point after alter starts again without a guess and falls back
# to source stepping, which finds no solution for some seeds, most of them at
# ff. A deck that starts beside its own solution converges without stepping.
proc seed_currents {run seed} {
    global current_codes current_nodesets
    set logs {}
    foreach {name band fine} $current_codes {
        set ::nodeset [dict get $current_nodesets $name]
        set control [list .control op "let current_$name = @n.xdco.xcore.ncas\[ids\]" "print current_$name" \
            "echo analysis_done" .endc]
        append logs [dco::run_deck $run currents_$name.sp {deck $seed $band $fine $control 0}] \n
    }
    set ::nodeset {}
    return [currents $logs]
}

# Nominal currents of every code, one deck a code, each from its own
# solution with low shunts
#
# At -40 C and 0.665 V the altered operating points of the currents deck fail
# with every setting and even from the rough solution at the base code,
# because each starts again without a guess. The rough tables stand in for the nominal ones that the
# seeds take their nodesets from.
proc rough_currents {run} {
    global current_codes current_nodesets
    puts "duty_tb: nominal currents: one deck a code, each from its solution with low shunts"
    set current_nodesets [dict create]
    foreach {name band fine} $current_codes {
        set ::nodeset {}
        set folder [file join $run rough_$name]
        set text [deck nominal $band $fine [list .control op "echo analysis_done" .endc] 0]
        dict set current_nodesets $name [op::rough_nodeset $folder $text]
        file copy -force [file join $folder rough_op.txt] [file join $run op_$name.txt]
    }
    return [seed_currents $run nominal]
}

# Charging current of every code of one deck, as base, band bits and the
# fine range, from the printed operating points
proc currents {log} {
    set values [spice::values $log]
    set currents {}
    foreach name {base band0 band1 band2 band3 band4 fine} {
        if {![dict exists $values current_$name]} { error "current_$name was not printed" }
        # ngspice gives a PMOS drain current as negative
        dict set currents $name [expr {-[dict get $values current_$name]}]
    }
    if {[dict get $currents base] <= 0} { error "no charging current at the base code" }
    foreach name {band0 band1 band2 band3 band4 fine} {
        if {[dict get $currents $name] <= [dict get $currents base]} { error "$name adds no current" }
    }
    return $currents
}

proc code_current {currents band fine} {
    set base [dict get $currents base]
    set current $base
    for {set k 0} {$k < 5} {incr k} {
        if {($band >> $k) & 1} { set current [expr {$current + [dict get $currents band$k] - $base}] }
    }
    return [expr {$current + $fine / 1023.0 * ([dict get $currents fine] - $base)}]
}

# Band nearest mid-code for a current, then the fine code for it
proc code_for {currents current} {
    set best ""
    for {set band 0} {$band < 32} {incr band} {
        set distance [expr {abs([code_current $currents $band 512] - $current)}]
        if {$best eq "" || $distance < $best_distance} { set best $band; set best_distance $distance }
    }
    set lsb [expr {([dict get $currents fine] - [dict get $currents base]) / 1023.0}]
    set fine [expr {round(512 + ($current - [code_current $currents $best 512]) / $lsb)}]
    return [list $best [expr {max(0, min(1023, $fine))}]]
}

# Current for a frequency from 1/f = a / I + b
proc current_for {frequency} {
    lassign $::relation a b
    set time [expr {1.0 / $frequency - $b}]
    if {$time <= 0} { fail "the relation leaves no ramp time at [format %.2f [expr {$frequency / 1e9}]] GHz" }
    return [expr {$a / $time}]
}

# Node voltages of the nominal operating point at one code, as .nodeset lines
#
# With mismatch at ss the divider's and gate's flops leave the operating point
# without a solution from gmin or source stepping in some seeds. The nominal
# solution at the same code is close to every seed's and lets it converge.
# It is taken without the divider and gate, whose source stepping costs more
# than twice as much with them. Their nodes come from the nominal solution
# with loads at the base code (load_voltages), because they do not depend on
# the code while DCO_EN is low.
proc nominal_nodeset {run band fine} {
    global load_voltages
    file mkdir $run
    set ::nodeset {}
    run_unguessed $run op.sp {deck nominal $band $fine [list .control op "set wr_vecnames" "wrdata op.txt all" "echo analysis_done" .endc] 0}
    return [op::nodeset_lines [dict merge $load_voltages [op::table [file join $run op.txt]]]]
}

# Transient of one code up to a stop time
proc tran_control {stop} {
    return [list ".tran 1p [ps $stop] 0 2p" .control "save all @n.xdco.xcore.ncas\[ids\]" run \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata duty.txt v(ck) v(ckout) @n.xdco.xcore.ncas\[ids\]" "echo analysis_done" ".endc"]
}

# Run one code and measure CK and CKOUT over whole periods from the first
# CK edge
#
# Over the 32 seeds at tt, ss and ff, CKOUT's last needed edge comes at most
# 47 ps and 1.66 target periods after DCO_EN (seed 28 at both targets). The
# run stops 50 ps and 1.66 periods at slow times the target frequency after
# DCO_EN, and a run that ends short is made again once, a period longer.
# Returns a dict: CKOUT duty, CK duty, CK frequency and the charging current
# at the operating point.
proc measure_run {run seed band fine frequency {slow 0.97}} {
    global vdd periods enable_at
    file mkdir $run
    set stop [expr {$enable_at + 50e-12 + ($periods + 0.66) / ($slow * $frequency)}]
    set ::nodeset {}
    if {$seed ne "nominal"} { set ::nodeset [nominal_nodeset [file join $run op] $band $fine] }
    foreach attempt {1 2} {
        if {$seed eq "nominal"} {
            run_unguessed $run duty.sp {deck $seed $band $fine [tran_control $stop]}
        } else {
            dco::run_deck $run duty.sp {deck $seed $band $fine [tran_control $stop]}
        }
        set data [measure::read_wrdata [file join $run duty.txt] {ck ckout current}]
        set time [dict get $data time]
        if {![catch {
            lassign [duty::measure $time [dict get $data ck] $vdd 0 $periods] ck_duty measured
            lassign [duty::measure $time [dict get $data ckout] $vdd 0 $periods] duty
        } message]} break
        if {$attempt == 2 || ![string match "*whole periods*" $message]} { error $message }
        set stop [expr {$stop + 1.0 / $frequency}]
    }
    set current [expr {-[lindex [dict get $data current] 0]}]
    if {$current <= 0} { error "no charging current at the operating point" }
    return [dict create duty $duty ck_duty $ck_duty frequency $measured current $current]
}

puts "duty_tb: corner $corner, [expr {$nominal_only ? "nominal runs" : "[llength $seeds] seeds"}], [join [lmap f $targets { format "%.1f GHz" [expr {$f / 1e9}] }] { and }], mismatch in $mismatch_cells, run folder $dir"
set began [clock milliseconds]

# Fit the relation on nominal runs near each target
if {[catch {
    set run [file join $dir nominal]
    file mkdir $run
    # Give the currents deck one setting: its altered operating points fail
    # from any start where the first one does
    set all_settings $dco::settings
    set dco::settings [list "[lindex $all_settings 0] noopiter"]
    set status [catch {dco::run_deck $run currents.sp {deck nominal 0 0 [current_control [expr {!$nominal_only}]] 0}} log]
    set dco::settings $all_settings
    if {$status} {
        puts "duty_tb: nominal currents: $log"
        set nominal_currents [rough_currents $run]
    } else {
        set nominal_currents [currents $log]
    }
    set pairs {}
    foreach frequency $targets {
        lassign [code_for $nominal_currents [expr {[current_for $frequency] / [dict get $compression $frequency]}]] band fine
        set folder [file join $run [expr {round($frequency / 1e8)}]]
        set result [measure_run $folder nominal $band $fine $frequency $first_slow]

        dict set first_runs $frequency [list $band $fine $result]
        lappend pairs [list [dict get $result frequency] [dict get $result current]]
        lappend nominal_duties [dict get $result duty]
        dict set compression $frequency [expr {[dict get $result current] / [code_current $nominal_currents $band $fine]}]
        puts [format "duty_tb: nominal, band %d fine %d: %.3f GHz, CK duty %.2f %%, CKOUT duty %.2f %%" \
            $band $fine [expr {[dict get $result frequency] / 1e9}] [dict get $result ck_duty] [dict get $result duty]]
    }
    lassign $pairs first second
    lassign $first f1 i1
    lassign $second f2 i2
    set a [expr {(1.0 / $f1 - 1.0 / $f2) / (1.0 / $i1 - 1.0 / $i2)}]
    set b [expr {1.0 / $f1 - $a / $i1}]
    if {$a <= 0 || $b < 0 || $b > 200e-12} { error "relation fit gave a = $a, b = $b" }
    set relation [list $a $b]
    puts [format "duty_tb: 1/f = %.4g / I + %.1f ps" $a [expr {$b * 1e12}]]
    dict for {frequency ratio} $compression {
        puts [format "duty_tb: at %.1f GHz the code draws %.2f %% of the sum of its bits" [expr {$frequency / 1e9}] [expr {100 * $ratio}]]
    }
} message]} { fail "nominal: $message" }

# The nominal runs alone: the systematic duty, without mismatch
#
# A first run more than kept_error_pct from its target, as at a corner whose
# starting relation has drifted from the design, is run again at the code
# that the fitted relation gives, and that run is the one reported.
if {$nominal_only} {
    set nominal_duties {}
    set errors {}
    foreach frequency $targets {
        lassign [dict get $first_runs $frequency] band fine result
        set kind "first run kept"
        if {abs([dict get $result frequency] / $frequency - 1.0) > $kept_error_pct / 100.0} {
            set ratio [dict get $compression $frequency]
            lassign [code_for $nominal_currents [expr {[current_for $frequency] / $ratio}]] band fine
            set folder [file join $dir nominal [expr {round($frequency / 1e8)}]-fitted]
            if {[catch {measure_run $folder nominal $band $fine $frequency} result]} { fail "nominal at the fitted code: $result" }
            set kind "at the fitted code"
        }
        lappend nominal_duties [dict get $result duty]
        lappend errors [expr {100.0 * ([dict get $result frequency] / $frequency - 1.0)}]
        puts [format "duty_tb: nominal %s, band %d fine %d: %.3f GHz, CK duty %.2f %%, CKOUT duty %.2f %%" \
            $kind $band $fine [expr {[dict get $result frequency] / 1e9}] [dict get $result ck_duty] [dict get $result duty]]
    }
    set cpu [spice::child_cpu]
    puts [format "duty_tb: nominal runs took %.0f s, %.0f s of CPU" [expr {([clock milliseconds] - $began) / 1000.0}] $cpu]
    puts [format "min_pct = %.3f" [tcl::mathfunc::min {*}$nominal_duties]]
    puts [format "max_pct = %.3f" [tcl::mathfunc::max {*}$nominal_duties]]
    puts [format "frequency_error_min_pct = %.2f" [tcl::mathfunc::min {*}$errors]]
    puts [format "frequency_error_max_pct = %.2f" [tcl::mathfunc::max {*}$errors]]
    puts [format "cpu_s = %.0f" $cpu]
    exit 0
}

# Run every seed at each target, each currents deck starting from the
# nominal solution at its code
set current_nodesets [dict create]
foreach {name band fine} $current_codes {
    if {[catch {op::nodeset_lines [op::table [file join $dir nominal op_$name.txt]]} lines]} { fail "nominal: $lines" }
    dict set current_nodesets $name $lines
}

# Take the divider's and gate's nodes for every seed from one nominal
# operating point with loads
if {[catch {
    set run [file join $dir nominal loads]
    file mkdir $run
    set nodeset {}
    run_unguessed $run op.sp {deck nominal 0 0 [list .control op "set wr_vecnames" "wrdata op.txt all" "echo analysis_done" .endc]}
    set load_voltages [op::table [file join $run op.txt]]
} message]} { fail "nominal with loads: $message" }
set runs {}
set errors {}
set fallbacks 0
foreach seed $seeds {
    set run [file join $dir seed$seed]
    file mkdir $run
    # Give each currents deck one setting, because a failing one would grind
    # through every setting and the trial runs below serve in its place
    set all_settings $dco::settings
    set dco::settings [lrange $all_settings 0 0]
    set status [catch {seed_currents $run $seed} seed_currents]
    set dco::settings $all_settings
    if {$status} {
        puts "duty_tb: seed $seed: the operating points of its currents decks failed, so each target takes a trial run first ($seed_currents)"
        set seed_currents ""
        incr fallbacks
    }
    set line [format "duty_tb: seed %2d:" $seed]
    foreach frequency $targets {
        set ratio [dict get $compression $frequency]
        set name [format %.1f [expr {$frequency / 1e9}]]
        set used $seed_currents

        # Scale the nominal currents by what a trial at the nominal code drew
        if {$used eq ""} {
            lassign [code_for $nominal_currents [expr {[current_for $frequency] / $ratio}]] band fine
            if {[catch {measure_run [file join $run $name-trial] $seed $band $fine $frequency 0.7} trial]} {
                fail "seed $seed at $name GHz, trial: $trial"
            }
            set scale [expr {[dict get $trial current] / ($ratio * [code_current $nominal_currents $band $fine])}]
            set used [dict map {key value} $nominal_currents { expr {$value * $scale} }]
        }
        lassign [code_for $used [expr {[current_for $frequency] / $ratio}]] band fine
        if {[catch {measure_run [file join $run $name] $seed $band $fine $frequency} result]} {
            fail "seed $seed at $name GHz: $result"
        }
        # A deck whose offsets differ from those of the current run shows here
        set predicted [expr {$ratio * [code_current $used $band $fine]}]
        if {$seed_currents ne "" && abs([dict get $result current] / $predicted - 1.0) > 0.03} {
            fail [format "seed %d at %s GHz: charging current %.2f uA against %.2f uA from the operating points" \
                $seed $name [expr {[dict get $result current] * 1e6}] [expr {$predicted * 1e6}]]
        }
        lappend runs [list [list $seed $name] [dict get $result duty]]
        lappend errors [expr {100.0 * ([dict get $result frequency] / $frequency - 1.0)}]
        append line [format " %s GHz band %2d fine %4d %.3f GHz CK %.2f %% CKOUT %.2f %%;" $name $band $fine \
            [expr {[dict get $result frequency] / 1e9}] [dict get $result ck_duty] [dict get $result duty]]
    }
    puts [string trimright $line ";"]
}

# Report the extremes and the time taken
if {[catch {duty::extremes $runs} extremes]} { fail $extremes }
lassign [dict get $extremes min_run] min_seed min_ghz
lassign [dict get $extremes max_run] max_seed max_ghz
set cpu [spice::child_cpu]
puts [format "duty_tb: frequency within %+.1f to %+.1f %% of the target" \
    [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]]
puts "duty_tb: $fallbacks of [llength $seeds] seeds took their codes from trial runs"
puts [op::report duty_tb]
puts [format "duty_tb: %d runs took %.0f s, %.0f s of CPU" [llength $runs] \
    [expr {([clock milliseconds] - $began) / 1000.0}] $cpu]

puts [format "min_pct = %.3f" [dict get $extremes min]]
puts "min_seed = $min_seed"
puts "min_ghz = $min_ghz"
puts [format "max_pct = %.3f" [dict get $extremes max]]
puts "max_seed = $max_seed"
puts "max_ghz = $max_ghz"
puts [format "frequency_error_min_pct = %.2f" [tcl::mathfunc::min {*}$errors]]
puts [format "frequency_error_max_pct = %.2f" [tcl::mathfunc::max {*}$errors]]
puts [format "cpu_s = %.0f" $cpu]
