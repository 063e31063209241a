#!/usr/bin/env tclsh
# Lawtick logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
set tool_timeout_s 900

if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set run_dir [file join $root build work logic_bench]
}
file mkdir $run_dir

set rtl {}
foreach name {divide filter regs lock band gain seq ctrl} {
    lappend rtl [file join $root rtl lawtick_$name.sv]
}
set plant [file join $root tb lawtick_plant.sv]
set wrapper [file join $root model lawtick_ctrl_cosim.sv]
set cases [file join $root tests cases]

proc fail {message} {
    puts "logic_bench: FAIL $message"
    exit 1
}

proc step {message} {
    puts "logic_bench: $message"
    flush stdout
}

# Echo a bench line, with every equals sign taken out so that only the
# figures below read as figures
proc echo {line} {
    puts "  [string map {= :} $line]"
}

# Compile one bench
proc compile {name args} {
    global run_dir
    set vvp [file join $run_dir $name.vvp]
    step "compiling $name"
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$args 2>@1} message]} {
        fail "iverilog failed on $name: $message"
    }
    if {$message ne ""} {
        fail "iverilog warned on $name: $message"
    }
    return $vvp
}

# Run one bench and keep its log
proc run {name vvp args} {
    global run_dir tool_timeout_s
    set log [file join $run_dir $name.log]
    step "running $name"
    set started [clock milliseconds]
    set status [catch {exec timeout $tool_timeout_s vvp -n $vvp {*}$args > $log 2>@1} result options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            fail "$name timed out after $tool_timeout_s s (log $log)"
        }
        step "$name exited with status $code (log $log)"
    }
    step [format "%s done in %.1f s" $name $seconds]
    return $text
}

# Read one figure that a bench printed on its own line
proc figure {name text key} {
    if {![regexp -line "^$key = (\[0-9\]+)\$" $text -> value]} {
        fail "$name printed no \"$key = N\" line"
    }
    return $value
}

# Controller cases around the plant
set vvp [compile lawtick_ctrl_tb {*}$rtl $plant [file join $root tb lawtick_ctrl_tb.sv]]
set text [run lawtick_ctrl_tb $vvp +cases=$cases]
foreach line [split $text \n] {
    if {[regexp {^(case |MISS |  FAIL |logic: |missed: )} $line]} {
        echo $line
    }
}
set failures [figure lawtick_ctrl_tb $text failures]
regexp -line {^logic: ([0-9]+) passed} $text -> checks

# Preset start through the d_cosim wrapper, and its malformed script
set vvp [compile lawtick_preset_tb {*}$rtl $wrapper $plant [file join $root tb lawtick_preset_tb.sv]]
set text [run lawtick_preset_tb $vvp +script=[file join $cases logic_preset_script.txt] \
    +trace=[file join $run_dir preset_trace.txt] +corner=[file join $cases logic_tt.txt]]
foreach line [split $text \n] {
    if {[regexp {^(FAIL |PASS |preset: )} $line]} {
        echo $line
    }
}
incr failures [figure lawtick_preset_tb $text failures]

set text [run lawtick_preset_tb_malformed $vvp +script=[file join $cases logic_bad_script.txt] \
    +corner=[file join $cases logic_tt.txt] +malformed]
set errors [regexp -all -line {^Error: lawtick_ctrl_cosim } $text]
incr failures [figure lawtick_preset_tb_malformed $text failures]
if {$errors == 6} {
    echo "PASS the wrapper reports each of the 6 malformed script lines"
} else {
    echo "FAIL the wrapper reported $errors of the 6 malformed script lines"
    incr failures
}

# Filter unit bench, which stops through $fatal after a failed check
set vvp [compile lawtick_filter_tb [file join $root rtl lawtick_filter.sv] \
    [file join $root tb lawtick_filter_tb.sv]]
set text [run lawtick_filter_tb $vvp]
if {![regexp -line {^([0-9]+) passed, ([0-9]+) failed$} $text -> filter_passed filter_failed]} {
    fail "lawtick_filter_tb printed no count of checks"
}
echo "filter: $filter_passed passed, $filter_failed failed"
incr failures $filter_failed

# Reset test
set vvp [compile lawtick_reset_tb {*}$rtl [file join $root tb lawtick_reset_tb.sv]]
set text [run lawtick_reset_tb $vvp]
foreach line [split $text \n] {
    if {[regexp {^(reset: |  unknown)} $line]} {
        echo $line
    }
}
set unknowns [figure lawtick_reset_tb $text reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
