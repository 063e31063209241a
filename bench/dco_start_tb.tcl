#!/usr/bin/env tclsh
# DCO start-up testbench

source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib dco_start.tcl]
source [file join [file dirname [info script]] lib op.tcl]
op::rough_fallback dco_start

set corner [spice::corner_name [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]]
set vdd [spice::vdd $corner]
set dir [spice::run_dir dco_start $corner]
file delete -force $dir
file mkdir $dir
puts "dco_start: corner $corner, vdd $vdd V, run folder $dir"
flush stdout
set began [clock milliseconds]

# Both ends of the range, the least and the most charging current
set codes {low {0 0} high {31 1023}}
set periods 3
set tolerance 0.01

proc fail {message} {
    puts stderr "dco_start: $message"
    exit 1
}

# Run one code from DCO_EN low, with DCO_EN written out beside CK
proc run_code {name band fine stop} {
    global dir corner
    set run [file join $dir $name]
    file mkdir $run
    dco::run_deck $run start.sp {
        set text [dco::deck $corner $band $fine $stop]
        set probe "wrdata dco.txt v(ck)"
        if {[string first $probe $text] < 0} { error "the DCO deck has no line '$probe'" }
        string map [list $probe "wrdata start.txt v(dco_en) v(ck)"] $text
    }
    return [measure::read_wrdata [file join $run start.txt] {enable ck v1 vref idd icharge}]
}

# Size each run from the rough frequency at tt, two periods longer on a retry
set results {}
foreach {name code} $codes {
    lassign $code band fine
    set stop [expr {$dco::enable_at + 0.1e-9 + ($periods + 1.5) / (0.8 * [dco::guess $band $fine])}]
    foreach attempt {1 2} {
        if {[catch {run_code $name $band $fine $stop} data]} { fail "band $band fine $fine: $data" }
        set status [catch {dco_start::measure [dict get $data time] [dict get $data enable] [dict get $data ck] $vdd $tolerance} result]
        if {!$status} break
        if {$attempt == 2} { fail "band $band fine $fine: $result" }
        puts "dco_start: band $band fine $fine: $result, so the run is made again [format %.2f [expr {2e9 / [dco::guess $band $fine]}]] ns longer"
        set stop [expr {$stop + 2.0 / [dco::guess $band $fine]}]
    }
    puts [format "dco_start: band %2d fine %4d: first CK rise %.3f ns and settled from %.3f ns after DCO_EN, %.4f GHz over %d periods" \
        $band $fine [expr {[dict get $result first] * 1e9}] [expr {[dict get $result start] * 1e9}] \
        [expr {[dict get $result frequency] / 1e9}] [dict get $result periods]]
    flush stdout
    lappend results [list $name $result]
    dict set by_name $name $result
}

# CK must rest low while DCO_EN is low
set idle [tcl::mathfunc::max {*}[lmap run $results { dict get [lindex $run 1] idle }]]
if {$idle > 0.1 * $vdd} { fail "CK reached [format %.3f $idle] V with DCO_EN low" }

lassign [dco_start::latest $results] latest start
puts "dco_start: [llength $results] runs took [expr {([clock milliseconds] - $began) / 1000}] s"
puts [format "start_ns = %.4f" [expr {$start * 1e9}]]
puts "start_band = [lindex [dict get $codes $latest] 0]"
puts [format "f_low_ghz = %.4f" [expr {[dict get $by_name low frequency] / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[dict get $by_name high frequency] / 1e9}]]
puts [format "ck_disabled_max_mv = %.1f" [expr {$idle * 1e3}]]
puts [op::report dco_start]
puts [format "cpu_s = %.0f" [spice::child_cpu]]
