#!/usr/bin/env tclsh
# usage: tclsh study/mismatch/mismatch.tcl [SAMPLES]
# pce_m14 at typical over fixed-seed mismatch samples, each run 4 us from the settled preset so that every
# gate can move to its own level, and a table of PCE, storage and the sinks' power per sample.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches include settle.tcl]

set samples [expr {[llength $argv] ? [lindex $argv 0] : 20}]
set folder $root/build/mismatch
set row "\n\n\[\[spec\]\]\nname = \"chain_pce_mc\"\nfigure = \"mismatch_pce_m14.pce_pct\"\nmin = 14\nunit = \"%\"\n"
append row "stretch = true\nsamples = $samples\ncorners = \[\"typical\"\]\ncell = \"rectifier\"\n"
append row "reason = \"a study of the chain's mismatch, not a row of the specification\""
set config [settle::long_bench pce_m14 4u $folder mismatch_pce_m14 $row]
catch {exec signoff sim $config mismatch_pce_m14 --corner typical -j 3 --out $folder/runs >@ stdout 2>@ stderr}

# SUMMARY
set rows {}
foreach post [lsort -dictionary [glob -nocomplain $folder/runs/spec/mismatch_pce_m14/*/post.log]] {
    set handle [open $post]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name {pce_pct vstor_v sink_uw prfin_uw} {
        if {[regexp -line "^$name = (\\S+)" $text -> value]} { dict set figures $name $value }
    }
    set run [file tail [file dirname $post]]
    if {[dict size $figures] == 4} {
        lappend rows [format "| %s | %.2f | %.3f | %.3f | %.2f |" $run [dict get $figures pce_pct] \
            [dict get $figures vstor_v] [dict get $figures sink_uw] [dict get $figures prfin_uw]]
    } else {
        lappend rows "| $run | no figure: [string trim [lindex [split [string trim $text] \n] end]] | | | |"
    }
}
puts "| Run | PCE (%) | Storage (V) | Sinks (uW) | At RFIN (uW) |"
puts "|---|---|---|---|---|"
puts [join $rows \n]
if {[llength $rows] != $samples} {
    puts stderr "mismatch: [llength $rows] of $samples samples ran"
    exit 1
}
