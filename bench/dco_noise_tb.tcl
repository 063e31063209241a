#!/usr/bin/env tclsh
# DCO noise transient testbench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib model.tcl]
source [file join $root bench lib jitter.tcl]

namespace eval dco_noise {
    variable root $::root
    variable periods 1005
    variable least 1000
    # The floor is a small term taken off in power, so a shorter run serves
    variable floor_periods 300
    variable settle 20
    variable steps 200
    # The source is made flat to four times the comparator's noise band, so
    # that the comparator and not the source sets the band that it sees
    variable oversample 4
    variable seeds {v1 1 v2 2}
}

# Gaussian samples from a seed, by Box-Muller on Tcl's rand()
#
# srand() restarts Tcl's one generator, so each call gives the same list for
# the same seed whatever ran before it.
proc dco_noise::gaussian_samples {seed count sigma} {
    if {![string is integer -strict $seed] || $seed < 1} { error "dco_noise: seed '$seed' is not a positive integer" }
    if {![string is integer -strict $count] || $count < 1} { error "dco_noise: sample count '$count' is not positive" }
    if {![string is double -strict $sigma] || $sigma < 0} { error "dco_noise: sigma '$sigma' is not a level" }
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set samples {}
    while {[llength $samples] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand())) * $sigma}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend samples [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $samples 0 [expr {$count - 1}]]
}

# Sample interval and rms of a source with the density of Vn over its band
#
# Samples of rms sigma every interval, joined linearly, have a one-sided
# density of 2 sigma^2 interval below their band of 1 / (2 interval). The
# interval is a whole number of transient steps, because every sample is a
# breakpoint that cuts the step.
proc dco_noise::source_size {vn band step} {
    variable oversample
    foreach value [list $vn $band $step] {
        if {![string is double -strict $value] || $value <= 0} { error "dco_noise: Vn $vn, band $band or step $step is not positive" }
    }
    set count [expr {max(1, int(floor(1.0 / (2.0 * $oversample * $band * $step))))}]
    set interval [expr {$count * $step}]
    return [list $interval [expr {$vn / sqrt(2.0 * $band * $interval)}]]
}

# PWL source of samples from a start time, zero before it
proc dco_noise::pwl_source {name plus minus start interval samples} {
    set points [list 0 0 [format %.6e $start] 0]
    set index 1
    foreach sample $samples {
        lappend points [format %.6e [expr {$start + $index * $interval}]] [format %.6e $sample]
        incr index
    }
    set lines [list "$name $plus $minus pwl("]
    for {set k 0} {$k < [llength $points]} {incr k 16} {
        lappend lines "+ [join [lrange $points $k [expr {$k + 15}]] { }]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Noise band of the comparator from its .noise run
#
# The gain at each frequency is the output over the input-referred density,
# and the band is the integral of its square over the square at the first
# point, so that Vn^2 / band is the white density that gives Vn.
proc dco_noise::noise_band {frequency onoise inoise} {
    if {[llength $frequency] < 100 || [llength $onoise] != [llength $frequency] || [llength $inoise] != [llength $frequency]} {
        error "dco_noise: [llength $frequency] noise points, [llength $onoise] output and [llength $inoise] input densities"
    }
    set gains {}
    foreach o $onoise i $inoise {
        if {![string is double -strict $o] || ![string is double -strict $i] || $i <= 0} {
            error "dco_noise: a noise point holds output '$o' and input '$i'"
        }
        lappend gains [expr {$o / $i}]
    }
    set reference [lindex $gains 0]
    set band 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set a [expr {[lindex $gains [expr {$k - 1}]] / $reference}]
        set b [expr {[lindex $gains $k] / $reference}]
        set band [expr {$band + 0.5 * ($a * $a + $b * $b) * ([lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]])}]
    }
    if {[lindex $gains end] > 0.1 * $reference} {
        error "dco_noise: the comparator's gain has not fallen by 20 dB at [format %g [lindex $frequency end]] Hz"
    }
    return $band
}

