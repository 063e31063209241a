#!/usr/bin/env tclsh
# Loop filter power from a trace

set root [file dirname [file dirname [file normalize [info script]]]]

set period_ps 4000
set retime_delay_ps 25
set wire_load_ff 0.5
set unannotated_limit 0.01
set min_cycles 16
set tool_timeout_s 120
set defaults [dict create kp 211 ki 289 fine_preset 128]
set limits [dict create kp 2047 ki 4095 fine_preset 255]

proc fail {message} {
    puts "logic_power: FAIL $message"
    exit 1
}

proc step {message} {
    puts "logic_power: $message"
    flush stdout
}

# Run a tool with a time limit and keep its log
proc run_tool {name log args} {
    global tool_timeout_s
    step "running $name"
    set started [clock milliseconds]
    set status [catch {exec timeout $tool_timeout_s {*}$args >& $log} result options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            fail "$name timed out after $tool_timeout_s s (log $log)"
        }
        fail "$name exited with status $code (log $log)"
    }
    step [format "%s done in %.1f s" $name $seconds]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Parse a trace into one thermometer word per reference cycle
# A line holds a decoded code (0 to 16), sixteen TDC bits with tdc[15] first,
# or a setting (kp, ki, fine_preset). Anything else rejects the trace.
proc parse_trace {path} {
    global defaults limits
    set settings $defaults
    set words {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(kp|ki|fine_preset)\s*=\s*([0-9]+)$} $line -> key value]} {
            scan $value %d value
            if {$value > [dict get $limits $key]} {
                fail "$path line $number: $key = $value is out of range"
            }
            dict set settings $key $value
        } elseif {[regexp {^[0-9]{1,2}$} $line]} {
            scan $line %d code
            if {$code > 16} {
                fail "$path line $number: code $code is above 16"
            }
            lappend words [format %04x [expr {(1 << $code) - 1}]]
        } elseif {[regexp {^[01]{16}$} $line]} {
            lappend words [format %04x [expr "0b$line"]]
        } else {
            fail "$path line $number: cannot read \"$line\""
        }
    }
    return [list $settings $words]
}

# Check the arguments and tools
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts "usage: tclsh flow/logic_power.tcl TRACE \[RUN_DIR\]"
    exit 2
}
set trace [file normalize [lindex $argv 0]]
if {[llength $argv] == 2} {
    set run_dir [file normalize [lindex $argv 1]]
} else {
    set run_dir $root/build/work/power/run
}

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set platform $env(FLOW_HOME)/platforms/asap7
set lib_dir $platform/lib/NLDM
set cell_models $platform/verilog/stdcell
set libs [list \
    $lib_dir/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz \
    $lib_dir/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib \
    $lib_dir/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz]
set models [list \
    $cell_models/asap7sc7p5t_AO_RVT_TT_201020.v \
    $cell_models/asap7sc7p5t_INVBUF_RVT_TT_201020.v \
    $cell_models/asap7sc7p5t_OA_RVT_TT_201020.v \
    $cell_models/asap7sc7p5t_SEQ_RVT_TT_220101.v \
    $cell_models/asap7sc7p5t_SIMPLE_RVT_TT_201020.v]
