#!/usr/bin/env tclsh
# usage: tclsh scripts/pm.tcl [RUNDIR]   (default $SIGNOFF_DIR)
# Reads the loop: lines of RUNDIR/run.log and each loop gain file they name (frequency, |T|, phase of T in
# degrees), and prints pm_deg, the smallest phase margin over every unity-gain crossing of every file.

namespace eval pm {}

# string is double takes nan and inf, and any comparison with nan is false, so a nan row would drop a crossing
proc pm::number {text what} {
    if {[catch {expr {double($text)}} value] || ![string is double -strict $text] || $value != $value
            || abs($value) > 1e300} {
        error "$what: '$text' is not a number"
    }
    return $value
}

proc pm::wrap {degrees} {
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

# Phase margins at every downward unity crossing of one loop gain table, negative for an unstable loop
proc pm::margins {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {![string is double -strict [lindex $fields 0]]} {
            if {[llength $rows]} { error "text inside the table: $line" }
            continue
        }
        if {[llength $fields] != 3} { error "row with [llength $fields] columns: $line" }
        set row {}
        foreach field $fields name {frequency magnitude phase} {
            lappend row [number $field $name]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "[llength $rows] rows in a loop gain table"
    }
    if {[lindex $rows 0 1] <= 1} {
        error "loop gain [lindex $rows 0 1] at [lindex $rows 0 0] Hz is not above 1"
    }
    # unwrap continuously from the first point, so a phase past -180 deg stays past it
    set unwrapped [list [wrap [lindex $rows 0 2]]]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set step [wrap [expr {[lindex $rows $index 2] - [lindex $rows [expr {$index - 1}] 2]}]]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }

    set found {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f0 m0
        lassign [lindex $rows $index] f1 m1
        if {$m0 >= 1 && $m1 < 1} {
            # interpolate the phase at |T| = 1 on a log scale
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $unwrapped [expr {$index - 1}]]
            set p1 [lindex $unwrapped $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            lappend found [list [expr {$f0 * pow($f1 / $f0, $share)}] [expr {180.0 + $phase}]]
        }
    }
    if {![llength $found]} {
        error "no unity-gain crossing"
    }
    return $found
}

proc pm::measure {folder} {
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    set expected ""
    set worst ""
    set count 0
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^loop_points:\s*(\S+)$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 1} { error "bad point count '$value'" }
            set expected $value
        } elseif {[regexp {^loop:} $line]} {
            if {[llength $line] != 5} { error "loop line has [expr {[llength $line] - 1}] fields: $line" }
            lassign $line -> index capacitance vstor file
            set capacitance [number $capacitance "loop $index capacitance"]
            number $vstor "loop $index storage"
            set handle [open [file join $folder [file tail $file]]]
            set table [read $handle]
            close $handle
            if {[catch {margins $table} found]} {
                error "$file: $found"
            }
            foreach crossing $found {
                lassign $crossing frequency margin
                if {$worst eq "" || $margin < [lindex $worst 0]} {
                    set worst [list $margin $capacitance $frequency]
                }
            }
            incr count
        }
    }
    if {$expected eq ""} { error "no loop_points: line" }
    if {$count != $expected} { error "$count loop tables, $expected expected" }
    return $worst
}

if {[info script] eq $argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
    if {[catch {pm::measure $folder} worst]} {
        puts stderr "pm.tcl: $worst"
        exit 1
    }
    lassign $worst margin capacitance frequency
    puts [format "worst crossing: %.4g F outside, %.4g Hz" $capacitance $frequency]
    puts [format "pm_deg = %.6g" $margin]
}
