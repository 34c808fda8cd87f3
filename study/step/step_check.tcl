#!/usr/bin/env tclsh
# usage: tclsh study/step/step_check.tcl
# Reruns the pce_m14 deck that `signoff sim signoff/maple_wick.toml pce_m14 --corner typical` wrote, at the
# upper gate preset only, with gear at 20 ps, gear at 10 ps and trap at 20 ps, and prints PCE, the power
# reaching RFIN and the network loss of the last window of each.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study vc kit.tcl]
set parallel 3

set source [file join $root build signoff maple_wick.sim.pce_m14 spec pce_m14 typical]
if {![file exists [file join $source run.sp]]} {
    puts stderr "step_check.tcl: no $source/run.sp; run `signoff sim signoff/maple_wick.toml pce_m14 --corner typical` first"
    exit 1
}
set handle [open [file join $source run.sp]]
set deck [read $handle]
close $handle

# VARIANTS
set variants {gear_20p {gear 20p} gear_10p {gear 10p} trap_20p {trap 20p}}
set work [file join $root build step_check]
file delete -force $work
prepare $work
file copy [file join $source cells.spice] $work
foreach {name settings} $variants {
    lassign $settings method step
    set text $deck
    foreach {pattern replacement} [list \
            {method=gear} "method=$method" \
            {\.tran 20p 5u 0 20p} ".tran $step 5u 0 $step" \
            {set vc_presets = \( 0\.28 0\.32 \)} {set vc_presets = ( 0.32 )}] {
        if {![regsub $pattern $text $replacement text]} {
            puts stderr "step_check.tcl: '$pattern' not found in the deck"
            exit 1
        }
    }
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}
run_all $work [dict keys $variants]

# RESULTS
puts [format "%-9s %8s %9s %10s %10s %8s" run pce_pct vstor_v prfin_uw loss_uw drift]
foreach name [dict keys $variants] {
    set handle [open [file join $work $name.log]]
    set text [read $handle]
    close $handle
    set windows {}
    set rf ""
    foreach line [split $text \n] {
        if {[regexp {^win: (\S+) (\d) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> preset j t0 t1 pload pav vstor]} {
            dict set windows $j [list [number $t0] [number $t1] [number $pload] [number $pav] [number $vstor]]
        } elseif {[regexp {^rf: (\S+) (\S+) (\S+)$} $line -> preset pnetwork prfin]} {
            set rf [list [number $pnetwork] [number $prfin]]
        }
    }
    if {[dict size $windows] != 4 || $rf eq ""} {
        puts stderr "step_check.tcl: $name.log lacks its win or rf lines"
        exit 1
    }
    lassign [dict get $windows 0] t0 t1 pload pav vstor
    lassign [dict get $windows 3] t0_first t1_first - - vstor_first
    set drift [expr {($vstor - $vstor_first) / (($t0 + $t1 - $t0_first - $t1_first) / 2) * 1e-3}]
    lassign $rf pnetwork prfin
    puts [format "%-9s %8.3f %9.4f %10.3f %10.3f %8.3f" $name [expr {100 * $pload / $pav}] $vstor \
        [expr {$prfin * 1e6}] [expr {($pnetwork - $prfin) * 1e6}] $drift]
}
puts "drift in mV/us over the four windows; schematic, typical, -14 dBm, gate preset 0.32 V"
