#!/usr/bin/env tclsh
# usage: tclsh study/comp/comp.tcl [run|table] [CORNER ...]
# The compensated stage from two gate presets at the per-stage conditions, and its no-RF leakage.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build comp_study]
source [file join $root study vc kit.tcl]

# PER-STAGE CONDITIONS
# RFIN amplitudes of the Vc study's 8 um operating points, and its best Vc
set powers {
    m14 {storage 2.19 pav 39.8e-6}
    m20 {storage 0.90 pav 10.0e-6}
}
set points {
    typical   {m14 {rfin 0.259 best 0.350} m20 {rfin 0.159 best 0.325}}
    fast_hot  {m14 {rfin 0.283 best 0.225} m20 {rfin 0.160 best 0.225}}
    slow_cold {m14 {rfin 0.247 best 0.450} m20 {rfin 0.152 best 0.425}}
}
set presets {0.25 0.50}
set stages 12
set length 2e-6
set window 0.1e-6         ;# 240 RF cycles
set leak_storage 2.5
set subckt comp_stage
set netlist [file join $here comp_stage.sp]

# DECK
proc deck_text {corner power} {
    global netlist powers points presets stages length window subckt
    set step [expr {[dict get $powers $power storage] / double($stages)}]
    set base [expr {[dict get $powers $power storage] / 2.0 - $step / 2.0}]
    set rfin [dict get $points $corner $power rfin]

    set text [header $corner "comp study: $corner, $power"]
    append text ".include $netlist\n"
    append text ".param base=$base step=$step vc0=[lindex $presets 0]\n\n"
    append text "Vdp dp 0 {base}\n"
    append text "Vdn dn 0 {base+step}\n"
    append text "Vrf rfin 0 sin(0 $rfin 2.4g)\n"
    append text "Xdut dp dn rfin 0 $subckt\n"
    append text ".ic v(xdut.gs)={base+step/2-vc0} v(xdut.gr)={base+step-vc0} v(xdut.a)={base+step/2}\n"
    append text [pump_ic]
    append text ".tran 20p [format %.4g $length] 0 20p\n"
    append text ".save v(rfin) v(xdut.a) v(xdut.gs) v(xdut.gr) v(dn) i(vdn) i(vrf)\n\n"

    append text ".control\n"
    append text "foreach preset $presets\n"
    append text "  alterparam vc0=\$preset\n"
    append text "  reset\n"
    append text "  run\n"
    append text "  let vcs = v(xdut.a)-v(xdut.gs)\n"
    append text "  let vcr = v(dn)-v(xdut.gr)\n"
    append text "  let asin = v(xdut.a)*sin(2*pi*2.4e9*time)\n"
    append text "  let iout = i(vdn)\n"
    append text "  let pin = -v(rfin)*i(vrf)\n"
    append text "  let icos = -i(vrf)*cos(2*pi*2.4e9*time)\n"
    append text [window_lines {vcs vcr asin iout pin icos} $length $window]
    append text "  destroy all\n"
    append text "end\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# Pump nodes start at their reference terminal, the floating ones would otherwise defeat the operating point.
proc pump_ic {} {
    global netlist
    set handle [open $netlist]
    set body [read $handle]
    close $handle
    if {![string match "* x1s *" $body]} { return "\n" }
    set text ".ic v(xdut.x1s)={base+step/2} v(xdut.y1s)={base+step/2} v(xdut.x2s)={base+step/2}\n"
    append text ".ic v(xdut.x1r)={base+step} v(xdut.y1r)={base+step} v(xdut.x2r)={base+step}\n\n"
    return $text
}

# No RF with the storage forced, from Vc = 0. The current through the stage is that of the whole chain.
proc leak_text {corner} {
    global netlist stages leak_storage subckt
    set step [expr {$leak_storage / double($stages)}]
    set base [expr {$leak_storage / 2.0 - $step / 2.0}]
    set text [header $corner "comp study: $corner, no RF, $leak_storage V storage"]
    append text ".include $netlist\n"
    append text ".param base=$base step=$step\n"
    append text "Vdp dp 0 {base}\n"
    append text "Vdn dn 0 {base+step}\n"
    append text "Vrf rfin 0 0\n"
    append text "Xdut dp dn rfin 0 $subckt\n"
    append text ".ic v(xdut.gs)={base+step/2} v(xdut.gr)={base+step} v(xdut.a)={base+step/2}\n"
    append text [pump_ic]
    append text ".tran 1n 1u 0 1n\n"
    append text ".control\n"
    append text "run\n"
    append text "let vcs = v(xdut.a)-v(xdut.gs)\n"
    append text "let vcr = v(dn)-v(xdut.gr)\n"
    append text "let iout = i(vdn)\n"
    append text "meas tran m_vcs avg vcs from=0.75u to=1u\n"
    append text "meas tran m_vcr avg vcr from=0.75u to=1u\n"
    append text "meas tran m_iout avg iout from=0.75u to=1u\n"
    append text "echo \"leak: \$&m_vcs \$&m_vcr \$&m_iout\"\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# TABLE
proc read_log {name} {
    global work
    set handle [open [file join $work $name.log]]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

proc tables {corner_list} {
    global powers points window stages
    set frequency 2.4e9
    puts "| Corner | Power | best Vc V | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | Va a(k) V | Iout nA | Pin uW | stage % | Cin fF |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corner_list {
        foreach power [dict keys $powers] {
            set step [expr {[dict get $powers $power storage] / double($stages)}]
            set best [dict get $points $corner $power best]
            set rfin [dict get $points $corner $power rfin]
            set runs [dict create]
            foreach line [read_log ${corner}_$power] {
                if {[regexp {^win:\s+(.*)$} [string trim $line] -> rest]} {
                    if {[llength $rest] != 8} { error "short line: $line" }
                    lassign [lmap field $rest {number $field}] preset t1 vcs vcr asin iout pin icos
                    dict lappend runs [format %.2f $preset] [list $t1 [expr {$vcs / $window}] [expr {$vcr / $window}] \
                        [expr {2 * $asin / $window}] [expr {$iout / $window}] [expr {$pin / $window}] \
                        [expr {2 * $icos / $window}]]
                }
            }
            dict for {preset rows} $runs {
                set last [lindex $rows end]
                set before [lindex $rows end-5]
                set shunt [lindex $last 1]
                set series [lindex $last 2]
                set drift [expr {([lindex $last 1] - [lindex $before 1] + [lindex $last 2] - [lindex $before 2]) / 2 / 0.5e-3}]

                # settled: the end of the last window whose Vc is more than 10 mV from the final one, and
                # none while the gates still drift by more than 5 mV/us
                set settled 0.0
                foreach row $rows {
                    if {abs([lindex $row 1] - $shunt) > 0.010 || abs([lindex $row 2] - $series) > 0.010} {
                        set settled [lindex $row 0]
                    }
                }
                set settled [expr {abs($drift) > 5.0 ? "no" : [format %.1f [expr {$settled * 1e6}]]}]
                if {$settled eq "0.0" && abs($shunt - $preset) < 0.010 && abs($series - $preset) < 0.010} {
                    set settled held
                }
                set error [expr {(max($shunt, $series) - $best) * 1e3}]
                if {abs(min($shunt, $series) - $best) > abs($error) / 1e3} {
                    set error [expr {(min($shunt, $series) - $best) * 1e3}]
                }
                set iout [lindex $last 4]
                set pin [lindex $last 5]
                set cin [expr {[lindex $last 6] / (2 * 3.14159265 * $frequency * $rfin)}]
                puts [format "| %s | %s | %.3f | %s | %.3f / %.3f | %+.0f | %+.1f | %s | %.3f | %.0f | %.3f | %.1f | %.1f |" \
                    $corner $power $best $preset $shunt $series $error $drift $settled [lindex $last 3] \
                    [expr {$iout * 1e9}] [expr {$pin * 1e6}] [expr {100 * $iout * $step / $pin}] [expr {$cin * 1e15}]]
            }
        }
    }
    puts ""
    puts "| Corner | no RF: Vc shunt / series mV | current into d(k) nA |"
    puts "|---|---|---|"
    foreach corner $corner_list {
        foreach line [read_log ${corner}_norf] {
            if {[regexp {^leak:\s+(.*)$} [string trim $line] -> rest]} {
                lassign [lmap field $rest {number $field}] vcs vcr iout
                puts [format "| %s | %.2f / %.2f | %.2f |" $corner [expr {$vcs * 1e3}] [expr {$vcr * 1e3}] [expr {$iout * 1e9}]]
            }
        }
    }
}

# MAIN
# -variant FILE runs a modified copy of the stage, with its logs in a folder of its own
if {[lindex $argv 0] eq "-variant"} {
    set netlist [file normalize [lindex $argv 1]]
    set work [file join $root build comp_[file rootname [file tail $netlist]]]
    set argv [lrange $argv 2 end]
}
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
        set handle [open [file join $work ${corner}_norf.sp] w]
        puts -nonewline $handle [leak_text $corner]
        close $handle
        lappend jobs ${corner}_norf
    }
    run_all $work $jobs
}
tables $chosen
