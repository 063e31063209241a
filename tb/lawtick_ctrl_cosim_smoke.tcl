# Lawtick control logic d_cosim smoke run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]

set run_dir [file join $root build work logic_cosim]
set deck [file join $root tb lawtick_ctrl_cosim_smoke.sp]
set passed 0
set failed 0

proc check {ok name} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc copy_script {name} {
    global root run_dir
    file copy -force [file join $root tests cases $name] [file join $run_dir script.txt]
}

# Compile the wrapper
file mkdir $run_dir
file delete -force [file join $run_dir trace.txt]
puts "ctrl_cosim: compiling lawtick_ctrl_cosim.vvp"
set sources {}
foreach name {divide filter regs lock band gain seq ctrl} {
    lappend sources [file join $root rtl lawtick_$name.sv]
}
lappend sources [file join $root model lawtick_ctrl_cosim.sv]
if {[catch {exec iverilog -g2012 -o [file join $run_dir lawtick_ctrl_cosim.vvp] {*}$sources} message]} {
    puts "ctrl_cosim: iverilog failed: $message"
    exit 1
}

# Run the preset start of tests/cases/logic_preset_script.txt (hold 8, CTRL on cycle 20)
copy_script logic_preset_script.txt
puts "ctrl_cosim: running ngspice in $run_dir"
if {[catch {spice::run $run_dir $deck lawtick_ctrl_cosim_smoke.log} log]} {
    puts "ctrl_cosim: $log"
    exit 1
}
set values [spice::values $log]
foreach {name want tolerance} {fine_end 579 0.01 band_end 11 0.01 ratio_end 12 0.01 dco_rise_ns 1093 0.1} {
    if {![dict exists $values ctrl_cosim.$name]} {
        check 0 "ctrl_cosim.$name was not measured"
        continue
    }
    set got [dict get $values ctrl_cosim.$name]
    check [expr {abs($got - $want) <= $tolerance}] "ctrl_cosim.$name = $got, expected $want"
}

# Read the trace: bias wait from cycle 21, hold from cycle 271, first update on cycle 279
set states {}
if {[catch {open [file join $run_dir trace.txt]} handle]} {
    check 0 "no trace written"
} else {
    set header [gets $handle]
    check [string match "# cycle time_ps state*" $header] "trace header \"$header\""
    while {[gets $handle line] >= 0} {
        lassign $line cycle time state lock code fine band
        dict set states $cycle $state
    }
    close $handle
    check [expr {[dict size $states] >= 290}] "trace has [dict size $states] cycles"
    check [expr {[dict get $states 20] == 0 && [dict get $states 21] == 1 && [dict get $states 270] == 1
                 && [dict get $states 271] == 9 && [dict get $states 278] == 9
                 && [dict get $states 279] == 5}] "bias wait on cycles 21 to 270, hold on 271 to 278, locking from 279"
}

# Run a malformed script, which must stop the run
copy_script logic_bad_script.txt
if {[catch {spice::run $run_dir $deck lawtick_ctrl_cosim_bad.log} message]} {
    check [string match "*Error: lawtick_ctrl_cosim*" $message] "malformed script stops the run: [string range $message 0 120]"
} else {
    check 0 "malformed script did not stop the run"
}

puts "ctrl_cosim: $passed passed, $failed failed"
exit [expr {$failed != 0}]
