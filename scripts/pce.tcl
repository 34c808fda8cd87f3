#!/usr/bin/env tclsh
# usage: tclsh scripts/pce.tcl [RUNLOG]   (default $SIGNOFF_DIR/run.log)
# Reads the win:, gate: and port: lines that benches/include/windows.tcl makes the deck print, and prints
# pce_pct, vstor_v and s11_db for the lowest-PCE gate preset. Fails unless storage and every gate drift less
# than 1 mV/us over the last window of every preset, the windows hold whole RF cycles, and the presets agree.

namespace eval pce {
    variable frequency 2.4e9
    variable drift_limit 1e3        ;# V/s, 1 mV/us
    variable agreement_pct 0.5
}

proc pce::number {text what} {
    if {![string is double -strict $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc pce::index {text} {
    if {![string is integer -strict $text] || $text < 0} {
        error "window index '$text' is not a whole number"
    }
    return [expr {int($text)}]
}

proc pce::parse {text} {
    set windows [dict create]
    set gates [dict create]
    set ports [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^win:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 7} { error "win line has [llength $rest] fields: $line" }
            lassign $rest preset index t0 t1 pload pav vstor
            set values {}
            foreach name {t0 t1 pload pav vstor} {
                lappend values $name [number [set $name] "win $name"]
            }
            dict set windows $preset [index $index] $values
        } elseif {[regexp {^gate:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 4} { error "gate line has [llength $rest] fields: $line" }
            lassign $rest preset index name vc
            dict set gates $preset [index $index] $name [number $vc "gate $name"]
        } elseif {[regexp {^port:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 5} { error "port line has [llength $rest] fields: $line" }
            lassign $rest preset vcos vsin icos isin
            set values {}
            foreach name {vcos vsin icos isin} {
                lappend values $name [number [set $name] "port $name"]
            }
            dict set ports $preset $values
        }
    }
    if {[dict size $windows] == 0} {
        error "no win: lines"
    }
    return [list $windows $gates $ports]
}

# Drift in V/s between the last window (index 0) and the one before (index 1)
proc pce::drift {earlier later length} {
    return [expr {($later - $earlier) / $length}]
}

proc pce::check_preset {preset windows gates} {
    variable frequency
    variable drift_limit
    foreach index {0 1} {
        if {![dict exists $windows $preset $index]} {
            error "preset $preset: window $index missing"
        }
    }
    set last [dict get $windows $preset 0]
    set before [dict get $windows $preset 1]
    set length [expr {[dict get $last t1] - [dict get $last t0]}]
    set cycles [expr {$length * $frequency}]
    if {$length <= 0 || abs($cycles - round($cycles)) > 0.01} {
        error "preset $preset: window of $cycles RF cycles is not whole"
    }
    if {[dict get $last pav] <= 0} {
        error "preset $preset: available power [dict get $last pav] is not positive"
    }

    set worst [list vstor [drift [dict get $before vstor] [dict get $last vstor] $length]]
    if {![dict exists $gates $preset 0] || ![dict exists $gates $preset 1]} {
        error "preset $preset: gate lines missing"
    }
    set names [dict keys [dict get $gates $preset 0]]
    if {[llength $names] == 0 || [lsort $names] ne [lsort [dict keys [dict get $gates $preset 1]]]} {
        error "preset $preset: gate lines of the last two windows differ"
    }
    foreach name $names {
        set rate [drift [dict get $gates $preset 1 $name] [dict get $gates $preset 0 $name] $length]
        if {abs($rate) > abs([lindex $worst 1])} {
            set worst [list $name $rate]
        }
    }
    if {abs([lindex $worst 1]) > $drift_limit} {
        error [format "preset %s: %s drifts %.2f mV/us, more than 1 mV/us" $preset [lindex $worst 0] [expr {[lindex $worst 1] * 1e-3}]]
    }
    return [dict create pce [expr {100.0 * [dict get $last pload] / [dict get $last pav]}] \
        vstor [dict get $last vstor] drift $worst]
}

proc pce::s11_db {port} {
    dict with port {}
    # v(t) = a cos(wt) - b sin(wt) for the phasor a + jb
    set va [expr {2 * $vcos}]
    set vb [expr {-2 * $vsin}]
    set ia [expr {2 * $icos}]
    set ib [expr {-2 * $isin}]
    set denominator [expr {$ia * $ia + $ib * $ib}]
    if {$denominator == 0} {
        error "port current is zero"
    }
    set real [expr {($va * $ia + $vb * $ib) / $denominator}]
    set imaginary [expr {($vb * $ia - $va * $ib) / $denominator}]
    set top [expr {hypot($real - 50, $imaginary)}]
    set bottom [expr {hypot($real + 50, $imaginary)}]
    return [expr {20 * log10($top / $bottom)}]
}

proc pce::measure {text} {
    variable agreement_pct
    lassign [parse $text] windows gates ports
    set results [dict create]
    foreach preset [dict keys $windows] {
        dict set results $preset [check_preset $preset $windows $gates]
    }
    set lowest ""
    set highest ""
    dict for {preset result} $results {
        set value [dict get $result pce]
        if {$lowest eq "" || $value < [dict get $results $lowest pce]} { set lowest $preset }
        if {$highest eq "" || $value > [dict get $results $highest pce]} { set highest $preset }
    }
    set spread [expr {[dict get $results $highest pce] - [dict get $results $lowest pce]}]
    if {$spread > $agreement_pct} {
        error [format "gate presets disagree by %.2f points (%s against %s)" $spread $lowest $highest]
    }
    set answer [dict create pce_pct [dict get $results $lowest pce] vstor_v [dict get $results $lowest vstor] preset $lowest]
    if {[dict exists $ports $lowest]} {
        dict set answer s11_db [s11_db [dict get $ports $lowest]]
    }
    return $answer
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 1} {
        puts stderr "usage: pce.tcl [RUNLOG]"
        exit 2
    }
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set answer [pce::measure $text]
    } message]} {
        puts stderr "pce.tcl: $message"
        exit 1
    }
    foreach name {pce_pct vstor_v s11_db} {
        if {[dict exists $answer $name]} {
            puts [format "%s = %.6g" $name [dict get $answer $name]]
        }
    }
}
