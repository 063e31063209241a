#!/usr/bin/env tclsh
# Logic power driver tests

set root [file dirname [file dirname [file normalize [info script]]]]
set driver $root/flow/logic_power.tcl
set work $root/build/work/power/test
set locked_trace $root/tests/cases/filter_codes_locked.txt

# Band for the locked trace
# About 2 fF is switched per cell toggle (pins, 0.5 fF of wire, internal) at
# 0.7 V, so 1 fJ. A locked loop toggles each cell on 2 to 50 % of the cycles.
set energy_fj 1.0
set reference_mhz 250.0
set toggle_low 0.02
set toggle_high 0.5

set passed 0
set failed 0

proc check {name condition {detail ""}} {
    global passed failed
    if {$condition} {
        incr passed
        puts "PASS $name $detail"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
    flush stdout
}

# Run the driver and keep its output
proc run_driver {trace run_dir} {
    global driver
    puts "running logic_power.tcl on [file tail $trace]"
    flush stdout
    set status [catch {exec tclsh $driver $trace $run_dir 2>@1} output]
    set log [file join [file dirname $run_dir] [file tail $run_dir].log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    set power ""
    set cells ""
    regexp -line {^logic_power_mw = ([0-9.eE+-]+)$} $output -> power
    regexp -line {netlist has ([0-9]+) cells$} $output -> cells
    return [list $status $power $cells $output]
}

proc write_trace {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

file delete -force $work
file mkdir $work

# Make the traces
# The wide trace draws every code from 0 to 16 with a fixed seed, as a loop
# far from lock or a TDC that reads noise would.
expr {srand(11)}
set wide {}
for {set k 0} {$k < 256} {incr k} {
    lappend wide [expr {int(rand() * 17)}]
}
write_trace $work/wide.txt $wide

set words {}
set handle [open $locked_trace r]
foreach line [split [read $handle] \n] {
    if {[regexp {^[0-9]+$} $line]} {
        set bits [string repeat 0 [expr {16 - $line}]][string repeat 1 $line]
        lappend words $bits
    } else {
        lappend words $line
    }
}
close $handle
write_trace $work/locked_words.txt $words

write_trace $work/garbled.txt [list 8 8 8 7 "8?" 9 8 8 8 8 8 8 8 8 8 8 8 8]
write_trace $work/above_range.txt [concat [lrepeat 20 8] 17]
write_trace $work/short.txt [list 8 8 8 8]

# Locked trace within the band
lassign [run_driver $locked_trace $work/run] status locked cells output
check "locked trace runs" [expr {$status == 0 && $locked ne ""}] "($locked mW)"
check "cell count reported" [string is integer -strict $cells] "($cells cells)"
if {[string is double -strict $locked] && [string is integer -strict $cells]} {
    set unit_mw [expr {$cells * $energy_fj * 1e-15 * $reference_mhz * 1e6 * 1e3}]
    set low [expr {$toggle_low * $unit_mw}]
    set high [expr {$toggle_high * $unit_mw}]
    check "locked power within band" [expr {$locked >= $low && $locked <= $high}] \
        [format "(%.5f mW in %.5f to %.5f mW)" $locked $low $high]
} else {
    check "locked power within band" 0 "(no figure)"
}

# Wide trace above the locked one, in both orders
lassign [run_driver $work/wide.txt $work/run] status wide
check "wide trace runs" [expr {$status == 0 && $wide ne ""}] "($wide mW)"
lassign [run_driver $locked_trace $work/run] status locked_again
check "locked trace runs after the wide one" [expr {$status == 0 && $locked_again ne ""}] \
    "($locked_again mW)"
if {[string is double -strict $locked] && [string is double -strict $wide]
    && [string is double -strict $locked_again]} {
    check "wide above locked run before it" [expr {$wide > $locked}] "($wide > $locked)"
    check "wide above locked run after it" [expr {$wide > $locked_again}] \
        "($wide > $locked_again)"
    check "locked trace repeats exactly" [expr {$locked == $locked_again}]
} else {
    check "wide above locked in both orders" 0 "(missing figure)"
}

# TDC bits give the same figure as codes
lassign [run_driver $work/locked_words.txt $work/run_words] status words_power
check "TDC bits match decoded codes" [expr {$status == 0 && $words_power eq $locked}] \
    "($words_power mW)"

# Bad traces fail
foreach {name trace message} [list \
    "missing trace" $work/absent.txt "is missing" \
    "garbled trace" $work/garbled.txt "cannot read" \
    "code above 16" $work/above_range.txt "is above 16" \
    "short trace" $work/short.txt "fewer than"] {
    lassign [run_driver $trace $work/run_bad] status power _ output
    check "$name fails" [expr {$status != 0 && $power eq ""
        && [string match "*logic_power: FAIL*$message*" $output]}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
