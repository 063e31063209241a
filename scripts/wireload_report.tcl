#!/usr/bin/env tclsh
# Wire load report

namespace eval wirereport {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $wirereport::here config.tcl]
source [file join $wirereport::here run_log.tcl]

# Figures of a sign-off report: a dict of "row corner" to {value unit}
proc wirereport::read_values {path} {
    if {![file exists $path]} {
        error "wireload: no sign-off report $path; run the sign-off in this tree first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "wireload: $path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} { error "wireload: $path line $number has [llength $fields] fields, not 5" }
        lassign $fields row where value unit
        if {![string is double -strict $value]} { error "wireload: $path line $number holds '$value', not a number" }
        dict set values [list $row $where] [list $value $unit]
    }
    if {[dict size $values] == 0} { error "wireload: $path holds no figure" }
    return $values
}

# Rows of an earlier page, kept for runs that were not redone
#
# Returns a dict of normal (its sentence on the normal figures), rows ("row
# corner" to the cells from Normal on), loop (row to its cells from Normal
# on), loop_sources (the sentence above that table) and failed (log name to
# its line in the list of failed runs).
proc wirereport::read_page {path} {
    if {![file exists $path]} { error "wireload: no earlier page $path to keep rows from" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set page [dict create normal "" rows [dict create] loop [dict create] loop_sources "" failed [dict create]]
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^## (.*)$} $line -> section]} continue
        if {[regexp {^(The normal figures come from the sign-off report .*? UTC)\. } $line -> sentence]} {
            dict set page normal $sentence
        }
        if {$section eq "Whole transistor loop at tt" && [string match "The normal figures come from *" $line]} {
            dict set page loop_sources $line
        }
        if {[regexp {^- (\S+/\S+\.log): (.*)$} $line -> log rest]} {
            dict set page failed $log $line
            continue
        }
        if {![string match "| *" $line] || [string match "|---*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        set label [regsub { \(stretch\)$} [lindex $cells 0] {}]
        if {$label eq "Row"} continue
        if {$section eq "Rows"} {
            if {[llength $cells] != 8} { error "wireload: $path has a row of [llength $cells] cells, not 8: $line" }
            dict set page rows [list $label [lindex $cells 2]] [lrange $cells 3 end]
        } elseif {$section eq "Whole transistor loop at tt"} {
            if {[llength $cells] != 6} { error "wireload: $path has a loop row of [llength $cells] cells, not 6: $line" }
            dict set page loop $label [lrange $cells 2 end]
        }
    }
    if {[dict size [dict get $page rows]] == 0} { error "wireload: $path has no table of rows" }
    if {[dict get $page normal] eq ""} { error "wireload: $path does not say where its normal figures come from" }
    return $page
}

# Margin of a value to a row's limits, positive when met
proc wirereport::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict get $row max] ne ""} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[llength $margins] == 0} { error "wireload: row [dict get $row name] has no limit" }
    return [tcl::mathfunc::min {*}$margins]
}

proc wirereport::number {value} {
    if {$value == round($value) && abs($value) < 1e6} { return [format %d [expr {round($value)}]] }
    return [format %.4g $value]
}

proc wirereport::limit {row} {
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    set parts {}
    if {[dict get $row min] ne ""} { lappend parts "at least [number [dict get $row min]]$unit" }
    if {[dict get $row max] ne ""} { lappend parts "at most [number [dict get $row max]]$unit" }
    return [join $parts " and "]
}

# One result of a run log for a row: {text margin}, margin empty when none
proc wirereport::from_log {row log} {
    if {![file exists $log]} { return [list "not run" ""] }
    set run [runlog::parse $log]
    if {[dict get $run exit] eq ""} { return [list "did not finish" ""] }
    if {[dict get $run exit] != 0} { return [list "failed: [dict get $run reason]" ""] }
    set key [dict get $row key]
    if {![dict exists $run figures $key]} { return [list "not printed" ""] }
    set value [dict get $run figures $key]
    return [list [number $value] [margin $row $value]]
}

# Top band in Hz from a finished DCO run log (f_max_ghz)
proc wirereport::top_band_hz {log} {
    if {![file exists $log]} { error "wireload: no DCO run $log, so the divider has no top band to run at" }
    set run [runlog::parse $log]
    if {[dict get $run exit] eq ""} { error "wireload: the DCO run $log did not finish" }
    if {[dict get $run exit] != 0} { error "wireload: the DCO run $log failed: [dict get $run reason]" }
    if {![dict exists $run figures f_max_ghz]} { error "wireload: the DCO run $log printed no f_max_ghz" }
    set ghz [dict get $run figures f_max_ghz]
    if {$ghz < 1.0 || $ghz > 20.0} { error "wireload: the DCO run $log gives a top band of $ghz GHz" }
    return [expr {$ghz * 1e9}]
}

