#!/usr/bin/env tclsh
# usage: tclsh study/step/step_check.tcl [table] [VARIANT ...]
# Reruns the pce_m14 deck that `signoff sim signoff/maple_wick.toml pce_m14 --corner typical` wrote, at the
# upper gate preset only, with the integration settings below, and prints PCE, the power reaching RFIN and
# the network loss of the last window of each. Every variant runs by default; table reprints the logs.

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
# method, largest step, trtol, length, reltol and further options. ngspice's default trtol of 7 lets the
# truncation-error control cut the step below its ceiling; trtol=30 leaves the ceiling as the step nearly
# everywhere.
set variants {
    gear_20p       {gear 20p 7 5u 1e-4}
    gear_10p       {gear 10p 7 5u 1e-4}
    trap_20p       {trap 20p 7 5u 1e-4}
    gear_2u_20p    {gear 20p 7 2u 1e-4}
    gear_fixed_20p {gear 20p 30 2u 1e-4}
    gear_fixed_10p {gear 10p 30 2u 1e-4}
    gear_fixed_5p  {gear 5p 30 2u 1e-4}
    trap_2u_20p    {trap 20p 7 2u 1e-4}
    trap_fixed_20p {trap 20p 30 2u 1e-4}
    trap_fixed_5p  {trap 5p 30 2u 1e-4}
    gear_klu_20p   {gear 20p 7 2u 1e-4 klu}
    gear_rel3_20p  {gear 20p 7 2u 1e-3}
}
set mode run
if {[lindex $argv 0] eq "table"} {
    set mode table
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} {
    foreach name $argv {
        if {![dict exists $variants $name]} {
            puts stderr "step_check.tcl: no variant '$name'"
            exit 1
        }
    }
    set variants [dict filter $variants script {name settings} {expr {$name in $argv}}]
}
set work [file join $root build step_check]
if {$mode eq "run"} {
    file mkdir $work
    prepare $work
    file copy -force [file join $source cells.spice] $work
    foreach {name settings} $variants {
        lassign $settings method step trtol length reltol options
        set text $deck
        foreach {pattern replacement} [list \
                {reltol=1e-4 method=gear} [string trim "reltol=$reltol method=$method trtol=$trtol $options"] \
                {\.tran 20p 5u 0 20p} ".tran $step $length 0 $step" \
                {set vc_presets = \( 0\.28 0\.32 \)} {set vc_presets = ( 0.32 )}] {
            if {![regsub $pattern $text $replacement text]} {
                puts stderr "step_check.tcl: '$pattern' not found in the deck"
                exit 1
            }
        }
        # the analysis time and step count of the run, for the cost of each setting
        if {![regsub {\n\.end\s*$} $text "\n.control\nrusage all\n.endc\n.end\n" text]} {
            puts stderr "step_check.tcl: no .end at the end of the deck"
            exit 1
        }
        set handle [open [file join $work $name.sp] w]
        puts -nonewline $handle $text
        close $handle
    }
    run_all $work [dict keys $variants]
}

# RESULTS
puts [format "%-15s %8s %9s %10s %10s %8s %9s %9s" run pce_pct vstor_v prfin_uw loss_uw drift steps analysis_s]
foreach name [dict keys $variants] {
    set handle [open [file join $work $name.log]]
    set text [read $handle]
    close $handle
    set windows {}
    set rf ""
    set steps "-"
    set seconds "-"
    foreach line [split $text \n] {
        regexp {^Transient timepoints = (\d+)} $line -> steps
        regexp {^Total analysis time \(seconds\) = (\S+)} $line -> seconds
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
    puts [format "%-15s %8.3f %9.4f %10.3f %10.3f %8.3f %9s %9s" $name [expr {100 * $pload / $pav}] $vstor \
        [expr {$prfin * 1e6}] [expr {($pnetwork - $prfin) * 1e6}] $drift $steps $seconds]
}
puts "drift in mV/us over the four windows; steps and analysis_s (the total analysis time) as ngspice prints"
puts "them, - where the run did not print them; schematic, typical, -14 dBm, gate preset 0.32 V"
