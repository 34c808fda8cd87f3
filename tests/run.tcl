#!/usr/bin/env tclsh
# usage: tclsh tests/run.tcl
# Runs every tests/*_test.tcl. A failing case named in tests/misses.txt is reported as a listed miss and
# does not fail the run. The last line is "N passed, N failed".

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

set passed 0
set failed 0
set missed {}
set known {}
if {[file exists [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt]]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
    } elseif {$name in $::known} {
        lappend ::missed $name
        puts "MISS $name: $detail"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# The body must return a value within tolerance of expected (relative, or absolute below 1e-12)
proc expect_value {name body expected {tolerance 1e-6}} {
    if {[catch {uplevel 1 $body} value]} {
        report $name 0 "raised: $value"
        return
    }
    set scale [expr {max(abs($expected), 1e-12)}]
    report $name [expr {abs($value - $expected) <= $tolerance * $scale}] "got $value, expected $expected"
}

proc expect_equal {name body expected} {
    if {[catch {uplevel 1 $body} value]} {
        report $name 0 "raised: $value"
        return
    }
    report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

# The body must raise an error whose message matches pattern
proc expect_error {name body pattern} {
    if {![catch {uplevel 1 $body} value]} {
        report $name 0 "returned $value, an error was expected"
        return
    }
    report $name [regexp -- $pattern $value] "error '$value' does not match '$pattern'"
}

# Runs a generator of benches/include in a scratch tree, because the generators read spice/ beside their own
# folder. COPIES pairs a project or case file with its place in the tree. Returns the lines of OUT.
proc generated_lines {name copies script arguments} {
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] maple_wick_${name}_[pid]]
    file delete -force $tree
    file mkdir [file join $tree benches include] [file join $tree spice]
    foreach {source place} $copies {
        file copy $source [file join $tree $place]
    }
    set command [list tclsh [file join $tree benches include $script]]
    foreach argument $arguments {
        lappend command [string map [list @CASES@ $::cases @TREE@ $tree] $argument]
    }
    set failed [catch {exec {*}$command [file join $tree out.inc]} message]
    if {!$failed} {
        set handle [open [file join $tree out.inc]]
        set text [read $handle]
        close $handle
    }
    file delete -force $tree
    if {$failed} { error "$script failed: $message" }
    return [split [string trimright $text \n] \n]
}

foreach file [lsort [glob -directory $here *_test.tcl]] {
    source $file
}
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
