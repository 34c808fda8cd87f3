#!/usr/bin/env tclsh
# usage: tclsh scripts/pgthreshold.tcl [WAVE]   (default $SIGNOFF_DIR/pgood_wave.txt)
# Reads columns time, storage and PG of a storage sweep that rises to one peak and falls again, counts the PG
# edges (PG crossing half of storage) on each side of the peak, and prints rise_v, fall_v and hyst_v.
# Exactly one rising edge before the peak and one falling edge after it are required.

namespace eval pgthreshold {}

proc pgthreshold::parse {text} {
    set rows {}
    set header 0
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {!$header && ![string is double -strict [lindex $fields 0]]} {
            set header 1
            continue
        }
        if {[llength $fields] != 3} {
            error "row with [llength $fields] columns: $line"
        }
        foreach field $fields {
            # string is double takes nan and inf
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e30} {
                error "'$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "[llength $rows] rows, too few for a sweep"
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "time does not increase at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# Edges of PG against half of storage in rows first..last: list of {direction storage}
proc pgthreshold::edges {rows first last} {
    set found {}
    set before [lindex $rows $first]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set row [lindex $rows $index]
        set margin_before [expr {[lindex $before 2] - 0.5 * [lindex $before 1]}]
        set margin_after [expr {[lindex $row 2] - 0.5 * [lindex $row 1]}]
        if {($margin_before <= 0) != ($margin_after <= 0)} {
            set share [expr {$margin_before / ($margin_before - $margin_after)}]
            set storage [expr {[lindex $before 1] + $share * ([lindex $row 1] - [lindex $before 1])}]
            lappend found [list [expr {$margin_after > 0 ? "rise" : "fall"}] $storage]
        }
        set before $row
    }
    return $found
}

proc pgthreshold::measure {text} {
    set rows [parse $text]
    set peak 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 1] > [lindex $rows $peak 1]} {
            set peak $index
        }
    }
    if {$peak == 0 || $peak == [llength $rows] - 1} {
        error "storage does not rise to a peak and fall again"
    }
    set up [edges $rows 0 $peak]
    set down [edges $rows $peak [expr {[llength $rows] - 1}]]
    if {[llength $up] != 1 || [lindex $up 0 0] ne "rise"} {
        error "[llength $up] PG edges before the peak ([join $up {, }]), one rising edge expected"
    }
    if {[llength $down] != 1 || [lindex $down 0 0] ne "fall"} {
        error "[llength $down] PG edges after the peak ([join $down {, }]), one falling edge expected"
    }
    set rise [lindex $up 0 1]
    set fall [lindex $down 0 1]
    return [dict create rise_v $rise fall_v $fall hyst_v [expr {$rise - $fall}]]
}

if {[info script] eq $argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) pgood_wave.txt]}]
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set answer [pgthreshold::measure $text]
    } message]} {
        puts stderr "pgthreshold.tcl: $message"
        exit 1
    }
    foreach name {rise_v fall_v hyst_v} {
        puts [format "%s = %.6g" $name [dict get $answer $name]]
    }
}