# Share of Vn that the source gives through the comparator
#
# Samples joined linearly roll off as sinc^4 of frequency times interval, so
# the comparator's band is weighted by it. Returns the square root of the
# weighted band over the whole band.
proc dco_noise::source_share {frequency onoise inoise interval} {
    if {![string is double -strict $interval] || $interval < 0} { error "dco_noise: interval '$interval' is not a time" }
    set pi [expr {acos(-1)}]
    set whole [noise_band $frequency $onoise $inoise]
    set weighted {}
    foreach f $frequency o $onoise {
        set x [expr {$pi * $f * $interval}]
        lappend weighted [expr {$x == 0 ? $o : $o * (sin($x) / $x) ** 2}]
    }
    return [expr {sqrt([noise_band $frequency $weighted $inoise] / $whole)}]
}

proc dco_noise::noise_file {path} {
    set data [measure::read_wrdata $path {onoise inoise}]
    return [list [dict get $data time] [dict get $data onoise] [dict get $data inoise]]
}

# Edge times, one a line
proc dco_noise::write_edges {path edges} {
    set handle [open $path w]
    puts $handle [join [lmap edge $edges {format %.12e $edge}] \n]
    close $handle
}

proc dco_noise::read_edges {path} {
    if {![file exists $path]} { error "dco_noise: no edge file $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set edges {}
    foreach line $lines {
        set line [string trim $line]
        if {![string is double -strict $line]} { error "dco_noise: $path holds '$line', not a time" }
        lappend edges $line
    }
    if {[llength $edges] < 2} { error "dco_noise: $path holds fewer than two edges" }
    return $edges
}

# Rms period of rising edges
#
# Returns a dict: count (periods), mean and rms (s). Fails on a garbled or
# out-of-order edge and on fewer than least periods.
proc dco_noise::period_jitter {edges least} {
    measure::check_order $edges "CK edges"
    set periods {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b == $a} { error "dco_noise: two CK edges at [format %g $a] s" }
        lappend periods [expr {$b - $a}]
    }
    if {[llength $periods] < $least} { error "dco_noise: [llength $periods] CK periods, fewer than $least" }
    set mean [measure::mean $periods]
    set power 0.0
    foreach period $periods { set power [expr {$power + ($period - $mean) ** 2}] }
    return [dict create count [llength $periods] mean $mean rms [expr {sqrt($power / [llength $periods])}]]
}

# Jitter of the noisy run less the floor of the noiseless one, in power
proc dco_noise::comparator_jitter {noisy floor} {
    if {$noisy <= $floor} {
        error [format "dco_noise: the noisy run's %.4g ps is not above the floor of %.4g ps" [expr {$noisy * 1e12}] [expr {$floor * 1e12}]]
    }
    return [expr {sqrt($noisy ** 2 - $floor ** 2)}]
}

# Reading of the formula nearest a measured jitter
#
# readings is a dict of name to figure. Returns {name ratio}, the measured
# jitter over the nearest figure on a log scale.
proc dco_noise::nearest_reading {measured readings} {
    set best ""
    dict for {name figure} $readings {
        if {$figure <= 0} { error "dco_noise: reading $name is $figure" }
        set distance [expr {abs(log($measured / $figure))}]
        if {$best eq "" || $distance < $best_distance} {
            set best $name
            set best_distance $distance
        }
    }
    if {$best eq ""} { error "dco_noise: no reading to compare" }
    return [list $best [expr {$measured / [dict get $readings $best]}]]
}

# The dco level with a source in series with each comparator input
proc dco_noise::subcircuit {sources {path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root build spice dco.sp] }
    if {![file exists $path]} { error "dco_noise: no $path (run make netlists)" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -indices {^\.subckt dco .*$} $text header]} { error "dco_noise: $path has no dco subcircuit" }
    set rest [string range $text [lindex $header 0] end]
    set end [string first "\n.ends" $rest]
    if {$end < 0} { error "dco_noise: the dco subcircuit in $path has no end" }
    set body [string range $rest 0 $end]
    set count [regsub -line {^\.subckt dco } $body ".subckt dco_noise " body]
    incr count [regsub -line {^(Xddlc\s+)V1\s+V2\s} $body {\1V1N V2N } body]
    if {$count != 2} { error "dco_noise: the dco subcircuit has no Xddlc on V1 and V2" }
    return "$body\n* Noise in series with each comparator input\n$sources\n.ends"
}

