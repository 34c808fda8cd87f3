#!/usr/bin/env tclsh
# usage: tclsh study/comp/replica_iv.tcl [run|table] [CORNER ...]
# DC current of the replica return against Vc at every corner, to compare with the pump current each corner needs.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build comp_replica_iv]
source [file join $root study vc kit.tcl]

set levels {0.150 0.200 0.225 0.250 0.300 0.325 0.350 0.400 0.425 0.450 0.500}
set well 0.09             ;# d(k) above a(k), half the -14 dBm step

# DECK
# The replica of comp_stage with a(k) at 1.0 V and its well on d(k); Vc is stepped by the gate-drain source.
proc deck_text {corner} {
    global levels well
    set text [header $corner "replica current: $corner"]
    append text "Va a 0 1.0\n"
    append text "Vwell dn 0 [expr {1.0 + $well}]\n"
    append text "Vgate g 0 0.7\n"
    append text "XR a g g dn sg13_lv_pmos w=0.15u l=0.13u\n"
    append text ".control\n"
    append text "foreach vc $levels\n"
    append text "  let gate = 1.0 - \$vc\n"
    append text "  alter vgate dc = gate\n"
    append text "  op\n"
    append text "  echo \"replica: \$vc \$&i(vgate)\"\n"
    append text "end\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# TABLE
proc table {corner_list} {
    global work levels
    set currents [dict create]
    foreach corner $corner_list {
        set handle [open [file join $work $corner.log]]
        foreach line [split [read $handle] \n] {
            if {[regexp {^replica:\s+(\S+)\s+(\S+)} [string trim $line] -> vc current]} {
                dict set currents $corner [format %.3f [number $vc]] [number $current]
            }
        }
        close $handle
        if {[dict size [dict get $currents $corner]] != [llength $levels]} { error "$corner: short log" }
    }
    puts "| Vc V | [join [lmap corner $corner_list {format "%s nA" $corner}] { | }] |"
    puts "|---|[string repeat ---| [llength $corner_list]]"
    foreach vc $levels {
        set row [lmap corner $corner_list {format %.3g [expr {[dict get $currents $corner $vc] * 1e9}]}]
        puts "| $vc | [join $row { | }] |"
    }
}

# MAIN
lassign [command_line $argv] mode chosen
if {$mode eq "run"} {
    prepare $work
    foreach corner $chosen {
        set handle [open [file join $work $corner.sp] w]
        puts -nonewline $handle [deck_text $corner]
        close $handle
    }
    run_all $work $chosen
}
table $chosen
