#!/usr/bin/env tclsh
# Logic power driver tests

set root [file dirname [file dirname [file normalize [info script]]]]
set driver $root/flow/logic_power.tcl
set work $root/build/work/power/test
set preset_script $root/tests/cases/logic_preset_script.txt

# Clock cost of one flip-flop holding its data, DFFASRHQNx1 in the TT SEQ
# library at 5 ps of clock slew: CLK internal energy of the VDD and VSS groups
# together, about 1.29 fJ with the data at zero and 1.27 fJ at one, and a
# clock pin of 0.334 (rise) to 0.463 fF (fall).
set flop_clock_fj 1.28
set clock_pin_ff [expr {(0.334 + 0.463) / 2}]
set supply_v 0.7
set reference_mhz 250.0
set idle_tolerance 0.05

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
proc run_driver {name args} {
    global driver work
    puts "running logic_power.tcl for $name"
    flush stdout
    set status [catch {exec tclsh $driver {*}$args 2>@1} output]
    set handle [open $work/$name.log w]
    puts $handle $output
    close $handle
    set result [dict create status $status output $output]
    foreach {key pattern} {
        power {^logic_power_mw = ([0-9.eE+-]+)$}
        cells {^logic_power_cells = ([0-9]+)$}
        netlist {^logic_power_netlist = (\S+)$}
        flops {netlist (?:synthesised|taken) with [0-9]+ cells \(([0-9]+) flip-flops\)}
        agree {replay follows the trace's .* on ([0-9]+) of [0-9]+ cycles$}
        clock_nets {\(clock nets ([0-9.]+) mW\)}
        replay {^logic_power: netlist replay (taken) from }
    } {
        set value ""
        regexp -line $pattern $output -> value
        dict set result $key $value
    }
    return $result
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc numbers {args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

file delete -force $work
file mkdir $work

# Make the locked trace
# A preset start at tt through the d_cosim wrapper and the behavioural plant,
# traced by the wrapper as in a transistor run.
puts "making the locked trace with tb/lawtick_preset_tb.sv"
flush stdout
set sources {}
foreach path [lsort [glob -directory $root/rtl *.sv]] {
    if {![string match *_cosim.sv $path]} {
        lappend sources $path
    }
}
if {[catch {
    exec iverilog -g2012 -o $work/preset.vvp {*}$sources $root/model/lawtick_ctrl_cosim.sv \
        $root/tb/lawtick_plant.sv $root/tb/lawtick_preset_tb.sv 2>@1
    exec vvp -n $work/preset.vvp +script=$preset_script +trace=$work/locked.txt \
        +corner=$root/tests/cases/logic_tt.txt > $work/preset.log 2>@1
} message]} {
    puts "FAIL the locked trace could not be made: $message"
    exit 1
}
set locked_lines [read_lines $work/locked.txt]
set locked_cycles [expr {[llength $locked_lines] - 1}]
puts "locked trace: $locked_cycles cycles"

# Cut the locked trace 30 cycles after lock for the planted faults
# Each fault shows by then: GATE_EN rises with lock, and the TDC words
# matter from the first filter update.
set lock_cycle ""
foreach line $locked_lines {
    if {[regexp {^([0-9]+) [0-9]+ [0-9]+ 1 } $line -> cycle]} {
        set lock_cycle $cycle
        break
    }
}
if {$lock_cycle eq "" || $lock_cycle + 30 > $locked_cycles} {
    puts "FAIL the locked trace shows no lock 30 cycles before its end"
    exit 1
}
set short_cycles [expr {$lock_cycle + 30}]
write_lines $work/short.txt [lrange $locked_lines 0 $short_cycles]
puts "short trace: $short_cycles cycles, lock on cycle $lock_cycle"

# Make the wide trace
# After the first filter update the codes are drawn from 0 to 16 with a fixed
# seed, as a loop far from lock or a TDC that reads noise would give.
expr {srand(11)}
set wide_lines {}
foreach line $locked_lines {
    if {[regexp {^([0-9]+ [0-9]+ [0-9]+ [0-9]+) ([0-9]+) (.*)$} $line -> head code tail]
        && [lindex $head 0] > 30} {
        set line "$head [expr {int(rand() * 17)}] $tail"
    }
    lappend wide_lines $line
}
write_lines $work/wide.txt $wide_lines

# Make the idle trace
# No writes, so the logic stays off and only the clocks toggle.
set idle_lines [list "# cycle time_ps state lock code fine band gate_en dco_en cal_failed"]
for {set cycle 1} {$cycle <= 100} {incr cycle} {
    lappend idle_lines "$cycle [expr {2000 + 4000 * $cycle}] 0 0 0 512 16 0 0 0"
}
write_lines $work/idle.txt $idle_lines
write_lines $work/no_writes.txt [list "# CYCLE ADDR DATA"]

# Locked trace
# Its run folder keeps the synthesised netlist, which the runs below take
# unless they test the synthesis itself.
set synthesis $work/synthesis
set locked [run_driver locked --script $preset_script $work/locked.txt $synthesis]
set locked_power [dict get $locked power]
set cells [dict get $locked cells]
check "locked trace runs" [expr {[dict get $locked status] == 0 && $locked_power ne ""}] \
    "($locked_power mW)"
check "netlist is synthesised" [expr {[dict get $locked netlist] eq "synthesised"}] \
    "($cells cells, [dict get $locked flops] flip-flops)"
check "replay follows the locked trace on every cycle" \
    [expr {[dict get $locked agree] eq $locked_cycles}] "([dict get $locked agree] of $locked_cycles)"

# Idle trace against the library's clock cost
# Every flip-flop holds its data, so the figure is the clock energy of the
# flip-flops and of their clock pins, with leakage and a little logic on top.
set idle [run_driver idle --script $work/no_writes.txt --netlist $synthesis $work/idle.txt $work/run]
set idle_power [dict get $idle power]
set flops [dict get $idle flops]
check "idle trace runs" [expr {[dict get $idle status] == 0 && $idle_power ne ""}] "($idle_power mW)"
check "idle trace takes the locked run's netlist and replay" [expr {[dict get $idle netlist] eq "taken"
    && [dict get $idle replay] eq "taken" && $flops eq [dict get $locked flops]}] \
    "([dict get $idle netlist], $flops flip-flops)"
if {[numbers $idle_power $flops [dict get $idle clock_nets]]} {
    set pin_fj [expr {$clock_pin_ff * $supply_v ** 2}]
    set clock_nets_mw [expr {$flops * $pin_fj * 1e-15 * $reference_mhz * 1e6 * 1e3}]
    set expected [expr {$flops * ($flop_clock_fj + $pin_fj) * 1e-15 * $reference_mhz * 1e6 * 1e3}]
    check "clock nets match the clock pins" \
        [expr {abs([dict get $idle clock_nets] - $clock_nets_mw) < 0.02 * $clock_nets_mw}] \
        [format "(%.5f mW against %.5f mW for %d pins)" [dict get $idle clock_nets] $clock_nets_mw $flops]
    check "idle power matches the clock cost" \
        [expr {abs($idle_power - $expected) < $idle_tolerance * $expected}] \
        [format "(%.5f mW against %.5f mW)" $idle_power $expected]
} else {
    check "idle power matches the clock cost" 0 "(missing figure)"
}

# Wide trace above the locked one, in both orders
set wide [run_driver wide --script $preset_script --netlist $synthesis $work/wide.txt $work/run]
set wide_power [dict get $wide power]
check "wide trace runs" [expr {[dict get $wide status] == 0 && $wide_power ne ""}] "($wide_power mW)"
set again [run_driver locked_again --script $preset_script $work/locked.txt $work/run_again]
set again_power [dict get $again power]
check "locked trace runs after the wide one" \
    [expr {[dict get $again status] == 0 && $again_power ne ""}] "($again_power mW)"
check "synthesis repeats exactly" [expr {[dict get $again netlist] eq "synthesised"
    && [file exists $work/run_again/lawtick_ctrl_netlist.v]
    && [read_lines $work/run_again/lawtick_ctrl_netlist.v] eq [read_lines $synthesis/lawtick_ctrl_netlist.v]}]
if {[numbers $locked_power $wide_power $again_power $idle_power]} {
    check "locked above idle" [expr {$locked_power > $idle_power}] "($locked_power > $idle_power)"
    check "wide above locked run before it" [expr {$wide_power > $locked_power}] \
        "($wide_power > $locked_power)"
    check "wide above locked run after it" [expr {$wide_power > $again_power}] \
        "($wide_power > $again_power)"
    check "locked trace repeats exactly" [expr {$locked_power == $again_power}] \
        "([dict get $again cells] cells against $cells)"
} else {
    check "wide above locked in both orders" 0 "(missing figure)"
}

# Window over the second half of the wide trace
# Its codes are drawn alike throughout, so the window must give the figure
# of the whole trace. A window averaged over the whole run instead would
# lose about half of the data activity, near 8 % of the figure.
set window [run_driver window --script $preset_script --from 301 --netlist $synthesis $work/wide.txt $work/run]
set window_power [dict get $window power]
check "window from cycle 301 runs" [expr {[dict get $window status] == 0 && $window_power ne ""}] \
    "($window_power mW)"
if {[numbers $window_power $wide_power]} {
    check "window matches the whole wide trace" \
        [expr {abs($window_power - $wide_power) < 0.02 * $wide_power}] \
        "($window_power mW against $wide_power mW)"
} else {
    check "window matches the whole wide trace" 0 "(missing figure)"
}

# Planted faults
# Each power_*.patch of tests/faults/ is applied to a copy of the driver, its
# synthesis script, the replay testbench and rtl/. Every fault takes the
# locked run's netlist.
proc faulty_copy {name} {
    global root work
    set copy $work/fault_$name
    file mkdir $copy/flow $copy/tb $copy/rtl
    foreach path {flow/logic_power.tcl flow/synth_ctrl.tcl tb/lawtick_ctrl_activity_tb.sv} {
        file copy $root/$path $copy/$path
    }
    foreach path [glob -directory $root/rtl *.sv] {
        file copy $path $copy/rtl
    }
    exec patch -p1 -s -d $copy -i $root/tests/faults/power_$name.patch
    return $copy
}

# The synthesis fault ties the netlist's gate_en low. Synthesising the patched
# script costs a Yosys run, so the same fault is made in a copy of the locked
# run's netlist, which keeps the key of its sources and script, and the
# driver itself runs on it: the cells that drove gate_en drive a net of their
# own, and the port is tied low.
set copy [faulty_copy netlist_gate_en]
set tied $work/tied_gate_en
file mkdir $tied
foreach name {synth_stat.txt synth_key.txt} { file copy -force $synthesis/$name $tied/$name }
set text [join [read_lines $synthesis/lawtick_ctrl_netlist.v] \n]
set count [regsub -all {\(gate_en\)} $text {(gate_en_tied)} text]
set count [expr {$count + [regsub {\n(\s*)wire gate_en;\n} $text "\n\\1wire gate_en;\n\\1wire gate_en_tied;\n" text]}]
set count [expr {$count + [regsub {\nendmodule\s*$} $text "\n  assign gate_en = 1'b0;\nendmodule" text]}]
write_lines $tied/lawtick_ctrl_netlist.v [list $text]
set result [run_driver fault_netlist_gate_en --script $preset_script --netlist $tied $work/short.txt $work/run_tied]
check "a netlist that differs from the RTL fails" [expr {$count >= 3 && [dict get $result status] != 0
    && [dict get $result power] eq ""
    && [string match "*logic_power: FAIL netlist and RTL differ*" [dict get $result output]]}] \
    "($count edits of the netlist)"

# A netlist from the patched synthesis script
# Its key differs from the locked run's in the script's hash alone.
set other $work/other_script
file mkdir $other
foreach name {lawtick_ctrl_netlist.v synth_stat.txt} { file copy -force $synthesis/$name $other/$name }
set script_hash [lindex [exec sha256sum $root/flow/synth_ctrl.tcl] 0]
set patched_hash [lindex [exec sha256sum $copy/flow/synth_ctrl.tcl] 0]
set key [string trim [join [read_lines $synthesis/synth_key.txt] \n]]
check "the patched script hashes apart" [expr {$script_hash ne $patched_hash && [lsearch -exact $key $script_hash] >= 0}]
write_lines $other/synth_key.txt [list [lreplace $key [lsearch -exact $key $script_hash] [lsearch -exact $key $script_hash] $patched_hash]]

set copy [faulty_copy vcd_top_only]
set driver $copy/flow/logic_power.tcl
set result [run_driver fault_vcd_top_only --script $preset_script --netlist $synthesis $work/short.txt $copy/run]
check "cell pins without activity fail" [expr {[dict get $result status] != 0 && [dict get $result replay] eq ""
    && [dict get $result power] eq ""
    && [string match "*logic_power: FAIL *have no activity*" [dict get $result output]]}]

set copy [faulty_copy tdc_late]
set driver $copy/flow/logic_power.tcl
set result [run_driver fault_tdc_late --script $preset_script --netlist $synthesis $work/short.txt $copy/run]
check "TDC words a cycle late part from the trace" [expr {[dict get $result agree] ne ""
    && [dict get $result agree] < $short_cycles && [dict get $result replay] eq ""}] \
    "([dict get $result agree] of $short_cycles, the replay compiled again from the patched testbench)"
set driver $root/flow/logic_power.tcl

# Bad inputs fail
set bad_traces [dict create \
    garbled [lreplace $locked_lines 40 40 "40 158000 5 0 8? 579 11 0 1 0"] \
    code_above_16 [lreplace $locked_lines 40 40 "40 158000 5 0 17 579 11 0 1 0"] \
    missing_cycle [lreplace $locked_lines 40 40] \
    short_row [lreplace $locked_lines 40 40 "40 158000 5 0 8 579 11 0 1"] \
    short_trace [lrange $locked_lines 0 10]]
dict for {name lines} $bad_traces {
    write_lines $work/$name.txt $lines
}
write_lines $work/garbled_script.txt [list "1 3 12193" "2 5 0x000B0243 # band 11" "20 0 0x000008C5"]
write_lines $work/late_script.txt [list "1 3 12193" "2 5 0x000B0243" "20 0 0x000008C5" "900 0 0"]
write_lines $work/unordered_script.txt [list "1 3 12193" "20 0 0x000008C5" "2 5 0x000B0243"]
write_lines $work/wide_data_script.txt [list "1 3 0x1000000000"]

foreach {name arguments message} [list \
    "missing trace" [list --script $preset_script $work/absent.txt] "is missing" \
    "missing script" [list --script $work/absent.txt $work/locked.txt] "is missing" \
    "garbled trace" [list --script $preset_script $work/garbled.txt] "cannot read" \
    "code above 16" [list --script $preset_script $work/code_above_16.txt] "is above 16" \
    "missing cycle" [list --script $preset_script $work/missing_cycle.txt] "where 40 is due" \
    "short row" [list --script $preset_script $work/short_row.txt] "cannot read" \
    "short trace" [list --script $preset_script $work/short_trace.txt] "fewer than" \
    "garbled script" [list --script $work/garbled_script.txt $work/locked.txt] "cannot read" \
    "write after the trace" [list --script $work/late_script.txt $work/locked.txt] "after the last cycle" \
    "writes out of order" [list --script $work/unordered_script.txt $work/locked.txt] "not after the last write" \
    "data wider than 32 bits" [list --script $work/wide_data_script.txt $work/locked.txt] "cannot read" \
    "window past the trace" [list --script $preset_script --from [expr {$locked_cycles + 1}] $work/locked.txt] "beyond the last cycle" \
    "missing netlist" [list --script $preset_script --netlist $work/absent $work/locked.txt] "is missing" \
    "netlist from another synthesis script" \
        [list --script $preset_script --netlist $other $work/locked.txt] "other sources" \
    "netlist in the run folder" [list --script $preset_script --netlist $work/run_bad $work/locked.txt] "is the run folder"] {
    set result [run_driver bad {*}$arguments $work/run_bad]
    check "$name fails" [expr {[dict get $result status] != 0 && [dict get $result power] eq ""
        && [string match "*logic_power: FAIL*$message*" [dict get $result output]]}]
}
set result [run_driver usage $work/locked.txt]
check "a run without --script fails" [expr {[dict get $result status] != 0
    && [string match "usage:*" [dict get $result output]]}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
