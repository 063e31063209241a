#!/usr/bin/env tclsh
# Behavioural model tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib model.tcl]
configure -verbose {pass error}

proc progress {message} {
    puts "model_test: $message"
    flush stdout
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

set run_dir [file join $model::root build work model_test]
file mkdir $run_dir

# Sampled-loop peaking: closed forms for Ki = 0, where 1 + L has the
# denominator z^2 - z + K and |H|^2 peaks at K^2 / (2 - 2K + K^2 - (1 + K)^2 / 4K)
test peaking-half "K = 0.5 peaks at 10 log10(2) dB" -body {
    near [model::peaking_db 1.0 0.5 0] [expr {10 * log10(2)}] 1e-4
} -result 1

test peaking-four-tenths "K = 0.4 peaks at 10 log10(0.16 / 0.135) dB" -body {
    near [model::peaking_db 2.0 0.2 0] [expr {10 * log10(0.16 / 0.135)}] 1e-4
} -result 1

test peaking-flat "K = 0.25 does not peak" -body {
    near [model::peaking_db 1.0 0.25 0] 0.0 1e-4
} -result 1

test peaking-plan "the plan's gains with one cycle of delay give 0.52 dB" -body {
    near [model::peaking_db 0.17 [expr {0.14 / 0.17}] [expr {1.5e-3 / 0.17}]] 0.52 0.005
} -result 1

test peaking-delay "a second cycle of delay raises the peak" -body {
    set one [model::peaking_db 0.17 [expr {0.14 / 0.17}] [expr {1.5e-3 / 0.17}]]
    set two [model::peaking_db 0.17 [expr {0.14 / 0.17}] [expr {1.5e-3 / 0.17}] 1]
    expr {$two > $one + 0.03}
} -result 1

test peaking-swapped "Kp and Ki swapped give another answer" -body {
    set right [model::peaking_db 1.0 0.14 1.5e-3]
    set swapped [model::peaking_db 1.0 1.5e-3 0.14]
    expr {abs($right - $swapped) > 1.0}
} -result 1

test peaking-garbled "a word for G fails" -body {
    model::peaking_db fast 0.14 1.5e-3
} -returnCodes error -match glob -result {*is not a gain*}

# Step response of the same loop: K = 0.5 halves the lead two edges on
test step-known "lead after a unit step with K = 0.5" -body {
    lmap x [model::step_response 1.0 0.5 0 8] { format %.4f $x }
} -result {1.0000 1.0000 0.5000 0.0000 -0.2500 -0.2500 -0.1250 0.0000}

test step-share "RMS share of a trajectory against itself and a shifted one" -body {
    list [model::rms_share {1 2 3} {1 2 3} 2.0] [model::rms_share {1 2 3} {2 3 4} 2.0]
} -result {0.0 0.5}

test step-share-garbled "trajectories of unequal length fail" -body {
    model::rms_share {1 2 3} {1 2} 1.0
} -returnCodes error -match glob -result {*to compare*}

# Block fits on made-up points with known answers
test tdc-fit "tau and zero from a staircase of 6 ps steps, zero at 3 ps" -body {
    set points {}
    for {set k -30} {$k < 30} {incr k} {
        set lead [expr {3e-12 + ($k + 0.5) * 1e-12}]
        lappend points [list $lead [expr {min(16, max(0, 8 + round(($lead - 3e-12) / 6e-12)))}]]
    }
    set fit [model::fit_tdc $points]
    list [near [dict get $fit tau] 6e-12 0.1e-12] [near [dict get $fit zero] 3e-12 0.1e-12]
} -result {1 1}

test tdc-fit-saturated "saturated codes alone fail" -body {
    model::fit_tdc {{-1e-9 0} {-2e-9 0} {1e-9 16} {2e-9 16} {0 8}}
} -returnCodes error -match glob -result {*inside the range*}

test dco-fit "fu, base, dfi and Td from four codes of a known oscillator" -body {
    set known [dict create fu 0.16e9 base 6.0 dfi 1.2e6 td 40e-12 df 0.0]
    set points {}
    foreach {band fine} {12 512 0 512 11 320 11 704} {
        set ideal [expr {0.16e9 * (6 + $band) + 1.2e6 * $fine}]
        lappend points [dict create band $band fine $fine ideal $ideal frequency [expr {$ideal / (1 + 40e-12 * $ideal)}]]
    }
    set fit [model::fit_dco $points 11]
    list [near [dict get $fit fu] 0.16e9 1e3] [near [dict get $fit base] 6.0 1e-6] \
        [near [dict get $fit dfi] 1.2e6 1] [near [dict get $fit td] 40e-12 1e-16]
} -result {1 1 1 1}

test band-choice "the band that puts 3.0 GHz nearest mid-code" -body {
    set known [dict create fu 0.16e9 base 6.0 dfi [expr {0.16e9 / 141}] td 40e-12 df 0.0]
    lassign [model::band_for $known 3.0e9] band fine
    list $band [expr {abs($fine - 512) < 71}] [near [model::frequency $known $band $fine] 3.0e9 1]
} -result {12 1 1}

# Sources of the TDC sweep
proc pwl_times {points} { lmap {time level} $points { format %.4f [expr {$time * 1e9}] } }

test tdc-schedule-known "reference edges every 0.7 ns from 0.5 ns, DIV 10 ps ahead, stop 210 ps after the last" -body {
    lassign [model::tdc_schedule {0 10e-12} 0.7] ref div stop
    list [lrange [pwl_times $ref] 1 end] [lrange [pwl_times $div] 5 end] [format %.4f [expr {$stop * 1e9}]]
} -result {{0.5000 0.6000 0.8500 0.9500 1.2000 1.3000 1.5500 1.6500 1.9000 2.0000 2.2500 2.3500} {1.2925 1.3075 1.6425 1.6575} 2.1100}

test tdc-schedule-read "the last code, read 50 ps after the buffered reference edge, falls before the stop" -body {
    lmap count {1 5 11} {
        lassign [model::tdc_schedule [lrepeat $count 0.0] 0.7] ref div stop
        set last [expr {[lindex $ref end-7] + 50e-12 + 60e-12 + 50e-12}]
        expr {$last < $stop && $stop - $last < 100e-12}
    }
} -result {1 1 1}

test tdc-schedule-garbled "a garbled offset, one beyond a quarter period, or none fails" -body {
    lmap offsets {{0 ten} {0 200e-12} {}} { catch {model::tdc_schedule $offsets 0.7} }
} -result {1 1 1}

# Event figures on a made-up trace
set trace {}
foreach {cycle lock dco_en fine} {1 0 0 512 2 0 1 600 3 1 1 1000 4 1 1 1010 5 0 0 1010 6 0 1 20 7 1 1 15 8 1 1 300} {
    lappend trace [dict create cycle $cycle time_ps [expr {$cycle * 4000}] state 0 lock $lock code 8 \
        fine $fine band 12 gate_en $lock dco_en $dco_en cal_failed 0]
}

test lock-first "first lock and relock after a clear" -body {
    set times [list [model::lock_time $trace 0] [model::lock_time $trace 14e-9 1] [model::lock_time $trace 33e-9]]
    lmap time $times { expr {$time eq "" ? "none" : [format %.1f [expr {$time * 1e9}]]} }
} -result {12.0 28.0 none}

test cold-starts "DCO_EN falls counted in a window" -body {
    list [model::cold_starts $trace 0 40e-9] [model::cold_starts $trace 22e-9 40e-9]
} -result {1 0}

test margin-both-rails "least margin whichever rail is nearer, in both orders" -body {
    list [model::fine_margin $trace 10e-9 18e-9] [model::fine_margin $trace 22e-9 30e-9] \
        [model::fine_margin [lreverse $trace] 10e-9 30e-9]
} -result {13 15 13}

test runts-known "pulses of 60, 27 and 40 ps at 3.1 GHz are runts, 160 and 273 ps are not" -body {
    set known [dict create fu 0.16e9 base 6.0 dfi [expr {0.16e9 / 141}] td 40e-12 df 0.0 tref 4e-9]
    set rises {10.0e-9 10.333e-9 10.40e-9}
    set falls {10.06e-9 10.36e-9 10.56e-9}
    list [model::runts $known $trace $rises $falls 0 20e-9] [model::runts $known $trace $rises $falls 10.2e-9 20e-9]
} -result {3 2}

# A slow code until 10 ns, then a fast one, as an asynchronous reset gives
set known [dict create fu 0.16e9 base 6.0 dfi [expr {0.16e9 / 141}] td 40e-12 df 0.0 tref 4e-9]
set changed [list [dict create cycle 1 time_ps 0 band 0 fine 0] [dict create cycle 0 time_ps 10000 band 31 fine 1023]]
set slow_f [model::frequency $known 0 0]
set fast_f [model::frequency $known 31 1023]

test phase-known "phase across a code change sums both codes' frequencies" -body {
    set want [expr {0.1e-9 * $slow_f + 0.06e-9 * $fast_f}]
    near [model::phase_between $known $changed 9.9e-9 10.06e-9] $want 1e-9
} -result 1

test runts-code-change "a pulse that changes code is judged by its phase, 160 ps whole and 140 ps a runt" -body {
    list [model::runts $known $changed {9.9e-9} {10.06e-9} 0 20e-9] [model::runts $known $changed {9.9e-9} {10.04e-9} 0 20e-9]
} -result {0 1}

test runts-width "given a period, a pulse is judged by its width whatever the codes: 160 ps whole in phase and a runt against 500 ps" -body {
    list [model::runts $known $changed {9.9e-9} {10.06e-9} 0 20e-9 0.4 500e-12] \
        [model::runts $known $changed {9.9e-9} {10.06e-9} 0 20e-9 0.4 333.3e-12]
} -result {1 0}

# Reset edges at 3.04 GHz (328.9 ps): DCO_EN falls a tenth of a period after
# the rise at 10.3289 ns, the pulse runs whole and RUN falls 10 ps after it
set steady [lmap cycle {1 2 3 4} { dict create cycle $cycle time_ps [expr {$cycle * 4000}] band 12 fine 512 }]
set reset_edges [dict create ckout_rises {10.0e-9 10.3289e-9} ckout_falls {10.1645e-9 10.4934e-9} \
    dco_en_falls {10.3618e-9} gate_en_falls {10.3618e-9} run_falls {10.5034e-9}]

test reset-known "phase of the fall, the pulse and RUN's delay" -body {
    set found [model::reset_edges $known $steady $reset_edges 10.355e-9 10.3289e-9 328.9e-12]
    list [format %.2f [dict get $found phase]] [lmap width [dict get $found widths] {format %.1f [expr {$width * 1e12}]}] \
        [format %.0f [dict get $found least_pct]] [format %.1f [expr {[dict get $found run_delay] * 1e12}]]
} -result {0.10 164.5 50 10.0}

test reset-swapped "RUN falling ahead of CKOUT's last fall is caught" -body {
    model::reset_edges $known $steady [dict replace $reset_edges run_falls {10.48e-9}] 10.355e-9 10.3289e-9 328.9e-12
} -returnCodes error -match glob -result {*CKOUT fell after RUN*}

test reset-rise-after-stop "a CKOUT rise after RUN fell is caught" -body {
    model::reset_edges $known $steady [dict replace $reset_edges ckout_rises {10.0e-9 10.3289e-9 10.6e-9} \
        ckout_falls {10.1645e-9 10.4934e-9 10.7e-9}] 10.355e-9 10.3289e-9 328.9e-12
} -returnCodes error -match glob -result {*CKOUT rose after RUN fell*}

test reset-garbled "a word among the CKOUT edges fails" -body {
    model::reset_edges $known $steady [dict replace $reset_edges ckout_falls {10.1645e-9 late}] 10.355e-9 10.3289e-9 328.9e-12
} -returnCodes error -match glob -result {*not a time*}

test reset-no-run "a reset after which RUN never falls fails" -body {
    model::reset_edges $known $steady [dict replace $reset_edges run_falls {}] 10.355e-9 10.3289e-9 328.9e-12
} -returnCodes error -match glob -result {*RUN did not fall*}

test edges-garbled "an edge file with a word in it fails" -body {
    set path [file join $run_dir edges_garbled.txt]
    set handle [open $path w]
    puts $handle "# time_ps div ckout gate_en dco_en run\n0 0 0 0 0 0\n100 1 0 zero 1 1"
    close $handle
    model::read_edges $path
} -returnCodes error -match glob -result {*holds*}

test trace-garbled "a trace row short of a column fails" -body {
    set path [file join $run_dir trace_garbled.txt]
    set handle [open $path w]
    puts $handle "# cycle time_ps state lock code fine band gate_en dco_en cal_failed\n1 4000 0 0 8 512 12 0 0"
    close $handle
    model::read_trace $path
} -returnCodes error -match glob -result {*fields for*}

set vdd 0.7

# Oscillator at 3.0 GHz near band 14, fine 184, with the TDC zero 3 ps late
set values [dict create vdd $vdd fu 0.16e9 base 6.0 dfi 1.1347e6 td 40e-12 df 0.0 \
    tref 4e-9 tref0 1e-9 tau 6e-12 zero 3e-12 psi0 0.25 tedge 18e-12]

progress "compiling the oscillator"
set library [model::compile $run_dir]

# Deck of oscillators at fixed codes
#
# Each entry of instances is {name values band fine ratio}. sources may
# replace the static level of an input of the first instance, as a dict of
# port to source text.
proc test_deck {instances tran probes {sources {}}} {
    global library vdd
    set lines [list "Model test" ".control" "pre_osdi $library" ".endc" \
        "Vhigh high 0 $vdd" "Vlow low 0 0" "Vdrift drift 0 0"]
    foreach entry $instances {
        lassign $entry name values band fine ratio
        set nodes [dict create drift drift]
        set levels [concat [model::bits $band 5] [model::bits $fine 10] 1 [model::bits $ratio 4]]
        foreach port [lrange $model::inputs 0 end-1] level $levels {
            if {$name eq [lindex $instances 0 0] && [dict exists $sources $port]} {
                lappend lines "V${name}_$port ${name}_$port 0 [dict get $sources $port]"
                dict set nodes $port ${name}_$port
            } else {
                dict set nodes $port [expr {$level ? "high" : "low"}]
            }
        }
        foreach port $model::outputs { dict set nodes $port ${name}_$port }
        lappend lines [model::osc_card card_$name $values] [model::osc_instance $name card_$name $nodes]
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $tran" "wrdata waves.txt [join [lmap probe $probes {string cat v( $probe )}] { }]" \
        "rusage time" "echo analysis_done" ".endc" ".end"
    return [join $lines \n]
}

proc run_deck {name deck probes} {
    global run_dir
    set dir [file join $run_dir $name]
    file mkdir $dir
    set handle [open [file join $dir model.sp] w]
    puts $handle $deck
    close $handle
    set log [spice::run $dir model.sp]
    return [list [measure::read_wrdata [file join $dir waves.txt] $probes] $log]
}

proc rises {data probe} {
    global vdd
    return [measure::crossings [dict get $data time] [dict get $data $probe] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
}

# Largest step between samples
proc largest_step {time} {
    set largest 0.0
    foreach a [lrange $time 0 end-1] b [lrange $time 1 end] {
        set largest [expr {max($largest, $b - $a)}]
    }
    return $largest
}

set f_expected [model::frequency $values 14 184]
set f_next [model::frequency $values 14 185]
progress [format "expected %.6f GHz at fine 184, %.6f GHz at 185" [expr {$f_expected / 1e9}] [expr {$f_next / 1e9}]]

# Frequency at a 2 ps step and at the model's own step
foreach {case tran} {fine "2p 100n 0 2p" coarse "100p 100n"} {
    progress "running 100 ns at fixed codes, $case step"
    lassign [run_deck frequency_$case [test_deck [list [list a $values 14 184 12]] $tran {a_ck a_div}] {a_ck a_div}] data log
    set edges [lrange [rises $data a_ck] 1 end]
    set f_$case [measure::frequency $edges]
    set step_$case [largest_step [dict get $data time]]
    progress [format "%s step: %.7f GHz from %d edges, largest step %.2f ps" $case \
        [expr {[set f_$case] / 1e9}] [llength $edges] [expr {[set step_$case] * 1e12}]]
}

test frequency-fine "frequency within 1e-4 at a 2 ps step" -body {
    near [expr {$f_fine / $f_expected}] 1.0 1e-4
} -result 1

test frequency-coarse "frequency within 1e-4 at the model's own step" -body {
    near [expr {$f_coarse / $f_expected}] 1.0 1e-4
} -result 1

test frequency-one-code "one fine code away is told apart" -body {
    list [near [expr {$f_fine / $f_next}] 1.0 1e-4] [near [expr {$f_coarse / $f_next}] 1.0 1e-4]
} -result {0 0}

test step-bound "the model holds its step to a twentieth of the period" -body {
    expr {$step_coarse <= 1.001 / (20 * $f_expected) && $step_coarse > 0.9 / (20 * $f_expected)}
} -result 1

# DIV rising edges where the divided phase passes a whole number
foreach ratio {12 6} {
    progress "running DIV at N = $ratio"
    lassign [run_deck div_$ratio [test_deck [list [list a $values 14 184 $ratio]] "2p 40n 0 2p" {a_div}] {a_div}] data log
    set div_$ratio [rises $data a_div]
}

proc div_misses {edges ratio frequency psi0} {
    set misses {}
    set k 1
    foreach edge $edges {
        lappend misses [expr {abs($edge - ($k - $psi0) * $ratio / $frequency)}]
        incr k
    }
    return [tcl::mathfunc::max {*}$misses]
}

test div-12 "DIV rises every 12 periods, first at 0.75 of a period" -body {
    list [llength $div_12] [expr {[div_misses $div_12 12 $f_expected 0.25] < 0.2e-12}]
} -result {10 1}

test div-6 "DIV rises every 6 periods" -body {
    list [llength $div_6] [expr {[div_misses $div_6 6 $f_expected 0.25] < 0.2e-12}]
} -result {20 1}

test div-ratio-apart "N = 12 edges do not fit N = 6" -body {
    expr {[div_misses $div_12 6 $f_expected 0.25] < 100e-12}
} -result 0

# Ratio change at 20.1 ns and a DCO_EN pulse low from 10.1 to 15.1 ns
progress "running a ratio change from 12 to 6 with DCO_EN low for 5 ns"
set high "pwl(0 $vdd 20.1n $vdd 20.101n 0)"
set low "pwl(0 0 20.1n 0 20.101n $vdd)"
set enable "pwl(0 $vdd 10.1n $vdd 10.101n 0 15.1n 0 15.101n $vdd)"
lassign [run_deck change [test_deck [list [list a $values 14 184 12]] "2p 40n 0 2p" {a_ck a_div a_run} \
    [dict create div_n3 $high div_n1 $low dco_en $enable]] {a_ck a_div a_run}] data log
set change_div [rises $data a_div]
set change_ck [rises $data a_ck]
set change_falls [measure::crossings [dict get $data time] [dict get $data a_ck] [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
set run_falls [measure::crossings [dict get $data time] [dict get $data a_run] [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
set run_rises [measure::crossings [dict get $data time] [dict get $data a_run] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
set held_high 0.0
foreach t [dict get $data time] v [dict get $data a_ck] {
    if {$t > 10.2e-9 && $t < 15.1e-9} { set held_high [expr {max($held_high, $v)}] }
}

# DCO_EN falls at 30.30 periods, inside a high phase. The pulse runs whole to
# 30.5, RUN falls trun (8 ps) later, and the phase parks f trun / ln 2 past
# the falling edge.
set trun 8e-12
set parked [expr {30.5 + $f_expected * $trun / log(2)}]

# Divided phase at the change, then count on at N = 6
set psi_change [expr {0.25 + ($parked + $f_expected * (20.1005e-9 - 15.1005e-9)) / 12}]
set predicted {}
for {set k [expr {int(ceil($psi_change))}]} {1} {incr k} {
    set edge [expr {20.1005e-9 + ($k - $psi_change) * 6 / $f_expected}]
    if {$edge > 40e-9} break
    lappend predicted $edge
}

test ratio-change "DIV counts at N = 6 from the change without a jump" -body {
    set misses {}
    foreach edge [lrange $change_div end-[expr {[llength $predicted] - 1}] end] want $predicted {
        lappend misses [expr {abs($edge - $want)}]
    }
    list [llength $change_div] [llength $predicted] [expr {[tcl::mathfunc::max {*}$misses] < 1e-12}]
} -result {13 9 1}

test stop-whole-pulse "a fall of DCO_EN inside a high phase leaves the pulse whole" -body {
    set last [lindex $change_falls [expr {[measure::edge_index $change_falls 15.1e-9] - 1}]]
    expr {abs($last - 30.5 / $f_expected) < 1e-12}
} -result 1

test stop-run "RUN falls trun after CK's falling edge and rises with DCO_EN" -body {
    set fall [lindex $run_falls 0]
    set rise [lindex $run_rises 0]
    list [llength $run_falls] [expr {abs($fall - 30.5 / $f_expected - $trun) < 1e-12}] [expr {abs($rise - 15.1005e-9) < 1e-12}]
} -result {1 1 1}

test enable-holds "CK rests low while DCO_EN is low and resumes from where it parked" -body {
    set before [measure::count_between $change_ck 0 10.1e-9]
    set during [measure::count_between $change_ck 10.15e-9 15.1e-9]
    set resumed [expr {15.1005e-9 + (31 - $parked) / $f_expected}]
    set miss [expr {abs([lindex $change_ck $before] - $resumed)}]
    list $during [expr {$held_high < 0.01 * $vdd}] [expr {$miss < 1e-12}]
} -result {0 1 1}

# Falls of DCO_EN just before a rising edge and just after a falling edge.
# CK rises at whole periods from the first, so 30 rises come before 30.5
# periods. The first fall lets one more whole pulse through. The second lands inside the
# model's window of 0.2 cycles after the falling edge and stops the clock in
# that low phase.
foreach {case at} {before_rise 30.95 after_fall 30.55} {
    set time [expr {$at / $f_expected}]
    progress [format "running a stop of DCO_EN at %.2f periods" $at]
    set enable [format "pwl(0 $vdd %.6g $vdd %.6g 0)" [expr {$time - 0.5e-12}] [expr {$time + 0.5e-12}]]
    lassign [run_deck stop_$case [test_deck [list [list a $values 14 184 12]] "2p 14n 0 2p" {a_ck a_run} \
        [dict create dco_en $enable]] {a_ck a_run}] data log
    set stop_rises($case) [rises $data a_ck]
    set stop_falls($case) [measure::crossings [dict get $data time] [dict get $data a_ck] [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
    set stop_run($case) [measure::crossings [dict get $data time] [dict get $data a_run] [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
}

test stop-before-rise "a fall just before CK rises lets exactly one more whole pulse through" -body {
    set rises $stop_rises(before_rise)
    set falls $stop_falls(before_rise)
    list [llength $rises] [expr {abs([lindex $rises end] - 31.0 / $f_expected) < 1e-12}] \
        [expr {abs([lindex $falls end] - 31.5 / $f_expected) < 1e-12}] \
        [expr {abs([lindex $stop_run(before_rise) 0] - 31.5 / $f_expected - $trun) < 1e-12}]
} -result {31 1 1 1}

test stop-after-fall "a fall just after CK falls stops the clock in that low phase" -body {
    list [llength $stop_rises(after_fall)] [expr {[lindex $stop_run(after_fall) 0] < 30.75 / $f_expected}]
} -result {30 1}

# A clock of about 1 MHz has no falling edge within tforce, so the delayed
# copy of DCO_EN stops it inside its high phase
set slow [dict replace $values fu 1e3 base 0.0 dfi 1.0 df 1e6]
progress "running a forced stop of a 1 MHz clock"
lassign [run_deck stop_forced [test_deck [list [list a $slow 0 0 12]] "0.1n 120n 0 0.1n" {a_ck a_run} \
    [dict create dco_en "pwl(0 $vdd 100n $vdd 100.001n 0)"]] {a_ck a_run}] data log
set forced_run [measure::crossings [dict get $data time] [dict get $data a_run] [expr {$vdd / 2}] fall [expr {$vdd / 10}]]
set forced_ck [lindex [dict get $data a_ck] end]

test stop-forced "RUN falls tforce (3.4 ns) after DCO_EN with no CK edge, and CK ends low" -body {
    list [llength $forced_run] [expr {abs([lindex $forced_run 0] - 103.4e-9) < 0.1e-9}] [expr {$forced_ck < 0.01 * $vdd}]
} -result {1 1 1}

# TDC bits against known leads, at exactly N times the reference
#
# psi0 sets the lead: the divided phase runs from psi0 at a rate of one a
# reference period, so at each reference edge it stands tref0 / tref - psi0
# short of a whole number.
set locked $values
dict set locked df [expr {3.0e9 - $f_expected}]
set leads {20e-12 -13e-12 -100e-12 1.5e-9 -1.9e-9 2e-12}
set instances {}
set index 0
foreach lead $leads {
    set card $locked
    dict set card psi0 [expr {$lead / 4e-9 - 0.25}]
    lappend instances [list t$index $card 14 184 12]
    incr index
}

# One more that runs 5 MHz fast from a lead of -30 ps
set fast $locked
dict set fast df [expr {[dict get $locked df] + 5e6}]
dict set fast psi0 [expr {-30e-12 / 4e-9 - 0.25}]
lappend instances [list fast $fast 14 184 12]

set probes {}
foreach entry $instances {
    set name [lindex $entry 0]
    lappend probes ${name}_lead
    for {set k 15} {$k >= 0} {incr k -1} { lappend probes ${name}_tdc$k }
}
progress "running the TDC bits at [llength $instances] leads"
lassign [run_deck tdc [test_deck $instances "5p 42n 0 5p" $probes] $probes] data log

# Code and lead at a reference edge
proc code_at {data name at} {
    global vdd
    set index [measure::sample_index [dict get $data time] $at]
    set code 0
    set word ""
    for {set k 15} {$k >= 0} {incr k -1} {
        set bit [expr {[lindex [dict get $data ${name}_tdc$k] $index] > $vdd / 2}]
        append word $bit
        incr code $bit
    }
    if {![regexp {^0*1*$} $word]} { error "bits $word of $name are not a thermometer code" }
    return [list $code [expr {[lindex [dict get $data ${name}_lead] $index] * 1e-9}]]
}

test tdc-codes "codes at known leads, zero 3 ps, tau 6 ps" -body {
    set result {}
    foreach lead $leads index {0 1 2 3 4 5} {
        lassign [code_at $data t$index 9e-9] code read
        progress [format "lead %8.1f ps reads %8.2f ps, code %d" [expr {$lead * 1e12}] [expr {$read * 1e12}] $code]
        lappend result $code
    }
    set result
} -result {11 5 0 16 0 8}

test tdc-codes-model "codes agree with model::tdc_code" -body {
    set result {}
    foreach lead $leads index {0 1 2 3 4 5} {
        lappend result [expr {[lindex [code_at $data t$index 9e-9] 0] == [model::tdc_code $locked $lead]}]
    }
    set result
} -result {1 1 1 1 1 1}

test tdc-fast "a fast DCO leads more at each edge and raises the code" -body {
    set codes {}
    set good 1
    foreach k {1 3 5 7 9} {
        set at [expr {1e-9 + $k * 4e-9}]
        lassign [code_at $data fast $at] code read
        set want [expr {-30e-12 + 5e6 * $at / 3.0e9}]
        if {abs($read - $want) > 0.05e-12} { set good 0 }
        lappend codes $code
    }
    list $good $codes
} -result {1 {4 6 8 11 13}}

# Divider and gate through d_cosim on the model's clock
#
# DCO_EN rises at 2 ns with GATE_EN already high, DIV_RSTB at 3 ns while CK
# is low, the ratio goes from 12 to 6 at 30 ns, GATE_EN falls at 50 ns and
# DCO_EN at 60 ns.
# ngspice lowercases the model line with its sim_args, so the compiled
# divider lies in the run folder and the deck names it relative to it, as the
# benches do: a path to it may hold capitals.
progress "compiling the divider and gate"
set dir [file join $run_dir divider]
file mkdir $dir
set divider [file join $dir lawtick_div_cosim.vvp]
exec iverilog -g2012 -o $divider [file join $model::root model lawtick_div_cosim.sv]
set lines [list "Divider and gate test" ".control" "pre_osdi $library" ".endc" \
    "Vhigh high 0 $vdd" "Vlow low 0 0" "Vdrift drift 0 0" \
    "Ven en 0 pwl(0 0 2n 0 2.001n $vdd 60n $vdd 60.001n 0)" \
    "Vrstb rstb 0 pwl(0 0 3n 0 3.001n $vdd)" \
    "Vgate gate 0 pwl(0 $vdd 50n $vdd 50.001n 0)" \
    "Vn3 n3 0 pwl(0 $vdd 30n $vdd 30.001n 0)" "Vn1 n1 0 pwl(0 0 30n 0 30.001n $vdd)"]
set nodes [dict create drift drift dco_en en div_n3 n3 div_n2 high div_n1 n1 div_n0 low]
foreach port [lrange $model::inputs 0 14] level [concat [model::bits 14 5] [model::bits 184 10]] {
    dict set nodes $port [expr {$level ? "high" : "low"}]
}
foreach port $model::outputs { dict set nodes $port $port }
lappend lines [model::osc_card card $values] [model::osc_instance osc card $nodes] \
    ".model to_digital adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p" \
    "abridge \[ck run en rstb gate n3 high n1 low\] \[ck_d run_d en_d rstb_d gate_d n3_d n2_d n1_d n0_d\] to_digital" \
    ".model divgate d_cosim simulation=\"ivlng\" delay=1p sim_args=\[\"./[file tail $divider]\" \"+edges=./edges.txt\"\]" \
    "adiv \[ck_d run_d en_d rstb_d gate_d n3_d n2_d n1_d n0_d\] \[div_model ckout\] divgate" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "tran 2p 70n 0 2p" \
    "wrdata waves.txt v(ck)" "echo analysis_done" ".endc" ".end"
progress "running the divider and gate for 70 ns"
set handle [open [file join $dir model.sp] w]
puts $handle [join $lines \n]
close $handle
spice::run $dir model.sp
set clock [rises [measure::read_wrdata [file join $dir waves.txt] {ck}] ck]
set gate [model::read_edges [file join $dir edges.txt]]

# CK rising edge, counted from 1, within 5 ps of an output edge
#
# The wrapper writes whole picoseconds of the time at which the bridge saw
# the edge, so an output edge can read up to a picosecond before CK.
proc clock_edge {clock edge} {
    set index [measure::edge_index $clock [expr {$edge + 5e-12}]]
    if {$index == 0 || abs($edge - [lindex $clock [expr {$index - 1}]]) > 5e-12} { return 0 }
    return $index
}

test divider-periods "DIV counts 12 CK periods, then 6 after the change until CK stops" -body {
    set counts {}
    foreach a [lrange [dict get $gate div_rises] 0 end-1] b [lrange [dict get $gate div_rises] 1 end] {
        lappend counts [measure::count_between $clock [expr {$a - 5e-12}] [expr {$b - 5e-12}]]
    }
    set counts
} -result {12 12 12 12 12 12 12 6 6 6 6 6 6 6 6 6 6 6 6 6 6}

test divider-high "DIV is high for half the ratio" -body {
    set highs {}
    foreach rise [dict get $gate div_rises] {
        set fall [model::first_after [dict get $gate div_falls] $rise]
        if {$fall ne ""} { lappend highs [measure::count_between $clock [expr {$rise - 5e-12}] [expr {$fall - 5e-12}]] }
    }
    lsort -unique $highs
} -result {3 6}

test divider-release "DIV rises on the second CK edge after DIV_RSTB rises with CK low" -body {
    set first [lindex [dict get $gate div_rises] 0]
    expr {[clock_edge $clock $first] - [measure::count_between $clock 0 3.0005e-9]}
} -result 2

test gate-start "CKOUT starts on the seventh CK edge after DCO_EN and passes whole pulses" -body {
    set first [lindex [dict get $gate ckout_rises] 0]
    set widths [measure::pulse_widths [dict get $gate ckout_rises] [dict get $gate ckout_falls]]
    list [clock_edge $clock $first] [expr {[tcl::mathfunc::min {*}$widths] > 0.45 / 3.0e9}]
} -result {7 1}

test gate-stop "the last CKOUT pulse is on the second or third CK edge after GATE_EN falls" -body {
    set last [clock_edge $clock [lindex [dict get $gate ckout_rises] end]]
    expr {$last - [measure::count_between $clock 0 50.0005e-9]}
} -match regexp -result {^[23]$}

test gate-every-edge "CKOUT passes every CK edge in between" -body {
    set first [clock_edge $clock [lindex [dict get $gate ckout_rises] 0]]
    set last [clock_edge $clock [lindex [dict get $gate ckout_rises] end]]
    expr {[llength [dict get $gate ckout_rises]] == $last - $first + 1}
} -result 1

# The model's top compiles with the logic, whose signals it reads by name
test logic-compiles "lawtick_model_cosim compiles with lawtick_ctrl and its wrapper" -body {
    file exists [model::compile_logic [file join $run_dir logic]]
} -result 1

# Garbled inputs
test card-missing "a card without tau fails" -body {
    model::osc_card c [dict remove $values tau]
} -returnCodes error -match glob -result {*tau is missing*}

test card-garbled "a card with a word for a number fails" -body {
    model::osc_card c [dict replace $values fu fast]
} -returnCodes error -match glob -result {*fu is 'fast'*}

test instance-short "an instance short of a port fails" -body {
    model::osc_instance a c [dict create ck ck]
} -returnCodes error -match glob -result {*band4 is not connected*}

test deck-garbled "a word for tau in the card stops ngspice" -body {
    progress "running a deck with a garbled card"
    set deck [test_deck [list [list a $values 14 184 12]] "2p 1n 0 2p" {a_ck}]
    regsub {tau=\S+} $deck {tau=six} deck
    run_deck garbled $deck {a_ck}
} -returnCodes error -match glob -result {*spice:*}

# Report
# Fine bits with measured weights
set weighted [dict merge $values {weight0 1.9 weight1 2.7 weight2 4.0 weight3 8.0 weight4 16.0 weight5 32.0 weight_unary 61.0}]

test weighted-known "code 185 is two unary cells, bits 5, 4, 3 and 0" -body {
    format %.2f [model::weighted_fine $weighted 185]
} -result 179.90

test weighted-binary "without weights the code is its own value" -body {
    model::weighted_fine $values 185
} -result 185

test weighted-fraction "a code between codes fails when weights are given" -body {
    model::weighted_fine $weighted 184.5
} -returnCodes error -match glob -result {*not a code*}

test weighted-missing "a missing bit weight fails" -body {
    model::weighted_fine [dict remove $weighted weight3] 185
} -returnCodes error -match glob -result {*weight3 is missing*}

proc linear_dco {values band fine} { model::frequency $values $band $fine }

test weights-recovered "toggled bits give back the weights of a DCO with known ones" -body {
    set truth [dict merge $weighted {weight2 3.5 weight5 33.0}]
    set found [model::fine_weights $values 14 184 [list linear_dco $truth 14]]
    lmap name {weight0 weight1 weight2 weight3 weight4 weight5 weight_unary} { format %.2f [dict get $found $name] }
} -result {1.90 2.70 3.50 8.00 16.00 33.00 61.00}

test weights-top "the unary cell is toggled downwards at the top of the range" -body {
    format %.2f [dict get [model::fine_weights $values 14 1000 [list linear_dco $weighted 14]] weight_unary]
} -result 61.00

test weights-twice "values that already hold weights fail" -body {
    model::fine_weights $weighted 14 184 [list linear_dco $weighted 14]
} -returnCodes error -match glob -result {*already hold*}

progress "running 100 ns at fine 185 with bit weights"
lassign [run_deck frequency_weighted [test_deck [list [list a $weighted 14 185 12]] "100p 100n" {a_ck a_div}] {a_ck a_div}] data log
set f_weighted [measure::frequency [lrange [rises $data a_ck] 1 end]]

test frequency-weighted "the oscillator gives the weighted code's frequency" -body {
    list [near [expr {$f_weighted / [model::frequency $weighted 14 185]}] 1.0 1e-4] \
        [near [expr {$f_weighted / $f_next}] 1.0 1e-4]
} -result {1 0}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
