# ngspice runs for Lawtick benches

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Read the corners of the locked limits file
proc spice::corners {} {
    variable root
    set handle [open [file join $root signoff lawtick.limits.toml]]
    set text [read $handle]
    close $handle
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first "\n\[" $rest]
        if {$end >= 0} { set rest [string range $rest 0 $end] }
        set corner [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $rest -> value]} {
                error "spice: corner without $key in the limits file"
            }
            dict set corner $key $value
        }
        if {![regexp -line {^params\s*=\s*\{(.*)\}} $rest -> params]} {
            error "spice: corner [dict get $corner name] has no params"
        }
        set values [dict create]
        foreach pair [split $params ,] {
            lassign [split $pair =] key value
            dict set values [string trim $key] [string trim $value]
        }
        dict set corner params $values
        dict set corners [dict get $corner name] $corner
    }
    if {[dict size $corners] == 0} { error "spice: no corner in the limits file" }

    # Merge the extra corners, which may not shadow a corner of the limits file
    variable extra_corners
    if {![info exists extra_corners]} {
        source [file join $root bench lib corners.tcl]
    }
    dict for {name corner} $extra_corners {
        if {[dict exists $corners $name]} { error "spice: extra corner '$name' is also in the limits file" }
        foreach key {process vdd temp params} {
            if {![dict exists $corner $key]} { error "spice: extra corner '$name' has no $key" }
        }
        dict set corners $name [dict merge [dict create name $name] $corner]
    }

    # Scale every wire load for the doubled-load runs
    set scale [wire_scale]
    if {$scale != 1} {
        dict for {name corner} $corners {
            if {![dict exists $corner params wire_ff]} { error "spice: corner '$name' has no wire_ff" }
            dict set corners $name params wire_ff [expr {$scale * [dict get $corner params wire_ff]}]
        }
    }
    return $corners
}

# Factor on wire_ff from LAWTICK_WIRE_SCALE, 1 when it is not set
#
# A run under signoff takes its header from signoff, which would not see the
# factor, so the two are never combined.
proc spice::wire_scale {} {
    global env
    if {![info exists env(LAWTICK_WIRE_SCALE)] || $env(LAWTICK_WIRE_SCALE) eq ""} { return 1 }
    set scale $env(LAWTICK_WIRE_SCALE)
    if {![string is double -strict $scale] || $scale <= 0} {
        error "spice: LAWTICK_WIRE_SCALE '$scale' is not a positive number"
    }
    if {[info exists env(SIGNOFF_CORNER)]} {
        error "spice: LAWTICK_WIRE_SCALE is set in a run under signoff, whose header would ignore it"
    }
    return $scale
}

# Header of models and parameters, from signoff when it runs the bench
proc spice::header {{corner tt}} {
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        return ".include $env(SIGNOFF_HEADER)"
    }
    set corners [corners]
    if {![dict exists $corners $corner]} { error "spice: no corner named '$corner'" }
    set c [dict get $corners $corner]
    set process [string toupper [dict get $c process]]
    set lines [list "* $corner" \
        ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]"]
    dict for {key value} [dict get $c params] {
        lappend lines ".param $key=$value"
    }
    return [join $lines \n]
}

# Corner name and supply of this run
proc spice::corner_name {{fallback tt}} {
    global env
    if {[info exists env(SIGNOFF_CORNER)]} { return $env(SIGNOFF_CORNER) }
    return $fallback
}

proc spice::vdd {{corner tt}} {
    global env
    if {[info exists env(SIGNOFF_VDD)]} { return $env(SIGNOFF_VDD) }
    return [dict get [corners] $corner vdd]
}

proc spice::param {name {corner tt}} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {[info exists env($key)]} { return $env($key) }
    return [dict get [corners] $corner params $name]
}

