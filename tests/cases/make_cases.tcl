#!/usr/bin/env tclsh
# usage: tclsh tests/cases/make_cases.tcl
# Writes the measurement test inputs of this folder. Every figure in them is chosen so that the answer
# can be worked by hand; the expected answers sit in the tests that read them.

set here [file dirname [file normalize [info script]]]

proc write {name text} {
    set handle [open [file join $::here $name] w]
    puts -nonewline $handle $text
    close $handle
}

# WINDOW LOGS FOR pce.tcl
# 1200 cycles at 2.4 GHz = 0.5 us windows ending at 6 us. Pav 39.8107 uW (-14 dBm).
proc pce_log {presets {options {}}} {
    set defaults {drift_gate 0 drift_vstor 0 t_length 0.5e-6 drop_window {} garble {} drop_gates 0 port {0.5 0 0.005 0}}
    set options [dict merge $defaults $options]
    set lines {}
    foreach {preset pload} $presets {
        foreach j {0 1 2 3} {
            set t1 [expr {6e-6 - $j * [dict get $options t_length]}]
            set t0 [expr {$t1 - [dict get $options t_length]}]
            # drift values are V/s; window j lies j window lengths before the last
            set vstor [expr {2.19 - $j * [dict get $options t_length] * [dict get $options drift_vstor]}]
            if {$j ne [dict get $options drop_window]} {
                set value [expr {$j == 0 && [dict get $options garble] eq "win" ? "3.9x-05" : 3.98107e-05}]
                lappend lines "win: $preset $j $t0 $t1 $pload $value $vstor"
            }
            if {[dict get $options drop_gates]} { continue }
            for {set k 1} {$k <= 12} {incr k} {
                foreach side {s r} {
                    set vc 0.30
                    if {$k == 7 && $side eq "r"} {
                        set vc [expr {0.30 - $j * [dict get $options t_length] * [dict get $options drift_gate]}]
                    }
                    lappend lines "gate: $preset $j $side$k $vc"
                }
            }
        }
        lappend lines "port: $preset [dict get $options port]"
    }
    return "Reference value :  1.0e-06 noise the parser must skip\n[join $lines \n]\n"
}

write pce_single.log [pce_log {0.30 4.78e-06}]
write pce_low_first.log [pce_log {0.28 4.70e-06 0.32 4.80e-06}]
write pce_low_second.log [pce_log {0.28 4.80e-06 0.32 4.70e-06}]
write pce_disagree.log [pce_log {0.28 4.40e-06 0.32 4.80e-06}]
write pce_gate_drift_up.log [pce_log {0.30 4.78e-06} {drift_gate 1.5e3}]
write pce_gate_drift_down.log [pce_log {0.30 4.78e-06} {drift_gate -1.5e3}]
write pce_gate_drift_small.log [pce_log {0.30 4.78e-06} {drift_gate 0.5e3}]
write pce_vstor_drift.log [pce_log {0.30 4.78e-06} {drift_vstor -2e3}]
write pce_not_whole.log [pce_log {0.30 4.78e-06} {t_length 0.5001e-6}]
write pce_missing_window.log [pce_log {0.30 4.78e-06} {drop_window 1}]
write pce_garbled.log [pce_log {0.30 4.78e-06} {garble win}]
write pce_no_gates.log [pce_log {0.30 4.78e-06} {drop_gates 1}]
write pce_empty.log ""
# port: Zin = 50 + 50j (V = 1, I = (1 - j)/100) and a current of the wrong sign (Zin = -100)
write pce_port_complex.log [pce_log {0.30 4.78e-06} {port {0.5 0 0.005 0.005}}]
write pce_port_negative.log [pce_log {0.30 4.78e-06} {port {0.5 0 -0.005 0}}]

