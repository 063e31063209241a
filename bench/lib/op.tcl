# Operating-point starts for Lawtick decks

source [file join [file dirname [info script]] spice.tcl]

namespace eval op {
    # Shunts of the rough solution that seeds a deck which finds no operating
    # point on its own, tried in turn (doc/notes/crossing-cold-operating-point.md)
    variable rough_shunts {1e8 1e7}
    variable starts
    if {![info exists starts]} { set starts {first 0 setting 0 rough 0} }
}

# Count a deck's start: its first setting, a later one, or the rough solution
proc op::count_start {kind} {
    variable starts
    if {![dict exists $starts $kind]} { error "op: unknown kind of start '$kind'" }
    dict incr starts $kind
}

# Line that says how many decks needed a fallback start
proc op::report {prefix} {
    variable starts
    set total [expr {[dict get $starts first] + [dict get $starts setting] + [dict get $starts rough]}]
    return [format "%s: %d of %d decks needed a fallback start (%d a later solver setting, %d the solution with shunts)" \
        $prefix [expr {$total - [dict get $starts first]}] $total [dict get $starts setting] [dict get $starts rough]]
}

# Node voltages of an operating point table from wrdata, as a dict
proc op::table {table} {
    set handle [open $table]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set values [regexp -all -inline {\S+} [lindex $rows 1]]
    if {[llength $rows] != 2 || [llength $names] != [llength $values] || [llength $names] % 2} {
        error "the operating point's table $table is not one row of name and value pairs"
    }
    set voltages [dict create]
    foreach {scale name} $names {scale_value value} $values {
        if {[string first # $name] >= 0 || [string first ( $name] >= 0 || [string index $name 0] eq "@"} continue
        if {![string is double -strict $value]} { error "the operating point's table $table gives '$value' for $name" }
        dict set voltages $name $value
    }
    if {[dict size $voltages] < 100} { error "the operating point's table $table gives only [dict size $voltages] node voltages" }
    return $voltages
}

# Node voltages as .nodeset lines
proc op::nodeset_lines {voltages} {
    set pairs {}
    dict for {name value} $voltages { lappend pairs "v($name)=$value" }
    set lines {}
    for {set k 0} {$k < [llength $pairs]} {incr k 8} { lappend lines ".nodeset [join [lrange $pairs $k [expr {$k + 7}]]]" }
    return $lines
}

# Circuit of a deck, up to its analysis options
#
# text is a deck whose options line begins with ".options method=trap"; the
# analysis and control that follow it are dropped.
proc op::circuit {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".options method=trap*" $line]} { return [join $lines \n] }
        lappend lines $line
    }
    error "the deck has no '.options method=trap' line"
}

# Node voltages of a deck's circuit solved with low shunts, as .nodeset lines
#
# The 100 MOhm shunts move the bias by about 0.2 %, so the solution serves
# only as the start of the deck's own operating point. 10 MOhm is tried where
# 100 MOhm fails, as at tt, -40 C and 0.665 V with every source off. The
# table is left in dir as rough_op.txt.
#
# stepping is source for source stepping alone, or all for gmin stepping and
# then source stepping. The whole transistor loop at ff needs all: there
# source stepping alone fails with 100 MOhm and 10 MOhm shunts, and gmin
# stepping finds the 10 MOhm solution (doc/notes/loop-ff-operating-point.md).
proc op::rough_nodeset {dir text {osdi {}} {stepping source}} {
    variable rough_shunts
    file mkdir $dir
    set deck [file join $dir rough_op.sp]
    set failures {}
    foreach shunt $rough_shunts {
        switch -- $stepping {
            source { set analysis [list ".options method=trap rshunt=$shunt gminsteps=0" .control "optran 1 0 1 0 1n 0"] }
            all { set analysis [list ".options method=trap rshunt=$shunt" .control] }
            default { error "op: unknown stepping '$stepping'" }
        }
        set handle [open $deck w]
        puts $handle [join [list [circuit $text] {*}$analysis op "set wr_vecnames" "wrdata rough_op.txt all" "echo analysis_done" .endc .end] \n]
        close $handle
        if {![catch {spice::run $dir $deck "" $osdi} message]} {
            return [nodeset_lines [table [file join $dir rough_op.txt]]]
        }
        lappend failures "rshunt=$shunt: $message"
    }
    error "no rough operating point: [join $failures {; }]"
}

# Let every DCO deck that fails each setting start again from the rough
# solution of its own circuit
#
# Wraps dco::run_deck of bench/lib/dco.tcl, which must be sourced first.
proc op::rough_fallback {prefix} {
    if {[info commands ::dco::run_deck_settings] ne ""} return
    rename ::dco::run_deck ::dco::run_deck_settings
    proc ::dco::run_deck {dir name script} [string map [list @PREFIX@ $prefix] {
        if {![catch {uplevel 1 [list dco::run_deck_settings $dir $name $script]} log]} { return $log }
        puts "@PREFIX@: $name in $dir found no operating point, so it starts from the solution with 100 MOhm shunts"
        set nodeset [op::rough_nodeset [file join $dir rough] [uplevel 1 $script]]
        set options ".options method=trap"
        set wrapped "[list string map [list $options [join [list {*}$nodeset $options] \n]]] \[$script\]"
        set ::dco::seeded 1
        set status [catch {uplevel 1 [list dco::run_deck_settings $dir $name $wrapped]} log]
        set ::dco::seeded 0
        if {$status} { error $log }
        return $log
    }]
}