# Built block netlists, from signoff when it runs the bench
proc spice::netlist_include {{names {}}} {
    global env
    variable root
    set lines {}
    if {[info exists env(SIGNOFF_NETLIST)]} {
        lappend lines ".include $env(SIGNOFF_NETLIST)"
    } else {
        foreach file [lsort [glob -nocomplain [file join $root build cells *.sp]]] {
            if {[llength $names] && [file rootname [file tail $file]] ni $names} continue
            lappend lines ".include $file"
        }
    }
    foreach file [lsort [glob -nocomplain [file join $root build spice *.sp]]] {
        if {[llength $names] && [file rootname [file tail $file]] ni $names} continue
        lappend lines ".include $file"
    }
    return [join $lines \n]
}

# Guess of the TDC's sampling clocks with CKREF low
#
# instance is the TDC's path in the deck, such as xtdc or xlawtick.xtdc.
# Without this guess the operating point at ff fails through gmin and source
# stepping.
proc spice::tdc_nodeset {instance vdd} {
    set pairs {}
    foreach {node level} [list delay8 0 sample_n $vdd sample 0 sample_match 0 sample_b $vdd] {
        lappend pairs "v($instance.$node)=$level"
    }
    return ".nodeset [join $pairs { }]"
}

# Drivers of a TDC deck: REF_IN over its route into the reference buffer,
# CKREF's clock load, and DIV from the divider's output stage
proc spice::tdc_drivers {ref_pwl div_pwl} {
    return "* Supplies
Vtdc vtdc 0 {vdd}
Vbuffer vbuffer 0 {vdd}
Vdivider vdivider 0 {vdd}

* Reference clock from the pad receiver over its route
Vsource source 0 pwl($ref_pwl)
Rsource source ref_in {1k*res_factor}
Croute ref_in 0 {2f*cap_factor}
Xrefbuf ref_in ckref vbuffer 0 refbuf

* Logic clock tree on CKREF
Cclock ckref 0 {28f*cap_factor}

* Divider output stage
Vdivsource div_source 0 pwl($div_pwl)
Ndivp div div_source vdivider vdivider pmos_lvt l=20n nfin=2 nf=1
Ndivn div div_source 0 0 nmos_lvt l=20n nfin=2 nf=1
"
}

# Run folder of a bench, inside signoff's own folder when it runs the bench
proc spice::run_dir {name corner} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir [file join $env(SIGNOFF_DIR) $name]
    } else {
        # Keep a run with scaled wire load apart from the normal one
        set scale [wire_scale]
        if {$scale != 1} { append corner _wire[format %g $scale] }
        set dir [file join $root build work $name $corner]
    }
    file mkdir $dir
    return $dir
}

# Write .spiceinit so that ngspice loads the FinFET model, and any other
# compiled Verilog-A, on one thread
proc spice::prepare {dir {osdi {}}} {
    global env
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "osdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    foreach library $osdi { puts $handle "osdi $library" }
    close $handle
}

# Run one deck in batch mode and fail on any error or unfinished analysis
proc spice::run {dir deck {log ""} {osdi {}}} {
    prepare $dir $osdi
    if {$log eq ""} { set log [file rootname [file tail $deck]].log }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck -o $log 2>@1} output]
    set handle [open $log]
    set text [read $handle]
    close $handle
    cd $here
    if {$status} {
        set reason [string trim $output]
        if {[regexp -line {(?i)^.*error.*$} $text line]} { set reason [string trim $line] }
        error "spice: ngspice failed on $deck in $dir: $reason"
    }
    # A singular matrix while gmin stepping looks for the operating point is
    # recovered from, so it counts only when the operating point then fails,
    # which the first pattern catches
    foreach pattern {{(?i)^\s*error.*$} {(?i)^.*timestep too small.*$} {(?i)^.*no such file.*$} {(?i)^.*could not find.*$}} {
        if {[regexp -line $pattern $text line]} {
            error "spice: $deck in $dir: [string trim $line]"
        }
    }
    if {![regexp {analysis_done} $text]} {
        error "spice: $deck in $dir did not finish its analysis"
    }
    return $text
}

# Values printed as "name = number" in a log
proc spice::values {text} {
    set values [dict create]
    foreach {-> name value} [regexp -all -line -inline {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

# CPU seconds of the finished child processes, ngspice runs included
proc spice::child_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
            error "spice: no clock tick rate for the CPU count"
        }
    }
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    # Take cutime and cstime, fields 16 and 17 of the line
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}