# Deck of the DCO bench at one code with the noise sources
proc dco_noise::deck {corner band fine stop step sources} {
    set deck [dco::deck $corner $band $fine $stop]
    set anchors [dict create "* Bias and oscillator" 0 ".tran" 0 ".control" 0]
    set lines {}
    foreach line [split $deck \n] {
        if {$line eq "* Bias and oscillator"} {
            lappend lines [subcircuit $sources] ""
            dict incr anchors $line
        } elseif {[string match "Xdco *" $line]} {
            if {![regsub { dco$} $line { dco_noise} line]} { error "dco_noise: the DCO instance does not end in dco" }
        } elseif {[string match ".tran *" $line]} {
            set line [format ".tran %.6g %.6g 0 %.6g" $step $stop $step]
            dict incr anchors .tran
        } elseif {$line eq ".control"} {
            lappend lines .control "save v(ck)" run "wrdata ck.txt v(ck)" "echo analysis_done" .endc .end
            dict incr anchors .control
            break
        }
        lappend lines $line
    }
    dict for {anchor count} $anchors {
        if {$count != 1} { error "dco_noise: the DCO deck holds '$anchor' $count times" }
    }
    return [join $lines \n]
}

# Run the noise transient once and measure the CK periods
proc dco_noise::transient {dir name corner band fine stop step start sizes scale least} {
    variable seeds
    variable settle
    set sources {}
    foreach side {v1 v2} node {V1 V2} {
        lassign [dict get $sizes $side] interval sigma
        set count [expr {int(ceil(($stop - $start) / $interval)) + 1}]
        set samples [gaussian_samples [dict get $seeds $side] $count [expr {$scale * $sigma}]]
        lappend sources [pwl_source Vnoise_$side ${node}N $node $start $interval $samples]
    }
    set run [file join $dir $name]
    file mkdir $run
    dco::run_deck $run noise.sp [list dco_noise::deck $corner $band $fine $stop $step [join $sources \n]]
    set data [measure::read_wrdata [file join $run ck.txt] {ck}]
    set vdd [spice::vdd $corner]
    set rises [measure::crossings [dict get $data time] [dict get $data ck] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
    if {[llength $rises] <= $settle} { error "dco_noise: the $name run gave [llength $rises] CK edges" }
    set path [file join $run edges.txt]
    write_edges $path [lrange $rises $settle end]
    return [period_jitter [read_edges $path] $least]
}

proc dco_noise::progress {message} {
    puts "dco_noise: $message"
    flush stdout
}

proc dco_noise::main {corner} {
    variable periods
    variable floor_periods
    variable least
    variable settle
    variable steps
    variable seeds
    set dir [spice::run_dir dco_noise $corner]
    set began [model::child_cpu]
    progress "corner $corner, run folder $dir"

    # Find the code of 3.0 GHz
    set dco [model::measure_dco [file join $dir dco] $corner 3.0e9 dco_noise::progress]
    lassign [model::band_for [dict merge $dco {df 0.0}] 3.0e9] band fine
    set fine [expr {round($fine)}]
    set bias [jitter::dco_run $dir $corner $band $fine]
    set frequency [dict get $bias frequency]
    set slope [dict get $bias slope]
    progress [format "band %d, fine %d: %.4f GHz, ramp slope at VREF %.4f V/ns" $band $fine \
        [expr {$frequency * 1e-9}] [expr {$slope * 1e-9}]]

    # Size each source from its input's .noise
    set step [expr {1.0 / ($steps * $frequency)}]
    set start [expr {$::dco::enable_at + 0.1e-9}]
    set sizes [dict create]
    set squares {}
    set shares {}
    foreach side {v1 v2} {
        set noise [jitter::comparator_vn $dir $corner $bias $side]
        set vn [dict get $noise vn]
        set spectrum [noise_file [file join $dir comparator_$side noise.txt]]
        set band_hz [noise_band {*}$spectrum]
        lassign [source_size $vn $band_hz $step] interval sigma
        dict set sizes $side [list $interval $sigma]
        lappend squares [expr {$vn ** 2}]
        lappend shares [source_share {*}$spectrum $interval]
        progress [format "%s: Vn %.4f mV over a noise band of %.2f GHz (%.2f nV/rtHz), samples of %.4f mV rms every %.3f ps, seed %d, %.3f of Vn through the comparator" \
            [string toupper $side] [expr {$vn * 1e3}] [expr {$band_hz * 1e-9}] [expr {$vn / sqrt($band_hz) * 1e9}] \
            [expr {$sigma * 1e3}] [expr {$interval * 1e12}] [dict get $seeds $side] [lindex $shares end]]
    }
    set vn [expr {sqrt([measure::mean $squares])}]

    # Run with the sources, then with them at zero
    set results [dict create]
    foreach name {noisy noiseless} scale {1.0 0.0} count [list $periods $floor_periods] {
        set stop [expr {$start + ($count + $settle + 3) / $frequency}]
        progress [format "%s transient: %.1f ns, %.4f ps fixed maximum step, trap" $name [expr {$stop * 1e9}] [expr {$step * 1e12}]]
        set cpu [model::child_cpu]
        set result [transient $dir $name $corner $band $fine $stop $step $start $sizes $scale \
            [expr {$name eq "noisy" ? $least : $floor_periods}]]
        dict set result cpu [expr {[model::child_cpu] - $cpu}]
        dict set results $name $result
        progress [format "%s: %d periods of %.4f ps mean, %.4f ps rms, %.0f s of CPU" $name [dict get $result count] \
            [expr {[dict get $result mean] * 1e12}] [expr {[dict get $result rms] * 1e12}] [dict get $result cpu]]
    }

    # Compare with the formula
    set noisy [dict get $results noisy rms]
    set floor [dict get $results noiseless rms]
    set measured [comparator_jitter $noisy $floor]
    set formula [expr {sqrt(6.0) * $vn / $slope}]
    set readings [dict create once_a_period $formula per_crossing [expr {sqrt(2.0) * $formula}] \
        per_crossing_no_carry [expr {sqrt(2.0) * $vn / $slope}]]
    lassign [nearest_reading $measured $readings] reading ratio
    set count [dict get $results noisy count]
    puts [format "dco_noise_band = %d" $band]
    puts [format "dco_noise_fine = %d" $fine]
    puts [format "dco_noise_f_ghz = %.4f" [expr {$frequency * 1e-9}]]
    puts [format "dco_noise_vn_mv = %.4f" [expr {$vn * 1e3}]]
    puts [format "dco_noise_source_share = %.3f" [measure::mean $shares]]
    puts [format "dco_noise_slope_v_ns = %.4f" [expr {$slope * 1e-9}]]
    puts [format "dco_noise_periods = %d" $count]
    puts [format "dco_noise_noisy_ps = %.4f" [expr {$noisy * 1e12}]]
    puts [format "dco_noise_floor_ps = %.4f" [expr {$floor * 1e12}]]
    puts [format "dco_noise_comparator_ps = %.4f" [expr {$measured * 1e12}]]
    puts [format "dco_noise_comparator_whole_vn_ps = %.4f" [expr {$measured / [measure::mean $shares] * 1e12}]]
    puts [format "dco_noise_statistical_pct = %.1f" [expr {100.0 / sqrt(2.0 * $count)}]]
    puts [format "formula_once_a_period_ps = %.4f" [expr {$formula * 1e12}]]
    puts [format "formula_per_crossing_ps = %.4f" [expr {sqrt(2.0) * $formula * 1e12}]]
    puts [format "formula_per_crossing_no_carry_ps = %.4f" [expr {sqrt(2.0) * $vn / $slope * 1e12}]]
    puts [format "dco_noise_over_formula = %.3f" [expr {$measured / $formula}]]
    puts "dco_noise_reading = $reading"
    puts [format "dco_noise_over_reading = %.3f" $ratio]
    puts [op::report dco_noise]
    puts [format "dco_noise_cpu_s = %.0f" [expr {[model::child_cpu] - $began}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
    if {[catch {dco_noise::main $corner} message]} {
        puts stderr "dco_noise: $message"
        exit 1
    }
}
