# Lawtick loop filter d_cosim smoke run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]

set run_dir [file join $root build work logic]
set deck [file join $root tb cosim_smoke.sp]
set vvp lawtick_filter_cosim.vvp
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

# Step the fixed-point filter, as in lawtick_filter
# A negative integrator stands for the preset before the first update.
proc filter_step {integ code preset kp ki} {
    set error [expr {8 - $code}]
    if {$integ < 0} { set integ [expr {$preset << 15}] }
    set integ [expr {min(max($integ + $ki * $error, 0), (1 << 25) - 1)}]
    set fine [expr {($integ + $kp * $error * 128 + 16384) >> 15}]
    return [list $integ [expr {min(max($fine, 0), 1023)}]]
}

# Compile the wrapper
file mkdir $run_dir
puts "smoke: compiling $vvp"
if {[catch {exec iverilog -g2012 -o [file join $run_dir $vvp] \
        [file join $root rtl lawtick_filter.sv] [file join $root rtl lawtick_filter_cosim.sv]} message]} {
    puts "smoke: iverilog failed: $message"
    exit 1
}

# Take the settings from the deck
set handle [open $deck]
set text [read $handle]
close $handle
foreach name {fine_preset kp ki} {
    if {![regexp "\\+$name=(\\d+)" $text -> value]} {
        puts "smoke: no +$name in $deck"
        exit 1
    }
    set $name $value
}

# Predict the code after each update edge from 13 ns on
set integ -1
set fine $fine_preset
set expected [dict create fine_in_reset $fine_preset]
set names {{} {} fine_before_early fine_after_early fine_after_return fine_after_late fine_end}
foreach code {8 8 8 11 8 5 8} name $names {
    lassign [filter_step $integ $code $fine_preset $kp $ki] integ fine
    if {$name ne ""} { dict set expected $name $fine }
}

# Run the deck
puts "smoke: running ngspice in $run_dir"
if {[catch {spice::run $run_dir $deck cosim_smoke.log} log]} {
    puts "smoke: $log"
    exit 1
}
set values [spice::values $log]

# Compare the codes
set measured [dict create]
dict for {name want} $expected {
    if {![dict exists $values cosim.$name]} {
        check 0 "cosim.$name was not measured"
        dict set measured $name nan
        continue
    }
    set got [dict get $values cosim.$name]
    dict set measured $name $got
    puts "cosim.$name = $got"
    check [expr {abs($got - $want) < 0.01}] "$name is $want"
}
check [expr {[dict get $measured fine_after_early] < [dict get $measured fine_before_early]}] \
    "early code lowers fine"
check [expr {[dict get $measured fine_after_late] > [dict get $measured fine_after_return]}] \
    "late code raises fine"

# Check the delay from the sampling edge
foreach name {update_delay_cycles update_lag_ps} {
    if {![dict exists $values cosim.$name]} {
        check 0 "cosim.$name was not measured"
        set $name nan
        continue
    }
    set $name [dict get $values cosim.$name]
    puts "cosim.$name = [set $name]"
}
check [expr {abs($update_delay_cycles - 1.0) < 0.005}] "fine moves one reference cycle after sampling"
check [expr {$update_lag_ps >= 0 && $update_lag_ps < 10}] "fine moves within 10 ps of the clock edge"

# Drop +ki and expect the run to stop
puts "smoke: running without +ki"
set broken [file join $run_dir cosim_smoke_no_ki.sp]
regsub {\s*"\+ki=\d+"} $text {} stripped
set handle [open $broken w]
puts -nonewline $handle $stripped
close $handle
set stopped [catch {spice::run $run_dir $broken cosim_smoke_no_ki.log} message]
set reported 0
if {[file exists [file join $run_dir cosim_smoke_no_ki.log]]} {
    set handle [open [file join $run_dir cosim_smoke_no_ki.log]]
    set reported [string match "*Error: lawtick_filter_cosim has no +ki*" [read $handle]]
    close $handle
}
check [expr {$stopped && $reported}] "a missing +ki stops the run"

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
