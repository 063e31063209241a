#!/usr/bin/env tclsh
# Control logic power from a run's trace

set root [file dirname [file dirname [file normalize [info script]]]]

set period_ps 4000
set retime_delay_ps 25
set div_delay_ps 500
set wire_load_ff 0.5
set unannotated_limit 0.01
set min_cycles 16
set max_cycles [expr {1 << 20}]
set max_writes 1024
set tool_timeout_s 300
set trace_columns {cycle time_ps state lock code fine band gate_en dco_en cal_failed}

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

proc check_readable {kind path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$kind $path is missing"
    }
}

# Parse a register script into writes
# The rules are those of the d_cosim wrapper's +script: CYCLE ADDR DATA, cycles
# rising from 1, DATA in decimal or 0x hex. A line the wrapper would refuse
# fails here too.
proc parse_script {path} {
    global max_writes
    set writes {}
    set last_cycle 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([0-9]{1,9})\s+([0-9]{1,9})\s+(0[xX][0-9a-fA-F]{1,8}|[0-9]{1,10})$} \
                $line -> cycle addr data]} {
            fail "$path line $number: cannot read \"$line\""
        }
        scan $cycle %d cycle
        scan $addr %d addr
        if {[string match -nocase 0x* $data]} {
            scan [string range $data 2 end] %x data
        } else {
            scan $data %lld data
        }
        if {$cycle <= $last_cycle} {
            fail "$path line $number: cycle $cycle is not after the last write"
        }
        if {$addr > 7} {
            fail "$path line $number: address $addr is outside 0 to 7"
        }
        if {$data > 0xFFFFFFFF} {
            fail "$path line $number: data $data does not fit 32 bits"
        }
        if {[llength $writes] == $max_writes} {
            fail "$path line $number: more than $max_writes writes"
        }
        lappend writes [list $cycle $addr $data]
        set last_cycle $cycle
    }
    return $writes
}

# Parse a wrapper trace into one row per reference cycle
# Rows must run 1, 2, 3 and so on, and every column must be a number.
proc parse_trace {path} {
    global trace_columns max_cycles
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $trace_columns]} {
            fail "$path line $number: cannot read \"$line\""
        }
        foreach field $fields {
            if {![regexp {^[0-9]{1,15}$} $field]} {
                fail "$path line $number: cannot read \"$line\""
            }
        }
        set row [dict create]
        foreach name $trace_columns field $fields {
            scan $field %lld value
            dict set row $name $value
        }
        set expected [expr {[llength $rows] + 1}]
        if {[dict get $row cycle] != $expected} {
            fail "$path line $number: cycle [dict get $row cycle] where $expected is due"
        }
        if {[dict get $row code] > 16} {
            fail "$path line $number: code [dict get $row code] is above 16"
        }
        if {$expected > $max_cycles} {
            fail "$path line $number: more than $max_cycles cycles"
        }
        lappend rows $row
    }
    return $rows
}

# Check the arguments
set usage "usage: tclsh flow/logic_power.tcl --script SCRIPT \[--from CYCLE\] \[--netlist SYNTH_DIR\] TRACE \[RUN_DIR\]"
set script ""
set synth_dir ""
set dump_from 1
set positional {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set argument [lindex $argv $k]
    switch -- $argument {
        --script {
            incr k
            if {$k >= [llength $argv]} { puts $usage; exit 2 }
            set script [file normalize [lindex $argv $k]]
        }
        --netlist {
            incr k
            if {$k >= [llength $argv]} { puts $usage; exit 2 }
            set synth_dir [file normalize [lindex $argv $k]]
        }
        --from {
            incr k
            set dump_from [lindex $argv $k]
            if {![regexp {^[1-9][0-9]{0,6}$} $dump_from]} { puts $usage; exit 2 }
        }
        default {
            if {[string match -* $argument]} { puts $usage; exit 2 }
            lappend positional $argument
        }
    }
}
if {$script eq "" || [llength $positional] < 1 || [llength $positional] > 2} {
    puts $usage
    exit 2
}
set trace [file normalize [lindex $positional 0]]
if {[llength $positional] == 2} {
    set run_dir [file normalize [lindex $positional 1]]
} else {
    set run_dir $root/build/work/power/run
}

