# Sign-off configuration reader

# Reads the subset of TOML that signoff/lawtick.toml and its limits file use:
# [table] and [[array]] headers, and keys holding a string, a number, a
# boolean, an array or an inline table. Any other line is an error.

namespace eval config {}

# Strip a comment that starts outside a string
proc config::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$char eq "\\" && $quoted} { incr index; continue }
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { return [string range $line 0 $index-1] }
    }
    return $line
}

# Bracket depth left open by a value, ignoring brackets in strings
proc config::depth {text} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\" && $quoted} { incr index; continue }
        if {$char eq "\""} { set quoted [expr {!$quoted}]; continue }
        if {$quoted} continue
        if {$char in {[ \{}} { incr depth }
        if {$char in {] \}}} { incr depth -1 }
    }
    if {$quoted} { error "config: string not closed in '$text'" }
    return $depth
}

# Split an array or inline table body at top-level commas
proc config::split_items {body} {
    set items {}
    set current ""
    set depth 0
    set quoted 0
    set length [string length $body]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $body $index]
        if {$char eq "\\" && $quoted} {
            append current $char [string index $body [incr index]]
            continue
        }
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {!$quoted} {
            if {$char in {[ \{}} { incr depth }
            if {$char in {] \}}} { incr depth -1 }
            if {$char eq "," && $depth == 0} {
                lappend items [string trim $current]
                set current ""
                continue
            }
        }
        append current $char
    }
    if {[string trim $current] ne ""} { lappend items [string trim $current] }
    return $items
}

# Value of one TOML value, as a Tcl string, list or dict
proc config::value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return $text }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        return [lmap item [split_items [string range $text 1 end-1]] { value $item }]
    }
    if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
        set table [dict create]
        foreach item [split_items [string range $text 1 end-1]] {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key inner]} {
                error "config: '$item' is not a key and a value"
            }
            dict set table $key [value $inner]
        }
        return $table
    }
    error "config: '$text' is not a value that this reader knows"
}

# Tables of a file, in order: a list of {header kind entries}
#
# kind is array for [[header]], table for [header] and top for the keys
# before the first header.
proc config::read_file {path} {
    if {![file exists $path]} { error "config: no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tables [list [list "" top [dict create]]]
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$pending ne ""} {
            append pending " " $line
            if {[depth $pending] > 0} continue
            set line $pending
            set pending ""
        }
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> header]} {
            lappend tables [list $header array [dict create]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> header]} {
            lappend tables [list $header table [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key body]} {
            error "config: $path line $number is not a header or a key: '$line'"
        }
        if {[depth $body] > 0} {
            set pending "$key = $body"
            continue
        }
        if {[catch {value $body} result]} { error "config: $path line $number: $result" }
        set last [lindex $tables end]
        lassign $last header kind entries
        dict set entries $key $result
        lset tables end [list $header $kind $entries]
    }
    if {$pending ne ""} { error "config: $path ends inside a value" }
    return $tables
}

# Tables of a configuration and the files that it includes, relative to root
proc config::read_all {path root} {
    set tables [read_file $path]
    set top [lindex $tables 0 2]
    if {[dict exists $top include]} {
        foreach include [dict get $top include] {
            set tables [concat [read_all [file join $root $include] $root] $tables]
        }
    }
    return $tables
}

# Entries of every [[kind]] table
proc config::entries {tables kind} {
    set result {}
    foreach table $tables {
        lassign $table header type entries
        if {$header eq $kind && $type eq "array"} { lappend result $entries }
    }
    return $result
}

# Rows of the specification and the project, each with name, figure, bench,
# key, min and max (empty when absent), unit, corners and stretch
proc config::rows {tables} {
    set corners [lmap corner [entries $tables corner] { dict get $corner name }]
    set rows {}
    foreach spec [entries $tables spec] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} { error "config: a row has no $key" }
        }
        set name [dict get $spec name]
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $spec figure] -> bench key]} {
            error "config: row $name reads '[dict get $spec figure]', not bench.figure"
        }
        set row [dict create name $name figure [dict get $spec figure] bench $bench key $key \
            min "" max "" unit "" corners $corners stretch 0]
        foreach field {min max unit corners stretch} {
            if {[dict exists $spec $field]} { dict set row $field [dict get $spec $field] }
        }
        if {[dict get $row min] eq "" && [dict get $row max] eq ""} { error "config: row $name has no limit" }
        lappend rows $row
    }
    return $rows
}