# PAIR LOGS FOR lvstress.tcl
write lv_worst_last.log "lvpair_count: 3\nlvpair: a:b 0.40\nlvpair: b:c 0.90\nlvpair: 0:c 1.20\n"
write lv_worst_first.log "lvpair_count: 3\nlvpair: 0:c 1.20\nlvpair: b:c 0.90\nlvpair: a:b 0.40\n"
write lv_count_short.log "lvpair_count: 4\nlvpair: a:b 0.40\nlvpair: b:c 0.90\nlvpair: 0:c 1.20\n"
write lv_no_count.log "lvpair: a:b 0.40\n"
write lv_garbled.log "lvpair_count: 2\nlvpair: a:b 0.40\nlvpair: b:c nan(0x1)\n"
write lv_negative.log "lvpair_count: 1\nlvpair: a:b -0.40\n"

# SWEEPS FOR pgthreshold.tcl
# Storage 1.5 -> 2.1 -> 1.5 V in 10 mV steps, one row per step. PG follows storage when high.
proc sweep {edges} {
    set rows [list "time v(vstor) v(pg)"]
    set time 0
    set levels {}
    for {set i 0} {$i <= 60} {incr i} { lappend levels [expr {1.5 + 0.01 * $i}] }
    for {set i 59} {$i >= 0} {incr i -1} { lappend levels [expr {1.5 + 0.01 * $i}] }
    set index 0
    foreach level $levels {
        set high 0
        foreach {from to} $edges {
            if {$index >= $from && $index < $to} { set high 1 }
        }
        lappend rows [format "%.9g %.6f %.6f" [expr {$time * 1e-6}] $level [expr {$high ? $level : 0.0}]]
        incr time
        incr index
    }
    return "[join $rows \n]\n"
}
# rows 0..60 rise (row 60 is the 2.1 V peak), 61..120 fall. PG high from row 31 (1.81 V) to row 105 (1.65 V).
write pg_clean.txt [sweep {31 106}]
write pg_chatter.txt [sweep {31 33 35 106}]
write pg_falls_first.txt [sweep {0 20 31 106}]
write pg_never.txt [sweep {}]
write pg_garbled.txt [string map {1.900000 1.9OOOOO} [sweep {31 106}]]
write pg_short.txt "time v(vstor) v(pg)\n0 1.5 0\n"

# LOOP GAIN TABLES FOR pm.tcl
# T(f) = A / ((1 + j f/p1)(1 + j f/p2)), 20 points per decade from 1 mHz to 10 GHz, phase of T (the deck's
# T is already the return ratio, so a stable loop starts near 0 degrees).
proc loop_table {gain p1 p2} {
    set rows [list " frequency       tmag            tph"]
    for {set i 0} {$i <= 260} {incr i} {
        set f [expr {1e-3 * pow(10, $i / 20.0)}]
        set magnitude [expr {$gain / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
        set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
        lappend rows [format " %.8e  %.8e %.8e" $f $magnitude $phase]
    }
    return "[join $rows \n]\n"
}

proc loop_case {name tables {count ""}} {
    file mkdir [file join $::here $name]
    set lines {}
    set index 0
    foreach table $tables {
        set handle [open [file join $::here $name loop_$index] w]
        puts -nonewline $handle $table
        close $handle
        lappend lines "loop: $index [expr {$index * 1e-9}] 2.75 loop_$index"
        incr index
    }
    lappend lines "loop_points: [expr {$count eq "" ? [llength $tables] : $count}]"
    set handle [open [file join $::here $name run.log] w]
    puts $handle [join $lines \n]
    close $handle
}

# gain 1000, poles at 10 Hz and 10 kHz: crossing near 31 kHz... worked in the test from the same formula
set one_pole [loop_table 1000 10 1e12]
set two_pole [loop_table 1000 10 1e4]
loop_case pm_one_pole [list $one_pole]
loop_case pm_worst_last [list $one_pole $two_pole]
loop_case pm_worst_first [list $two_pole $one_pole]
loop_case pm_no_gain [list [loop_table 0.5 10 1e4]]
loop_case pm_count_short [list $one_pole] 2
loop_case pm_garbled [list [string map {e+00 eX00} $two_pole]]
loop_case pm_missing_file [list $one_pole]
file delete [file join $here pm_missing_file loop_0]