# Check the tools and the platform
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

# List the logic sources
# Every module in rtl/ except the d_cosim wrappers, read as it is at run time
set sources {}
foreach path [lsort [glob -nocomplain -directory $root/rtl *.sv]] {
    if {![string match *_cosim.sv $path]} {
        lappend sources $path
    }
}
if {[lsearch -exact $sources $root/rtl/lawtick_ctrl.sv] < 0} {
    fail "source $root/rtl/lawtick_ctrl.sv is missing"
}
set tb $root/tb/lawtick_ctrl_activity_tb.sv
check_readable testbench $tb
step "sources: [join [lmap path $sources {file tail $path}] {, }]"

# Fingerprint the synthesis inputs
# A netlist from an earlier run is taken only when it was made from sources
# and a synthesis script of exactly this content.
proc synth_key {sources libs} {
    global root
    set key {}
    foreach line [split [string trim [exec sha256sum {*}$sources $root/flow/synth_ctrl.tcl]] \n] {
        lappend key [lindex $line 0]
    }
    return [concat $key [lmap lib $libs {file tail $lib}]]
}
set key [synth_key $sources $libs]
set synth_files {lawtick_ctrl_netlist.v synth_stat.txt synth_key.txt}
if {$synth_dir ne ""} {
    if {$synth_dir eq $run_dir} {
        fail "--netlist $synth_dir is the run folder, which is cleared"
    }
    foreach name $synth_files {
        check_readable "synthesis file" $synth_dir/$name
    }
    if {[string trim [read_text $synth_dir/synth_key.txt]] ne $key} {
        fail "the netlist in $synth_dir was synthesised from other sources or another synthesis script"
    }
    step "netlist taken from $synth_dir"
}

# Read the script and the trace
check_readable script $script
check_readable trace $trace
set writes [parse_script $script]
set rows [parse_trace $trace]
set cycles [llength $rows]
if {$dump_from > $cycles} {
    fail "--from $dump_from is beyond the last cycle $cycles of the trace"
}
set window [expr {$cycles - $dump_from + 1}]
if {$window < $min_cycles} {
    fail "trace $trace gives $window cycles of activity, fewer than $min_cycles"
}
foreach write $writes {
    if {[lindex $write 0] > $cycles} {
        fail "script $script writes on cycle [lindex $write 0], after the last cycle $cycles of the trace"
    }
}
step "trace $trace: $cycles cycles, activity from cycle $dump_from"
step "script $script: [llength $writes] register writes"

# Clear the run folder and write the stimulus
file delete -force $run_dir
file mkdir $run_dir
set words {}
foreach row $rows {
    lappend words [format %04x [expr {(1 << [dict get $row code]) - 1}]]
}
write_text $run_dir/tdc_words.hex "[join $words \n]\n"
set packed {}
foreach write $writes {
    lassign $write cycle addr data
    lappend packed [format %06x%02x%08x $cycle $addr $data]
}
write_text $run_dir/writes.hex [expr {[llength $packed] ? "[join $packed \n]\n" : ""}]
write_text $run_dir/sources.txt "[join $sources \n]\n"

# Synthesise, or copy the earlier run's netlist
if {$synth_dir eq ""} {
    set env(TMPDIR) /tmp
    set env(POWER_RUN_DIR) $run_dir
    set env(POWER_LIBS) $libs
    run_tool yosys $run_dir/yosys.log yosys -c $root/flow/synth_ctrl.tcl
    write_text $run_dir/synth_key.txt "$key\n"
} else {
    foreach name $synth_files {
        file copy $synth_dir/$name $run_dir/$name
    }
}
set netlist $run_dir/lawtick_ctrl_netlist.v
if {![file exists $netlist] || ![file exists $run_dir/synth_stat.txt]} {
    fail "yosys wrote no netlist or statistics"
}
set stat [read_text $run_dir/synth_stat.txt]
if {![regexp -line {^\s*([0-9]+)\s+\S+\s+cells$} $stat -> cells]
    || ![regexp -line {^\s*Chip area for module .*: ([0-9.]+)$} $stat -> area]} {
    fail "no cell count or area in $run_dir/synth_stat.txt"
}
set flops 0
foreach {line count} [regexp -all -inline -line {^\s*([0-9]+)\s+\S+\s+DFF\S+$} $stat] {
    incr flops $count
}
step [format "netlist %s with %d cells (%d flip-flops), %.1f um2" \
    [expr {$synth_dir eq "" ? "synthesised" : "taken"}] $cells $flops $area]

