#!/usr/bin/env tclsh
# usage: tclsh study/rout/rout.tcl [run|table] [CORNER ...]
# The rectifier's output resistance near the limiter's level: storage forced at 2.65, 2.75 and 2.85 V in
# turn, at 0 dBm and -10 dBm through the T network, and the mean current into storage at each level.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study vc kit.tcl]
set parallel 3
lassign [command_line $argv] mode chosen
set powers {0 -10}
set levels {2.65 2.75 2.85}
set work [file join $root build rect_rout]

# DECKS
proc deck {corner power} {
    global root levels
    # The RF benches integrate with gear, so this study does too.
    set text [string map {method=trap method=gear} [header $corner "rectifier output resistance, $power dBm, $corner"]]
    append text [string map [list @ROOT@ $root @POWER@ $power] {
.include @ROOT@/spice/rectifier.sp
.include @ROOT@/benches/include/tnetwork.sp
.param vs_pk={sqrt(8*50*1e-3*pwr(10,@POWER@/10))}
.param vstor0=2.65 vc0=0.25 va0=0.45

* SOURCE, MATCH AND PADS
.include @ROOT@/study/vc/rf_source.sp

* FORCED STORAGE
* The first level lasts 1.2 us so that the gates settle from their preset, the others 0.4 us.
Vforce vstor 0 pwl(0 2.65 1.2u 2.65 1.21u 2.75 1.6u 2.75 1.61u 2.85 2.0u 2.85)
.include @ROOT@/benches/include/rectifier_preset.inc

.tran 20p 2.0u 0 20p
.save v(vstor) i(vforce) v(xdut.x6.a) v(xdut.x6.gs)

.control
run
let irect = i(vforce)
* last 0.2 us of each level, and 0.2 us before it for the settling check
foreach end 1.2 1.6 2.0
  let t1 = $end*1e-6
  let t0 = t1-0.2e-6
  let tb = t0-0.2e-6
  meas tran ilate avg irect from=$&t0 to=$&t1
  meas tran iearly avg irect from=$&tb to=$&t0
  meas tran vlevel avg v(vstor) from=$&t0 to=$&t1
  echo "level: $end $&vlevel $&iearly $&ilate"
end
.endc
.end
}]
    return $text
}

if {$mode eq "run"} {
    file mkdir $work
    prepare $work
    set jobs {}
    foreach corner $chosen {
        foreach power $powers {
            set name ${corner}_[string map {- m} $power]dbm
            set handle [open [file join $work $name.sp] w]
            puts $handle [deck $corner $power]
            close $handle
            lappend jobs $name
        }
    }
    run_all $work $jobs
}

# TABLE
# rout from the outer two levels; the settling figure compares the last two 0.2 us windows of each level
puts [format "%-10s %6s %10s %10s %10s %11s %18s" corner dBm "I@2.65 uA" "I@2.75 uA" "I@2.85 uA" "rout kohm" "settle % per level"]
foreach corner $chosen {
    foreach power $powers {
        set name ${corner}_[string map {- m} $power]dbm
        set handle [open [file join $work $name.log]]
        set text [read $handle]
        close $handle
        set currents {}
        set changes {}
        foreach line [split $text \n] {
            if {[regexp {^level: (\S+) (\S+) (\S+) (\S+)$} $line -> end level early late]} {
                lappend currents [number $late]
                set change [expr {abs([number $early] - [number $late]) / max(abs([number $late]), 1e-9) * 100}]
                lappend changes [format %.1f $change]
            }
        }
        if {[llength $currents] != 3} {
            puts stderr "rout.tcl: $name.log has [llength $currents] of 3 level lines"
            exit 1
        }
        lassign $currents i1 i2 i3
        set rout [expr {$i1 > $i3 ? 0.2 / ($i1 - $i3) / 1e3 : -1}]
        puts [format "%-10s %6s %10.2f %10.2f %10.2f %11.1f %18s" $corner $power \
            [expr {$i1 * 1e6}] [expr {$i2 * 1e6}] [expr {$i3 * 1e6}] $rout [join $changes " "]]
    }
}
puts "schematic; rout -1 means the current did not fall with the level"