# Fast clock of a divider run log in GHz, empty when it ran the bench's own
proc wirereport::fast_clock_ghz {log} {
    set run [runlog::parse $log]
    set command [dict get $run command]
    set index [lsearch -exact $command --fast]
    if {$index < 0} { return "" }
    set hz [lindex $command $index+1]
    if {![string is double -strict $hz]} { error "wireload: $log runs with --fast '$hz'" }
    return [format %.4g [expr {$hz / 1e9}]]
}

# Divider sweep above the top band: a list of {ghz errors commit} sorted by
# clock, from every log in folder, and the highest clock below which every
# clock of the sweep counted right
proc wirereport::sweep {folder} {
    set points {}
    foreach log [glob -nocomplain -directory $folder *.log] {
        set run [runlog::parse $log]
        set ghz [fast_clock_ghz $log]
        if {$ghz eq ""} { error "wireload: sweep log $log names no --fast clock" }
        if {[dict get $run exit] eq ""} { error "wireload: sweep run $log did not finish" }
        if {[dict get $run exit] != 0} { error "wireload: sweep run $log failed: [dict get $run reason]" }
        if {![dict exists $run figures count_errors]} { error "wireload: sweep run $log printed no count_errors" }
        lappend points [list $ghz [dict get $run figures count_errors] [dict get $run commit]]
    }
    set points [lsort -real -index 0 $points]
    set highest ""
    foreach point $points {
        if {[lindex $point 1] != 0} break
        set highest [lindex $point 0]
    }
    return [list $points $highest]
}

proc wirereport::commit_of {log} {
    if {![file exists $log]} { return "" }
    set run [runlog::parse $log]
    return [dict get $run commit]
}

proc wirereport::cell {text margin} {
    if {$margin eq ""} { return [list $text ""] }
    return [list $text [format %+.4g $margin]]
}

