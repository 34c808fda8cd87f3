#!/usr/bin/env tclsh
# usage: tclsh study/vc/sweep.tcl [run|table] [CORNER ...]
# "run" simulates and then prints the tables; "table" reprints them from the logs in build/vc_study.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build vc_study]
source [file join $here kit.tcl]

# PER-STAGE CONDITIONS
# storage / 12 stages is the step; RFIN amplitudes rise in one staircase per run
set powers {
    m14 {storage 2.19 load 2.19e-6 pav 39.8e-6 levels {0.10 0.13 0.16 0.20 0.25 0.31 0.38 0.47 0.58}}
    m20 {storage 0.90 load 0.90e-6 pav 10.0e-6 levels {0.05 0.065 0.08 0.10 0.125 0.155 0.19 0.235 0.29}}
}
set widths {4 6 8 12 16 24 32}
set vcs {0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500}

set stages 12
set frequency 2.4e9
set pad 0.15e-12
set feed 20e-15           ;# RFIN wiring along the row, as in the rectifier
set inductor_q 20.0
set lead 120e-9
set segment 80e-9
set window 40e-9          ;# 96 RF cycles

# DECK
proc deck_text {corner power width} {
    global root powers vcs stages lead segment window
    set p [dict get $powers $power]
    set step [expr {[dict get $p storage] / double($stages)}]
    set base [expr {[dict get $p storage] / 2.0 - $step / 2.0}]
    set levels [dict get $p levels]

    # staircase with 1 ns edges
    set pwl "0 [lindex $levels 0]"
    set start $lead
    foreach level [lrange $levels 1 end] {
        append pwl " [format %.4g $start] [lindex $pwl end] [format %.4g [expr {$start + 1e-9}]] $level"
        set start [expr {$start + $segment}]
    }
    set stop $start

    set text [header $corner "vc study: $corner, $power, main devices $width um"]
    append text ".include $root/study/vc/forced_stage.sp\n"
    append text ".param vc=[lindex $vcs 0] base=$base step=$step\n\n"
    append text "Vdp dp 0 {base}\n"
    append text "Vdn dn 0 {base+step}\n"
    append text "Venv env 0 pwl($pwl)\n"
    append text "Brf src 0 v = v(env)*sin(2*pi*2.4e9*time)\n"
    append text "Vin src rfin 0\n"
    append text "Xdut dp dn rfin 0 vc_stage w=${width}u ng=[expr {max(1, round($width / 4.0))}] vc={vc}\n"
    append text ".ic v(xdut.a)={base+step/2}\n\n"
    append text ".tran 20p [format %.4g $stop] 0 20p\n"
    append text ".save i(vdn) i(vin) v(rfin) v(dp) v(dn) v(xdut.a)\n"
    append text ".save @n.xdut.xms.nsg13_lv_pmos\[ids\] @n.xdut.xmr.nsg13_lv_pmos\[ids\]\n\n"

    append text ".control\n"
    append text "foreach vcval $vcs\n"
    append text "  alterparam vc=\$vcval\n"
    append text "  reset\n"
    append text "  run\n"
    append text "  let iout = i(vdn)\n"
    append text "  let pin = v(rfin)*i(vin)\n"
    append text "  let icos = i(vin)*cos(2*pi*2.4e9*time)\n"
    append text "  let asin = v(xdut.a)*sin(2*pi*2.4e9*time)\n"
    append text "  let ishunt = abs(@n.xdut.xms.nsg13_lv_pmos\[ids\])\n"
    append text "  let iseries = abs(@n.xdut.xmr.nsg13_lv_pmos\[ids\])\n"
    append text "  let shunt_on = v(dp) gt v(xdut.a)\n"
    append text "  let series_on = v(xdut.a) gt v(dn)\n"
    append text "  let shunt_fwd = ishunt*shunt_on\n"
    append text "  let shunt_rev = ishunt*(1-shunt_on)\n"
    append text "  let series_fwd = iseries*series_on\n"
    append text "  let series_rev = iseries*(1-series_on)\n"
    set end $lead
    set index 0
    foreach level $levels {
        set t0 [format %.6g [expr {$end - $window}]]
        set tm [format %.6g [expr {$end - $window / 2.0}]]
        set t1 [format %.6g $end]
        set names {}
        foreach {name kind vector from} [list \
                iout integ iout $t0 ia integ iout $t0 ib integ iout $tm pin integ pin $t0 icos integ icos $t0 asin integ asin $t0 \
                qsf integ shunt_fwd $t0 qsr integ shunt_rev $t0 qrf integ series_fwd $t0 qrr integ series_rev $t0] {
            set to [expr {$name eq "ia" ? $tm : $t1}]
            append text "  let m_$name = 1e40\n"
            append text "  meas tran m_$name $kind $vector from=$from to=$to\n"
            lappend names "\$&m_$name"
        }
        append text "  echo \"pt: \$vcval $index $level [join $names { }]\"\n"
        set end [expr {$end + $segment}]
        incr index
    }
    append text "  destroy all\n"
    append text "end\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# ANALYSIS
proc read_points {name} {
    set handle [open [file join $::work $name.log]]
    set text [read $handle]
    close $handle
    set points [dict create]
    foreach line [split $text \n] {
        if {[regexp {^pt:\s+(.*)$} [string trim $line] -> rest]} {
            if {[llength $rest] != 13} { error "$name: short line: $line" }
            set values [lmap field $rest {number $field}]
            lassign $values vc index va

            # meas avg misplaces the edges of its window, so every mean is an integral over its span
            set half [expr {$::window / 2.0}]
            foreach column {3 4 5 6 7 8} span [list $::window $half $half $::window $::window $::window] {
                lset values $column [expr {[lindex $values $column] / $span}]
            }
            dict lappend points [format %.3f $vc] [lrange $values 2 end]
        }
    }
    return $points
}

# linear in ln(y) where both ends are positive, else linear
proc between {fraction low high} {
    if {$low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# Operating point where the stage delivers the load current: RFIN amplitude, stage figures and the
# network estimate of the whole chain. Empty when no level of the staircase reaches the load current.
proc operating_point {rows power} {
    global powers stages frequency pad feed inductor_q
    set p [dict get $powers $power]
    set load [dict get $p load]
    set step [expr {[dict get $p storage] / double($stages)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        lassign [lindex $rows $k] va0 i0
        lassign [lindex $rows $k+1] va1 i1
        if {$i0 < $load && $i1 >= $load} { break }
    }
    if {$k == [llength $rows] - 1} { return {} }

    set low [lindex $rows $k]
    set high [lindex $rows $k+1]
    if {$i0 > 0} {
        set fraction [expr {log($load / $i0) / log($i1 / $i0)}]
    } else {
        set fraction [expr {($load - $i0) / ($i1 - $i0)}]
    }
    set va [expr {$va0 + $fraction * ($va1 - $va0)}]
    set pin [between $fraction [lindex $low 4] [lindex $high 4]]
    set cap0 [expr {2 * [lindex $low 5] / ($omega * $va0)}]
    set cap1 [expr {2 * [lindex $high 5] / ($omega * $va1)}]
    set cap [expr {$cap0 + $fraction * ($cap1 - $cap0)}]
    set node [expr {2 * ([lindex $low 6] + $fraction * ([lindex $high 6] - [lindex $low 6]))}]
    set cycles [expr {$::window * $frequency}]
    set charges {}
    foreach column {7 8 9 10} {
        lappend charges [expr {[between $fraction [lindex $low $column] [lindex $high $column]] / $cycles}]
    }

    # settling: mean current of the two halves of the window
    set settle 0.0
    foreach row [list $low $high] {
        lassign $row v i ia ib
        set settle [expr {max($settle, abs($ia - $ib) / max(abs($i), 0.01 * $load))}]
    }

    set rp [expr {$va * $va / (2.0 * $pin) / $stages}]
    set cin [expr {$stages * $cap + $pad + $feed}]
    set qin [expr {$omega * $cin * $rp}]
    set rs [expr {$rp / (1.0 + $qin * $qin)}]
    set qm [expr {$rs < 50.0 ? sqrt(50.0 / $rs - 1.0) : 0.0}]
    set network [expr {1.0 / (1.0 + ($qin + $qm) / $inductor_q)}]
    set rectifier [expr {$load * $step / $pin}]
    return [dict create va $va node $node charges $charges rp $rp cin $cin qin $qin network $network \
        rectifier $rectifier product [expr {$network * $rectifier}] settle $settle]
}

proc pct {x} { return [format %.1f [expr {100.0 * $x}]] }

proc tables {corner_list} {
    global powers widths
    set summary {}
    foreach corner $corner_list {
        foreach power [dict keys $powers] {
            puts "\n### $corner, $power\n"
            puts "| W um | Vc V | Va RFIN V | Va a(k) V | shunt fwd / rev fC | series fwd / rev fC | Rp ohm | Cin pF | Qin | rectifier % | network % | product % |"
            puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
            foreach width $widths {
                set name ${corner}_${power}_w$width
                set best {}
                set products {}
                dict for {vc rows} [read_points $name] {
                    set point [operating_point $rows $power]
                    if {$point eq {}} {
                        puts "| $width | $vc | not reached | | | | | | | | | |"
                        continue
                    }
                    lassign [dict get $point charges] qsf qsr qrf qrr
                    set mark [expr {[dict get $point settle] > 0.02 ? " (settling [pct [dict get $point settle]]%)" : ""}]
                    puts [format "| %s | %s | %.3f%s | %.3f | %.3f / %.3f | %.3f / %.3f | %.0f | %.3f | %.1f | %s | %s | %s |" \
                        $width $vc [dict get $point va] $mark [dict get $point node] [expr {$qsf * 1e15}] [expr {$qsr * 1e15}] \
                        [expr {$qrf * 1e15}] [expr {$qrr * 1e15}] [dict get $point rp] \
                        [expr {[dict get $point cin] * 1e12}] [dict get $point qin] \
                        [pct [dict get $point rectifier]] [pct [dict get $point network]] [pct [dict get $point product]]]
                    lappend products $vc [dict get $point product]
                    if {$best eq {} || [dict get $point product] > [dict get $best product]} {
                        set best [dict merge $point [dict create vc $vc]]
                    }
                }
                if {$best ne {}} {
                    # Vc range within one point of the best product
                    set near {}
                    foreach {vc product} $products {
                        if {$product >= [dict get $best product] - 0.01} { lappend near $vc }
                    }
                    dict set best near "[lindex $near 0] to [lindex $near end]"
                    lappend summary [list $corner $power $width $best]
                }
            }
        }
    }

    puts "\n### Best Vc for each width\n"
    puts "| Corner | Power | W um | Vc V | within 1 point V | Va RFIN V | reverse charge fC | Rp ohm | Cin pF | Qin | rectifier % | network % | product % |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach entry $summary {
        lassign $entry corner power width best
        lassign [dict get $best charges] qsf qsr qrf qrr
        puts [format "| %s | %s | %s | %s | %s | %.3f | %.3f / %.3f | %.0f | %.3f | %.1f | %s | %s | %s |" $corner $power $width \
            [dict get $best vc] [dict get $best near] [dict get $best va] [expr {$qsr * 1e15}] [expr {$qrr * 1e15}] \
            [dict get $best rp] [expr {[dict get $best cin] * 1e12}] \
            [dict get $best qin] [pct [dict get $best rectifier]] [pct [dict get $best network]] \
            [pct [dict get $best product]]]
    }
}

# MAIN
lassign [command_line $argv] mode chosen

if {$mode eq "run"} {
    prepare $work
    set jobs {}
    foreach corner $chosen {
        foreach power [dict keys $powers] {
            foreach width $widths {
                set name ${corner}_${power}_w$width
                set handle [open [file join $work $name.sp] w]
                puts -nonewline $handle [deck_text $corner $power $width]
                close $handle
                lappend jobs $name
            }
        }
    }
    run_all $work $jobs
}
tables $chosen
