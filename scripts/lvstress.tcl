#!/usr/bin/env tclsh
# usage: tclsh scripts/lvstress.tcl [RUNLOG]   (default $SIGNOFF_DIR/run.log)
# Prints lv_stress_v, the largest terminal-pair voltage over the lvpair: lines that
# benches/include/lvpairs.tcl makes the deck print, and names the pair. A deck that runs more than one
# transient prints "lvpair_run: NAME" ahead of each run's lines, and every run must be complete.

namespace eval lvstress {}

# Checks that one run printed exactly its announced number of pairs
proc lvstress::close_run {run expected count} {
    set label [expr {$run eq "" ? "" : "run $run: "}]
    if {$expected eq ""} {
        error "${label}no lvpair_count: line"
    }
    if {$count != $expected} {
        error "${label}$count lvpair lines, $expected expected"
    }
}

proc lvstress::measure {text} {
    set run ""
    set runs {}
    set expected ""
    set worst ""
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^lvpair_run:\s*(\S+)$} $line -> name]} {
            if {$name in $runs} {
                error "run $name printed twice"
            }
            if {$run ne "" || $expected ne "" || $count} {
                close_run $run $expected $count
            }
            lappend runs $name
            set run $name
            set expected ""
            set count 0
            array unset seen
        } elseif {[regexp {^lvpair_count:\s*(\S+)$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 1} {
                error "bad pair count '$value'"
            }
            if {$expected ne ""} {
                error "second lvpair_count: line"
            }
            set expected $value
        } elseif {[regexp {^lvpair:} $line]} {
            if {[llength $line] != 3} {
                error "lvpair line has [expr {[llength $line] - 1}] fields: $line"
            }
            lassign $line -> pair volts
            # string is double takes nan and inf, which no comparison would ever pick as the worst
            if {![string is double -strict $volts] || $volts != $volts || $volts < 0 || $volts > 1e3} {
                error "pair $pair: '$volts' is not a voltage"
            }
            if {[info exists seen($pair)]} {
                error "pair $pair printed twice"
            }
            set seen($pair) 1
            incr count
            if {$worst eq "" || $volts > [lindex $worst 1]} {
                set worst [list $pair [expr {double($volts)}]]
            }
        }
    }
    close_run $run $expected $count
    return $worst
}

if {[info script] eq $argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        lassign [lvstress::measure $text] pair volts
    } message]} {
        puts stderr "lvstress.tcl: $message"
        exit 1
    }
    puts "worst lv pair: $pair"
    puts [format "lv_stress_v = %.6g" $volts]
}