# Write the report
#
# settings holds config, root, values, runs, loop_normal and output, and
# optionally values_source, which says where values came from. values
# is the sign-off report, runs the folder of the doubled runs (CORNER/BENCH.log
# and tt/loop.log), loop_normal the log of the last normal whole-loop run.
# Returns the list of findings, each a row that fails at double load.
proc wirereport::write {settings} {
    dict with settings {}
    set tables [config::read_all $config $root]
    set rows [config::rows $tables]
    if {![info exists keep]} { set keep "" }
    set kept [expr {$keep eq "" ? "" : [read_page $keep]}]
    set normal_kept [expr {$kept ne "" && ![file exists $values]}]
    set normal [expr {$normal_kept ? [dict create] : [read_values $values]}]
    set benches [dict create]
    foreach bench [config::entries $tables bench] {
        dict set benches [dict get $bench name] $bench
    }
    set corners [lmap corner [config::entries $tables corner] { dict get $corner name }]
    set findings {}
    set lines {}

    lappend lines "# Wire load doubled" ""
    lappend lines "Every local net of the schematic netlists carries wire_ff of wire load to ground (scripts/wireload.tcl), 0.15 fF at every corner of the specification. The design has no drawn layout, so this page shows how each margin moves when every wire load is doubled. The doubled runs set LAWTICK_WIRE_SCALE=2, which bench/lib/spice.tcl applies to wire_ff in the header of every deck, and rerun each sign-off bench of signoff/lawtick.toml with a corner at tt, ss and ff, and the whole transistor loop at tt." ""
    lappend lines "This page is generated by `make wireload` (scripts/wireload_report.tcl). Edit the generator, not the page." ""
    if {![info exists values_source] || $values_source eq ""} { set values_source "of this tree" }
    if {$normal_kept} {
        set normal_sentence "[dict get $kept normal]. They are kept from the earlier page, because $values is not in this tree."
    } else {
        set normal_sentence "The normal figures come from the sign-off report $values $values_source, written [clock format [file mtime $values] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
    }
    set kept_sentence [expr {$kept eq "" ? "" : " A row whose doubled run was not redone in this tree keeps the doubled figure of the earlier page, with the commit that it ran on."}]
    lappend lines "$normal_sentence Each doubled figure comes from the run log named in its row, in $runs, with the commit that it ran on (+changes marks files that differed from it). A margin is the distance to the limit, positive when the row is met. Figures of the dco, dac_dnl, divider and gate benches and the transistor run of tworun come from the schematic, and those of the model bench and the settling run from the model with block parameters measured on the same netlists. The dac_dnl bench reads DC operating points, where the wire capacitors carry no current, so its figures are not expected to move.$kept_sentence" ""

    lappend lines "## Rows" ""
    lappend lines "| Row | Limit | Corner | Normal | Margin | Doubled | Margin | Doubled run |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set name [dict get $row name]
        set bench [dict get $row bench]
        foreach corner [dict get $row corners] {
            if {$corner ni $corners} { error "wireload: row $name names corner $corner, which the configuration lacks" }
            set old [expr {$kept ne "" && [dict exists $kept rows [list $name $corner]] ? [dict get $kept rows [list $name $corner]] : ""}]
            if {$normal_kept && $old ne ""} {
                lassign $old normal_text normal_margin
            } elseif {[dict exists $normal [list $name $corner]]} {
                set value [lindex [dict get $normal [list $name $corner]] 0]
                lassign [cell [number $value] [margin $row $value]] normal_text normal_margin
            } else {
                lassign [list "not in the report" ""] normal_text normal_margin
            }
            set log [file join $runs $corner $bench.log]
            if {![dict exists $benches $bench]} {
                lassign [list "no bench yet" "" ""] double_text double_margin run
            } elseif {[dict exists $benches $bench no_corners]} {
                lassign [list "not rerun: no corner" "" ""] double_text double_margin run
            } elseif {![file exists $log] && $old ne ""} {
                lassign $old - - double_text double_margin run
                if {[string is double -strict $double_margin] && $double_margin < 0} {
                    lappend findings [list $name $corner $double_text [lindex $old 0] [dict get $row stretch]]
                }
            } else {
                lassign [from_log $row $log] double_text margin_value
                lassign [cell $double_text $margin_value] double_text double_margin
                set run [expr {[file exists $log] ? "$corner/$bench.log, [commit_of $log]" : ""}]
                if {[file exists $log] && [set clock [fast_clock_ghz $log]] ne ""} {
                    append run ", clocked at $clock GHz"
                }
                if {$margin_value ne "" && $margin_value < 0} {
                    lappend findings [list $name $corner $double_text $normal_text [dict get $row stretch]]
                }
            }
            set label [expr {[dict get $row stretch] ? "$name (stretch)" : $name}]
            lappend lines "| $label | [limit $row] | $corner | $normal_text | $normal_margin | $double_text | $double_margin | $run |"
        }
    }
    lappend lines ""

    # Whole transistor loop at tt
    lappend lines "## Whole transistor loop at tt" ""
    set loop_double [file join $runs tt loop.log]
    set loop_kept [expr {$kept ne "" && ![file exists $loop_normal] && ![file exists $loop_double]}]
    if {$loop_kept} {
        lappend lines "[dict get $kept loop_sources] They are kept from the earlier page, because neither log is in this tree." ""
    } elseif {[file exists $loop_normal]} {
        set normal_source "The normal figures come from $loop_normal (make loop, commit [commit_of $loop_normal])."
    } else {
        set normal_source "The normal whole loop was not run in this tree ($loop_normal is missing), so its column reads not run."
    }
    if {[file exists $loop_double]} {
        set double_source "The doubled figures come from $loop_double (make wireload, commit [commit_of $loop_double])."
    } else {
        set double_source "The doubled whole loop was not run ($loop_double is missing)."
    }
    if {!$loop_kept} {
        lappend lines "$normal_source $double_source Each row of the tworun bench at tt is shown with the figure of the same name that the whole loop prints, from the schematic." ""
    }
    lappend lines "| Row | Limit | Normal | Margin | Doubled | Margin |"
    lappend lines "|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row bench] ne "tworun" || "tt" ni [dict get $row corners]} continue
        set label [expr {[dict get $row stretch] ? "[dict get $row name] (stretch)" : [dict get $row name]}]
        if {$loop_kept && [dict exists $kept loop [dict get $row name]]} {
            set old [dict get $kept loop [dict get $row name]]
            lassign $old normal_text normal_margin double_text double_margin
            if {[string is double -strict $double_margin] && $double_margin < 0} {
                lappend findings [list "[dict get $row name] (whole loop)" tt $double_text $normal_text [dict get $row stretch]]
            }
            lappend lines "| $label | [limit $row] | [join $old { | }] |"
            continue
        }
        lassign [from_log $row $loop_normal] normal_text normal_margin
        lassign [cell $normal_text $normal_margin] normal_text normal_margin
        lassign [from_log $row $loop_double] double_text margin_value
        lassign [cell $double_text $margin_value] double_text double_margin
        if {$margin_value ne "" && $margin_value < 0} {
            lappend findings [list "[dict get $row name] (whole loop)" tt $double_text $normal_text [dict get $row stretch]]
        }
        lappend lines "| $label | [limit $row] | $normal_text | $normal_margin | $double_text | $double_margin |"
    }
    lappend lines ""

    # Divider above its top band
    set sweeps [lsort [glob -nocomplain -type d [file join $runs * divider_sweep]]]
    if {[llength $sweeps]} {
        lappend lines "## Divider above the top band" ""
        lappend lines "The doubled divider runs take their fast clock from the top band that the doubled DCO run measured at the same corner, because that is the fastest clock the divider must count with this load. The sign-off bench keeps its fixed 7.6 GHz, and a divider row whose run names no clock was run at it. The sweeps below run the fast clock alone (`tclsh scripts/wireload_divider.tcl CORNER GHZ ...`) and show how far above the top band the divider still counts every ratio right." ""
        foreach folder $sweeps {
            set corner [file tail [file dirname $folder]]
            lassign [sweep $folder] points highest
            set dco_log [file join $runs $corner dco.log]
            if {[catch {top_band_hz $dco_log} top]} {
                set top_text "The doubled top band at $corner is not known ($top)."
                set top ""
            } else {
                set top_text "The doubled top band at $corner is [format %.4g [expr {$top / 1e9}]] GHz ($corner/dco.log, [commit_of $dco_log])."
            }
            if {$highest eq ""} {
                lappend lines "$top_text The divider miscounted at every clock of the sweep." ""
            } else {
                lappend lines "$top_text Every clock of the sweep up to $highest GHz counted every ratio right." ""
            }
            lappend lines "| Clock | Above the top band | Wrong periods | Commit |" "|---|---|---|---|"
            foreach point $points {
                lassign $point ghz errors commit
                set above [expr {$top eq "" ? "" : [format "%+.0f %%" [expr {100.0 * ($ghz * 1e9 / $top - 1.0)}]]}]
                lappend lines "| $ghz GHz | $above | [number $errors] | $commit |"
            }
            lappend lines ""
        }
    }

    # Findings and runs that failed
    lappend lines "## Findings" ""
    if {[llength $findings] == 0} {
        lappend lines "No row fails at double load among the figures above. A row whose doubled cell reads not run, did not finish, failed or not printed has no doubled figure, so it is not shown to hold." ""
    } else {
        lappend lines "These rows fail at double load:" ""
        foreach finding $findings {
            lassign $finding name corner double_text normal_text stretch
            set kind [expr {$stretch ? "stretch row, gates nothing" : "binding"}]
            lappend lines "- $name at $corner: $double_text doubled, $normal_text normal ($kind)."
        }
        lappend lines ""
    }
    set failed {}
    foreach log [lsort [glob -nocomplain [file join $runs * *.log]]] {
        set run [runlog::parse $log]
        if {[dict get $run exit] eq ""} {
            lappend failed "- [file tail [file dirname $log]]/[file tail $log]: did not finish."
        } elseif {[dict get $run exit] != 0} {
            lappend failed "- [file tail [file dirname $log]]/[file tail $log]: exit [dict get $run exit], [dict get $run reason]."
        }
    }
    if {$kept ne ""} {
        dict for {name line} [dict get $kept failed] {
            if {![file exists [file join $runs $name]]} { lappend failed $line }
        }
    }
    if {[llength $failed]} {
        lappend lines "These doubled runs failed, so their rows have no doubled figure:" "" {*}$failed ""
    }

    set handle [open $output.tmp w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $output.tmp $output
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "wireload_report.tcl"} {
    set root [file normalize [file join $wirereport::here ..]]
    set settings [dict create config [file join $root signoff lawtick.toml] root $root \
        values build/signoff/lawtick/spec/values.csv runs build/work/wireload \
        loop_normal build/work/loop/tt/loop.log output [file join $root doc wire_load.md]]
    foreach {option value} $argv {
        set key [string trimleft $option -]
        if {![dict exists $settings $key]} { puts stderr "wireload: unknown option $option"; exit 2 }
        dict set settings $key $value
    }
    cd $root
    if {[catch {wirereport::write $settings} findings]} {
        puts stderr $findings
        exit 1
    }
    puts "wireload: wrote [dict get $settings output], [llength $findings] rows fail at double load"
}