foreach path [concat $libs $models] {
    if {![file readable $path]} {
        fail "missing platform file $path"
    }
}
foreach tool {yosys iverilog vvp sta timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Read the trace
if {![file isfile $trace] || ![file readable $trace]} {
    fail "trace $trace is missing"
}
lassign [parse_trace $trace] settings words
set cycles [llength $words]
if {$cycles < $min_cycles} {
    fail "trace $trace has $cycles cycles, fewer than $min_cycles"
}
step "trace $trace: $cycles cycles, kp [dict get $settings kp],\
ki [dict get $settings ki], fine_preset [dict get $settings fine_preset]"

# Clear the run folder
file delete -force $run_dir
file mkdir $run_dir
write_text $run_dir/tdc_words.hex "[join $words \n]\n"

# Synthesise
set env(TMPDIR) /tmp
set env(POWER_RUN_DIR) $run_dir
set env(POWER_LIBS) $libs
run_tool yosys $run_dir/yosys.log yosys -c $root/flow/synth_filter.tcl
set netlist $run_dir/lawtick_filter_netlist.v
if {![file exists $netlist] || ![file exists $run_dir/synth_stat.txt]} {
    fail "yosys wrote no netlist or statistics"
}
if {![regexp -line {^\s*([0-9]+)\s+[0-9.]+\s+cells$} [read_text $run_dir/synth_stat.txt] -> cells]} {
    fail "no cell count in $run_dir/synth_stat.txt"
}
step "netlist has $cells cells"

# Replay the trace into the RTL and the netlist
# The cell models are simulated without delays, so glitches inside a cycle
# carry no activity.
set tb $root/tb/lawtick_filter_activity_tb.sv
set plusargs [list +words=$run_dir/tdc_words.hex +cycles=$cycles \
    +fine_preset=[dict get $settings fine_preset] \
    +kp=[dict get $settings kp] +ki=[dict get $settings ki]]
run_tool "iverilog (RTL)" $run_dir/iverilog_rtl.log \
    iverilog -g2012 -Wall -o $run_dir/activity_rtl.vvp $root/rtl/lawtick_filter.sv $tb
run_tool "vvp (RTL)" $run_dir/vvp_rtl.log \
    vvp -n $run_dir/activity_rtl.vvp {*}$plusargs \
    +vcd=$run_dir/activity_rtl.vcd +fine_log=$run_dir/fine_rtl.txt

# The cell models contain specify blocks that Icarus reports as unsupported.
# They carry no delay here, so the messages are expected.
run_tool "iverilog (netlist)" $run_dir/iverilog_netlist.log \
    iverilog -g2012 -Wall -Wno-timescale -o $run_dir/activity_netlist.vvp \
    $tb $netlist {*}$models
run_tool "vvp (netlist)" $run_dir/vvp_netlist.log \
    vvp -n $run_dir/activity_netlist.vvp {*}$plusargs \
    +vcd=$run_dir/activity_netlist.vcd +fine_log=$run_dir/fine_netlist.txt

# Compare the netlist with the RTL
set rtl_lines [split [string trim [read_text $run_dir/fine_rtl.txt]] \n]
set netlist_lines [split [string trim [read_text $run_dir/fine_netlist.txt]] \n]
if {[llength $rtl_lines] != $cycles || [llength $netlist_lines] != $cycles} {
    fail "the replay logged [llength $rtl_lines] and [llength $netlist_lines]\
lines for $cycles cycles"
}
foreach rtl_line $rtl_lines netlist_line $netlist_lines {
    if {![regexp {^[0-9]+ [0-9]+ [0-9]+$} $netlist_line] || $rtl_line ne $netlist_line} {
        fail "netlist and RTL differ: cycle, code, fine \"$rtl_line\" against \"$netlist_line\""
    }
}
step "netlist matches the RTL on every cycle of the trace"

# Compute the power at the typical corner
set sta_script [string map [list \
    @LIBS@ $libs \
    @NETLIST@ $netlist \
    @PERIOD@ $period_ps \
    @HALF@ [expr {$period_ps / 2}] \
    @RETIME@ $retime_delay_ps \
    @WIRE@ $wire_load_ff \
    @VCD@ $run_dir/activity_netlist.vcd] {
suppress_msg 1212
foreach lib {@LIBS@} {
    read_liberty $lib
}
read_verilog @NETLIST@
link_design lawtick_filter

create_clock -name ckref -period @PERIOD@ [get_ports ckref]
set_input_delay -clock ckref -clock_fall @RETIME@ [get_ports tdc*]
set_load @WIRE@ [get_nets *]

read_vcd -scope lawtick_filter_activity_tb/dut @VCD@

set pins 0
set missing {}
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
    if {[get_property $pin direction] eq "internal"} {
        continue
    }
    incr pins
    set origin [lindex [get_property $pin activity] 2]
    if {$origin ne "vcd" && $origin ne "clock"} {
        lappend missing [get_full_name $pin]
    }
}
puts "power.pins $pins"
puts "power.missing [llength $missing]"
foreach name [lrange $missing 0 9] {
    puts "power.missing_pin $name"
}

report_power -digits 4
puts "power.design [sta::design_power [sta::cmd_scene]]"
}]
write_text $run_dir/power.tcl $sta_script
run_tool sta $run_dir/sta.log sta -no_splash -exit $run_dir/power.tcl

# Read the figures
set sta_log [read_text $run_dir/sta.log]
# Treat every message as a failure, because the one expected warning is suppressed
# and a VCD warning (no transitions, wrong clock period) spoils the activity.
foreach line [regexp -all -inline -line {^(?:Error|Warning).*$} $sta_log] {
    fail "sta: $line"
}
if {![regexp -line {^power\.pins ([0-9]+)$} $sta_log -> pins]
    || ![regexp -line {^power\.missing ([0-9]+)$} $sta_log -> missing]
    || ![regexp -line {^power\.design (.*)$} $sta_log -> design]} {
    fail "no power figures in $run_dir/sta.log"
}
foreach name [regexp -all -inline -line {^power\.missing_pin \S+$} $sta_log] {
    step "pin without activity: [lindex $name 1]"
}
set share [expr {double($missing) / $pins}]
step [format "%d of %d pins without activity from the trace (%.2f %%)" \
    $missing $pins [expr {100.0 * $share}]]
if {$share > $unannotated_limit} {
    fail [format "more than %.0f %% of the pins have no activity" \
        [expr {100.0 * $unannotated_limit}]]
}

lassign $design internal switching leakage total
foreach value [list $internal $switching $leakage $total] {
    if {![string is double -strict $value] || $value < 0} {
        fail "unreadable power figure \"$value\" in $run_dir/sta.log"
    }
}
if {$total <= 0} {
    fail "the total power is zero"
}
set sum_mw [expr {1e3 * ($internal + $switching + $leakage)}]
step [format "internal %.5f mW, switching %.5f mW, leakage %.6f mW" \
    [expr {1e3 * $internal}] [expr {1e3 * $switching}] [expr {1e3 * $leakage}]]
puts [format "logic_power_mw = %.5f" $sum_mw]