# Replay the trace into the RTL and the netlist
# The cell models are simulated without delays, so glitches inside a cycle
# carry no activity.
set plusargs [list +words=$run_dir/tdc_words.hex +cycles=$cycles \
    +writes=$run_dir/writes.hex +write_count=[llength $writes] +dump_from=$dump_from]
run_tool "iverilog (RTL)" $run_dir/iverilog_rtl.log \
    iverilog -g2012 -Wall -o $run_dir/activity_rtl.vvp {*}$sources $tb
run_tool "vvp (RTL)" $run_dir/vvp_rtl.log \
    vvp -n $run_dir/activity_rtl.vvp {*}$plusargs \
    +vcd=$run_dir/activity_rtl.vcd +log=$run_dir/outputs_rtl.txt

# Compile the netlist replay, or take the earlier run's
# The earlier run's is taken only when it was compiled from exactly this
# testbench, netlist and cell models.
# The cell models contain specify blocks that Icarus reports as unsupported.
# They carry no delay here, so the messages are expected.
set replay_key {}
foreach line [split [string trim [exec sha256sum $tb $netlist {*}$models]] \n] {
    lappend replay_key [lindex $line 0]
}
if {$synth_dir ne "" && [file isfile $synth_dir/activity_netlist.vvp]
        && [file isfile $synth_dir/replay_key.txt]
        && [string trim [read_text $synth_dir/replay_key.txt]] eq $replay_key} {
    file copy $synth_dir/activity_netlist.vvp $run_dir/activity_netlist.vvp
    step "netlist replay taken from $synth_dir"
} else {
    run_tool "iverilog (netlist)" $run_dir/iverilog_netlist.log \
        iverilog -g2012 -Wall -Wno-timescale -o $run_dir/activity_netlist.vvp \
        $tb $netlist {*}$models
}
write_text $run_dir/replay_key.txt "$replay_key\n"
run_tool "vvp (netlist)" $run_dir/vvp_netlist.log \
    vvp -n $run_dir/activity_netlist.vvp {*}$plusargs \
    +vcd=$run_dir/activity_netlist.vcd +log=$run_dir/outputs_netlist.txt
foreach log [list $run_dir/vvp_rtl.log $run_dir/vvp_netlist.log] {
    foreach line [regexp -all -inline -line {^.*(?:Error|FATAL|fatal).*$} [read_text $log]] {
        fail "replay: $line"
    }
}

# Compare the netlist with the RTL
# Each line holds the cycle, bus_rdata, bias_en, dco_en, div_rstb, gate_en,
# div_n, band and fine, a quarter cycle after the rising edge.
set output_pattern {^([0-9]+) ([0-9a-f]{8}) ([01]) ([01]) ([01]) ([01]) ([0-9]+) ([0-9]+) ([0-9]+)$}
set rtl_lines [split [string trim [read_text $run_dir/outputs_rtl.txt]] \n]
set netlist_lines [split [string trim [read_text $run_dir/outputs_netlist.txt]] \n]
if {[llength $rtl_lines] != $cycles || [llength $netlist_lines] != $cycles} {
    fail "the replay logged [llength $rtl_lines] and [llength $netlist_lines]\
lines for $cycles cycles"
}
foreach rtl_line $rtl_lines netlist_line $netlist_lines {
    if {![regexp $output_pattern $rtl_line] || $rtl_line ne $netlist_line} {
        fail "netlist and RTL differ: \"$rtl_line\" against \"$netlist_line\"\
(cycle bus_rdata bias_en dco_en div_rstb gate_en div_n band fine)"
    }
}
step "netlist matches the RTL on every output and cycle of the trace"

