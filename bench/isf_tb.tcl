#!/usr/bin/env tclsh
# DCO impulse sensitivity testbench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib model.tcl]

proc progress {message} {
    puts "isf: $message"
    flush stdout
}

proc fail {message} {
    puts "isf: $message"
    exit 1
}

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set dir [spice::run_dir isf $corner]
set vdd [spice::vdd $corner]
set kicks 30
set charge 0.2e-15
set spacing 3
set lead_in 4
set began [model::child_cpu]
progress "corner $corner, $kicks kicks of [format %.2f [expr {$charge * 1e15}]] fC into IOUT, runs in $dir"

# Find the code of 3.0 GHz
if {[catch {model::measure_dco [file join $dir dco] $corner 3.0e9 progress} dco]} { fail $dco }
set osc [dict merge $dco {df 0.0}]
lassign [model::band_for $osc 3.0e9] band fine
set fine [expr {round($fine)}]
set period [expr {1.0 / [model::frequency $osc $band $fine]}]
progress [format "3.0 GHz at band %d, fine %d, period %.2f ps from the fit" $band $fine [expr {$period * 1e12}]]

# Kick k lands in cycle lead_in + spacing k, at phase k / kicks
set start [expr {$::dco::enable_at + 0.1e-9}]
set times {}
set points {0 0}
for {set k 0} {$k < $kicks} {incr k} {
    set t [expr {$start + ($lead_in + $spacing * $k + double($k) / $kicks) * $period}]
    lappend times $t
    lappend points [format %.6g $t] 0 [format %.6g [expr {$t + 1e-12}]] [format %.6g [expr {$charge / 1e-12}]] \
        [format %.6g [expr {$t + 2e-12}]] 0
}
set stop [expr {$start + ($lead_in + $spacing * $kicks + 2) * $period}]

# Run the DCO deck with the kicks on IOUT
proc kicked_deck {corner band fine stop points} {
    set deck [dco::deck $corner $band $fine $stop]
    set anchor ".options method=trap"
    if {[string first $anchor $deck] < 0} { error "isf: the DCO deck has no options line to add the kicks before" }
    set kick "* Charge kicks into the DAC output\nIkick 0 xdco.iout pwl([join $points { }])\n"
    return [string map [list $anchor "$kick$anchor"] $deck]
}
set run [file join $dir kicked]
file mkdir $run
progress [format "DCO with kicks, %.1f ns" [expr {$stop * 1e9}]]
if {[catch {dco::run_deck $run dco.sp [list kicked_deck $corner $band $fine $stop $points]} log]} { fail $log }
if {[catch {measure::read_wrdata [file join $run dco.txt] {ck v1 vref idd icharge}} data]} { fail $data }
set time [dict get $data time]
set edges [measure::crossings $time [dict get $data ck] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
set current [expr {-[dco::window_mean $time [dict get $data icharge] [lindex $edges 1] [lindex $edges end]]}]

# Shift of the edges by each kick, against the clean periods either side
set rows {}
foreach t $times {
    set j [expr {[measure::edge_index $edges $t] - 1}]
    if {$j < 1 || $j + 3 >= [llength $edges]} { fail [format "no clean periods around the kick at %.1f ps" [expr {$t * 1e12}]] }
    lassign [lrange $edges [expr {$j - 1}] [expr {$j + 3}]] before e0 e1 e2 e3
    set clean [expr {0.5 * (($e0 - $before) + ($e3 - $e2))}]
    set shift [expr {$e2 - $e0 - 2 * $clean}]
    set phase [expr {($t - $e0) / $clean}]
    set sensitivity [expr {-$shift / $charge}]
    lappend rows [list $phase [expr {$sensitivity * $current}]]
}
set rows [lsort -real -index 0 $rows]
set handle [open [file join $dir isf.txt] w]
puts $handle "# Edge advance by charge into IOUT times the charging current, by phase after a CK rise (written by bench/isf_tb.tcl)"
puts $handle "# phase isf"
foreach row $rows { puts $handle [format "%.4f %.5f" {*}$row] }
close $handle

# Mean square over the cycle, trapezoids between the sorted phases and across the wrap
set mean_square 0.0
set previous [lindex $rows end]
set previous [list [expr {[lindex $previous 0] - 1.0}] [lindex $previous 1]]
foreach row $rows {
    set width [expr {[lindex $row 0] - [lindex $previous 0]}]
    set mean_square [expr {$mean_square + 0.5 * $width * ([lindex $row 1] ** 2 + [lindex $previous 1] ** 2)}]
    set previous $row
}
if {abs([lindex $rows end 0] - [lindex $rows 0 0]) > 1.0 || [lindex $rows 0 0] < 0} { fail "kick phases outside one cycle" }

# Compare with the budget's df/f = di/I
set ratio $mean_square
progress [format "charging current %.2f uA, ISF times I from %.3f to %.3f" [expr {$current * 1e6}] \
    [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]] [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]]
if {[catch {noise::charging_current [file join $dir bias] $corner $band $fine {1e6}} density]} { fail $density }
set d [lindex $density 1]
set f0 [expr {1.0 / $period}]
set pi [expr {acos(-1)}]
set budget [expr {($d / $current) ** 2 / (2 * $pi * 1e6) ** 2}]
set isf [expr {$ratio * ($d / $current) ** 2 / (2 * $pi * 1e6) ** 2}]
puts "isf_kicks = $kicks"
puts [format "isf_band = %d" $band]
puts [format "isf_fine = %d" $fine]
puts [format "isf_current_ua = %.3f" [expr {$current * 1e6}]]
puts [format "isf_ratio = %.4f" $ratio]
puts [format "isf_ratio_db = %.3f" [expr {10 * log10($ratio)}]]
puts [format "bias_density_1mhz_pa = %.3f" [expr {$d * 1e12}]]
puts [format "l_budget_1mhz_dbc = %.2f" [expr {10 * log10((2 * $pi * $f0) ** 2 * $budget / 2)}]]
puts [format "l_isf_1mhz_dbc = %.2f" [expr {10 * log10((2 * $pi * $f0) ** 2 * $isf / 2)}]]
puts [op::report isf]
puts [format "isf_cpu_s = %.0f" [expr {[model::child_cpu] - $began}]]
