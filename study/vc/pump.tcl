#!/usr/bin/env tclsh
# usage: tclsh study/vc/pump.tcl [run|table] [CORNER ...]
# The product stage with its own pump, from a low and a high gate preset, at the per-stage conditions.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build vc_pump]
source [file join $here kit.tcl]

# RFIN amplitudes that leave 0.12 V and 0.236 V at a(k)
set powers {
    m20 {storage 0.90 rfin 0.133}
    m14 {storage 2.19 rfin 0.261}
}
set presets {0.00 0.20 0.40}
set stages 12
set length 4e-6
set window 0.25e-6        ;# 600 RF cycles

# DECK
proc deck_text {corner power} {
    global root powers presets stages length window
    set p [dict get $powers $power]
    set step [expr {[dict get $p storage] / double($stages)}]
    set base [expr {[dict get $p storage] / 2.0 - $step / 2.0}]

    set text [header $corner "vc pump: $corner, $power"]
    append text ".include $root/spice/rectifier.sp\n"
    append text ".param va=[dict get $p rfin] base=$base step=$step vc0=[lindex $presets 0]\n\n"
    append text "Vdp dp 0 {base}\n"
    append text "Vdn dn 0 {base+step}\n"
    append text "Vrf rfin 0 sin(0 {va} 2.4g)\n"
    append text "Xdut dp dn rfin 0 rectifier_stage\n"
    append text ".ic v(xdut.gs)={base+step/2-vc0} v(xdut.gr)={base+step-vc0} v(xdut.a)={base+step/2}\n"
    append text ".ic v(xdut.xs)={base+step/2-va} v(xdut.xr)={base+step-va}\n\n"
    append text ".tran 20p [format %.4g $length] 0 20p\n"
    append text ".save v(xdut.a) v(xdut.gs) v(xdut.gr) v(dn) i(vdn)\n\n"

    append text ".control\n"
    append text "foreach preset $presets\n"
    append text "  alterparam vc0=\$preset\n"
    append text "  reset\n"
    append text "  run\n"
    append text "  let vcs = v(xdut.a)-v(xdut.gs)\n"
    append text "  let vcr = v(dn)-v(xdut.gr)\n"
    append text "  let asin = v(xdut.a)*sin(2*pi*2.4e9*time)\n"
    append text "  let iout = i(vdn)\n"
    append text [window_lines {vcs vcr asin iout} $length $window]
    append text "  destroy all\n"
    append text "end\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# TABLE
# Vc of both gates at the end of each preset's run, and their drift over the last microsecond (rising is positive)
proc tables {corner_list} {
    global work powers window
    puts "| Corner | Power | Va a(k) V | preset V | Vc shunt / series at 1 us V | at the end V | drift shunt / series mV/us | current into d(k) nA |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach corner $corner_list {
        foreach power [dict keys $powers] {
            set handle [open [file join $work ${corner}_$power.log]]
            set text [read $handle]
            close $handle
            set runs [dict create]
            foreach line [split $text \n] {
                if {[regexp {^win:\s+(.*)$} [string trim $line] -> rest]} {
                    if {[llength $rest] != 6} { error "short line: $line" }
                    lassign [lmap field $rest {number $field}] preset t1 vcs vcr asin iout
                    dict lappend runs [format %.2f $preset] [list $t1 [expr {$vcs / $window}] \
                        [expr {$vcr / $window}] [expr {2 * $asin / $window}] [expr {$iout / $window}]]
                }
            }
            dict for {preset rows} $runs {
                set early [lindex $rows [expr {round(1e-6 / $window) - 1}]]
                set last [lindex $rows end]
                set before [lindex $rows end-[expr {round(1e-6 / $window)}]]
                set shunt [expr {([lindex $last 1] - [lindex $before 1]) * 1e3}]
                set series [expr {([lindex $last 2] - [lindex $before 2]) * 1e3}]
                puts [format "| %s | %s | %.3f | %s | %.3f / %.3f | %.3f / %.3f | %+.2f / %+.2f | %.1f |" $corner $power \
                    [lindex $last 3] $preset [lindex $early 1] [lindex $early 2] [lindex $last 1] [lindex $last 2] \
                    $shunt $series [expr {[lindex $last 4] * 1e9}]]
            }
        }
    }
}

# MAIN
lassign [command_line $argv] mode chosen

if {$mode eq "run"} {
    prepare $work
    set jobs {}
    foreach corner $chosen {
        foreach power [dict keys $powers] {
            set name ${corner}_$power
            set handle [open [file join $work $name.sp] w]
            puts -nonewline $handle [deck_text $corner $power]
            close $handle
            lappend jobs $name
        }
    }
    run_all $work $jobs
}
tables $chosen