# Compare the replay with the trace
# The replay drives DIV at the reference rate, so a run that counts DIV
# (band search, gain measurement) can part from its trace. That is reported,
# not failed.
set agree 0
set first_apart ""
foreach row $rows rtl_line $rtl_lines {
    regexp $output_pattern $rtl_line -> cycle rdata bias dco rstb gate div_n band fine
    if {$fine == [dict get $row fine] && $band == [dict get $row band]
        && $gate == [dict get $row gate_en] && $dco == [dict get $row dco_en]} {
        incr agree
    } elseif {$first_apart eq ""} {
        set first_apart $cycle
    }
}
step "replay follows the trace's fine, band, gate_en and dco_en on $agree of $cycles cycles"
if {$first_apart ne ""} {
    step "replay first parts from the trace on cycle $first_apart"
}

# Compute the power at the typical corner
set sta_script [string map [list \
    @LIBS@ $libs \
    @NETLIST@ $netlist \
    @PERIOD@ $period_ps \
    @DIV_RISE@ $div_delay_ps \
    @DIV_FALL@ [expr {$div_delay_ps + $period_ps / 2}] \
    @RETIME@ $retime_delay_ps \
    @WIRE@ $wire_load_ff \
    @VCD@ $run_dir/activity_netlist.vcd] {
suppress_msg 1212
foreach lib {@LIBS@} {
    read_liberty $lib
}
read_verilog @NETLIST@
link_design lawtick_ctrl

create_clock -name ckref -period @PERIOD@ [get_ports ckref]
create_clock -name div -period @PERIOD@ -waveform {@DIV_RISE@ @DIV_FALL@} [get_ports div]
set_clock_groups -asynchronous -group ckref -group div
set_input_delay -clock ckref -clock_fall @RETIME@ [get_ports {tdc* bus_write bus_addr* bus_wdata*}]
set_load @WIRE@ [get_nets *]

read_vcd -scope lawtick_ctrl_activity_tb/dut @VCD@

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
report_units
foreach clock {ckref div} {
    report_net -digits 4 $clock
}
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
if {$pins == 0} {
    fail "sta found no pins"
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

# Add the switching of the two clock nets
# OpenSTA charges a net's switching to the cell that drives it, and the
# clock nets are driven by ports, so each is added as C V^2 f from its load.
# C is the middle of the rise and fall range that report_net gives.
if {![regexp -line {^\s*capacitance 1fF$} $sta_log]} {
    fail "sta does not report capacitance in fF"
}
if {![regexp -line {voltage_map\s*\(\s*VDD\s*,\s*([0-9.]+)\s*\)} \
        [read_text [lsearch -inline -glob $libs *_SEQ_*]] -> supply_v]} {
    fail "no VDD voltage in the sequential library"
}
set sta_lines [split $sta_log \n]
set clock_switching 0.0
foreach clock {ckref div} {
    set first [lsearch -exact $sta_lines "Net $clock"]
    set report [join [lrange $sta_lines $first [expr {$first + 6}]] \n]
    if {$first < 0
        || ![regexp -line {^ Total capacitance: ([0-9.]+)(?:-([0-9.]+))?$} $report -> low high]
        || ![regexp -line {^ Number of loads: ([0-9]+)$} $report -> loads]} {
        fail "no load of the $clock net in $run_dir/sta.log"
    }
    if {$high eq ""} {
        set high $low
    }
    set load_ff [expr {($low + $high) / 2.0}]
    set net_power [expr {$load_ff * 1e-15 * $supply_v ** 2 * 1e12 / $period_ps}]
    step [format "%s net: %d loads, %.1f fF, %.5f mW" $clock $loads $load_ff [expr {1e3 * $net_power}]]
    set clock_switching [expr {$clock_switching + $net_power}]
}
set switching [expr {$switching + $clock_switching}]

set sum_mw [expr {1e3 * ($internal + $switching + $leakage)}]
step [format "internal %.5f mW, switching %.5f mW (clock nets %.5f mW), leakage %.6f mW" \
    [expr {1e3 * $internal}] [expr {1e3 * $switching}] [expr {1e3 * $clock_switching}] \
    [expr {1e3 * $leakage}]]
puts "logic_power_netlist = [expr {$synth_dir eq "" ? "synthesised" : "taken"}]"
puts "logic_power_cells = $cells"
puts [format "logic_power_mw = %.5f" $sum_mw]
