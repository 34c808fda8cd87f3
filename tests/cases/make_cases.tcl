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
# 1200 cycles at 2.4 GHz = 0.5 us windows ending at 6 us. Pav 39.8107 uW (-14 dBm, 0.126191 V peak), 1 Mohm,
# storage sqrt(PLOAD x 1 Mohm). Of the available power 39.2 uW enters the network and 16.6 uW reaches RFIN.
proc pce_log {presets {options {}}} {
    set defaults {drift_gate 0 drift_vstor 0 t_length 0.5e-6 drop_window {} garble {} drop_gates 0
        port {0.5 0 0.005 0} rf {39.2e-6 16.6e-6} sink 0.18e-6 deck {2.4e9 0.126191 1e6} count {} drop {}}
    set options [dict merge $defaults $options]
    set count [dict get $options count]
    if {$count eq ""} { set count [expr {[llength $presets] / 2}] }
    set lines {}
    if {"deck" ni [dict get $options drop]} {
        lappend lines "deck: $count [dict get $options deck]"
    }
    foreach {preset pload} $presets {
        foreach j {0 1 2 3} {
            set t1 [expr {6e-6 - $j * [dict get $options t_length]}]
            set t0 [expr {$t1 - [dict get $options t_length]}]
            # drift values are V/s; window j lies j window lengths before the last
            set vstor [expr {sqrt($pload * 1e6) - $j * [dict get $options t_length] * [dict get $options drift_vstor]}]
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
        if {"rf" ni [dict get $options drop]} {
            lappend lines "rf: $preset [dict get $options rf]"
        }
        if {"port" ni [dict get $options drop]} {
            lappend lines "port: $preset [dict get $options port]"
        }
        if {"sink" ni [dict get $options drop]} {
            lappend lines "sink: $preset [dict get $options sink]"
        }
    }
    return "Reference value :  1.0e-06 noise the parser must skip\n[join $lines \n]\n"
}

# Port line of the fundamentals for the voltage phasor V and the impedance Z at the port: v(t) = a cos - b sin
# for the phasor a + jb, so avg(v cos) = a/2 and avg(v sin) = -b/2, and the same for the current V/Z.
proc port_for {v_real v_imaginary z_real z_imaginary} {
    set denominator [expr {double($z_real) ** 2 + double($z_imaginary) ** 2}]
    set i_real [expr {($v_real * $z_real + $v_imaginary * $z_imaginary) / $denominator}]
    set i_imaginary [expr {($v_imaginary * $z_real - $v_real * $z_imaginary) / $denominator}]
    return [list [expr {$v_real / 2.0}] [expr {-$v_imaginary / 2.0}] [expr {$i_real / 2.0}] [expr {-$i_imaginary / 2.0}]]
}

write pce_single.log [pce_log {0.30 4.78e-06}]
write pce_low_first.log [pce_log {0.28 4.70e-06 0.32 4.80e-06}]
write pce_low_second.log [pce_log {0.28 4.80e-06 0.32 4.70e-06}]
write pce_disagree.log [pce_log {0.28 4.40e-06 0.32 4.80e-06}]
# 0.4 and 0.6 points of PCE apart (1.5924 and 2.3886 uW of 39.8107 uW)
write pce_agree_04.log [pce_log {0.28 4.6208e-06 0.32 4.78e-06}]
write pce_agree_06.log [pce_log {0.28 4.5411e-06 0.32 4.78e-06}]
write pce_gate_drift_up.log [pce_log {0.30 4.78e-06} {drift_gate 1.5e3}]
write pce_gate_drift_down.log [pce_log {0.30 4.78e-06} {drift_gate -1.5e3}]
write pce_gate_drift_small.log [pce_log {0.30 4.78e-06} {drift_gate 0.5e3}]
write pce_gate_drift_09.log [pce_log {0.30 4.78e-06} {drift_gate 0.9e3}]
write pce_gate_drift_11.log [pce_log {0.30 4.78e-06} {drift_gate -1.1e3}]
write pce_vstor_drift.log [pce_log {0.30 4.78e-06} {drift_vstor -2e3}]
write pce_vstor_drift_09.log [pce_log {0.30 4.78e-06} {drift_vstor 0.9e3}]
write pce_vstor_drift_11.log [pce_log {0.30 4.78e-06} {drift_vstor 1.1e3}]
write pce_not_whole.log [pce_log {0.30 4.78e-06} {t_length 0.5001e-6}]
write pce_missing_window.log [pce_log {0.30 4.78e-06} {drop_window 1}]
write pce_garbled.log [pce_log {0.30 4.78e-06} {garble win}]
write pce_no_gates.log [pce_log {0.30 4.78e-06} {drop_gates 1}]
write pce_empty.log ""

# the deck's own figures: a missing line, a preset that did not run, a frequency whose cycles do not fit the
# windows (1200.25 in 0.5 us), a source of twice the power, and a load of 2 Mohm
write pce_no_deck.log [pce_log {0.30 4.78e-06} {drop deck}]
write pce_preset_missing.log [pce_log {0.28 4.70e-06 0.32 4.80e-06} {count 3}]
write pce_frequency.log [pce_log {0.30 4.78e-06} {deck {2.4005e9 0.126191 1e6}}]
write pce_source_double.log [pce_log {0.30 4.78e-06} {deck {2.4e9 0.178460 1e6}}]
write pce_load_double.log [pce_log {0.30 4.78e-06} {deck {2.4e9 0.126191 2e6}}]
write pce_deck_nan.log [pce_log {0.30 4.78e-06} {deck {2.4e9 nan 1e6}}]

# network and RFIN powers: missing, of the wrong sign, and more into RFIN than into the network
write pce_no_rf.log [pce_log {0.30 4.78e-06} {drop rf}]
write pce_rf_negative.log [pce_log {0.30 4.78e-06} {rf {39.2e-6 -16.6e-6}}]
write pce_rf_gain.log [pce_log {0.30 4.78e-06} {rf {16.6e-6 39.2e-6}}]

# sink power: missing, negative, and more than reaches RFIN
write pce_no_sink.log [pce_log {0.30 4.78e-06} {drop sink}]
write pce_sink_negative.log [pce_log {0.30 4.78e-06} {sink -0.18e-6}]
write pce_sink_excess.log [pce_log {0.30 4.78e-06} {sink 20e-6}]

# port: Z = 50 + 50j driven in cosine phase (V = 1), a current of the wrong sign (Z = -100), and sine-phase
# drives (V = -j, as sin(wt)) into 50 + 50j, 100 and 20 - 30j; a missing port line
write pce_port_complex.log [pce_log {0.30 4.78e-06} [list port [port_for 1 0 50 50]]]
write pce_port_negative.log [pce_log {0.30 4.78e-06} {port {0.5 0 -0.005 0}}]
write pce_port_sine.log [pce_log {0.30 4.78e-06} [list port [port_for 0 -1 50 50]]]
write pce_port_sine_real.log [pce_log {0.30 4.78e-06} [list port [port_for 0 -1 100 0]]]
write pce_port_sine_capacitive.log [pce_log {0.30 4.78e-06} [list port [port_for 0 -1 20 -30]]]
write pce_no_port.log [pce_log {0.30 4.78e-06} {drop port}]

# PAIR LOGS FOR lvstress.tcl
write lv_worst_last.log "lvpair_count: 3\nlvpair: a:b 0.40\nlvpair: b:c 0.90\nlvpair: 0:c 1.20\n"
write lv_worst_first.log "lvpair_count: 3\nlvpair: 0:c 1.20\nlvpair: b:c 0.90\nlvpair: a:b 0.40\n"
write lv_count_short.log "lvpair_count: 4\nlvpair: a:b 0.40\nlvpair: b:c 0.90\nlvpair: 0:c 1.20\n"
write lv_no_count.log "lvpair: a:b 0.40\n"
write lv_garbled.log "lvpair_count: 2\nlvpair: a:b 0.40\nlvpair: b:c nan(0x1)\n"
write lv_negative.log "lvpair_count: 1\nlvpair: a:b -0.40\n"
write lv_nan.log "lvpair_count: 3\nlvpair: a:b 0.40\nlvpair: b:c nan\nlvpair: 0:c 1.20\n"
write lv_inf.log "lvpair_count: 2\nlvpair: a:b 0.40\nlvpair: b:c inf\n"
write lv_count_long.log "lvpair_count: 2\nlvpair: a:b 0.40\nlvpair: b:c 0.90\nlvpair: 0:c 1.20\n"
write lv_repeated.log "lvpair_count: 3\nlvpair: a:b 0.40\nlvpair: a:b 1.30\nlvpair: 0:c 1.20\n"
write lv_two_counts.log "lvpair_count: 2\nlvpair: a:b 0.40\nlvpair_count: 2\nlvpair: 0:c 1.20\n"
write lv_runs_worst_second.log "lvpair_run: charged\nlvpair_count: 2\nlvpair: a:b 0.40\nlvpair: 0:c 0.90\nlvpair_run: empty\nlvpair_count: 2\nlvpair: a:b 1.10\nlvpair: 0:c 0.30\n"
write lv_runs_short.log "lvpair_run: charged\nlvpair_count: 2\nlvpair: a:b 0.40\nlvpair: 0:c 0.90\nlvpair_run: empty\nlvpair_count: 2\nlvpair: a:b 1.10\n"
write lv_runs_uncounted.log "lvpair_run: charged\nlvpair: a:b 0.40\nlvpair_run: empty\nlvpair_count: 1\nlvpair: a:b 1.10\n"
write lv_run_twice.log "lvpair_run: charged\nlvpair_count: 1\nlvpair: a:b 0.40\nlvpair_run: charged\nlvpair_count: 1\nlvpair: a:b 1.10\n"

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
write pg_late_fall.txt [sweep {31 100}]
write pg_fall_chatter.txt [sweep {31 100 102 106}]
write pg_never_falls.txt [sweep {31 121}]

# TIME ORDER AND VALUES
proc retime {text row time} {
    set lines [split $text \n]
    set fields [lindex $lines $row]
    lset lines $row [join [lreplace $fields 0 0 $time]]
    return [join $lines \n]
}
write pg_time_backwards.txt [retime [sweep {31 106}] 50 4.75e-05]
write pg_time_repeated.txt [retime [sweep {31 106}] 50 4.8e-05]
write pg_nan.txt [string map {"1.900000 1.900000" "1.900000 nan"} [sweep {31 106}]]


# LOOP GAIN TABLES FOR pm.tcl
# T(f) = A / product of (1 + j f/p), 100 points per decade from 0.1 Hz to 100 MHz, phase of T (the deck's T is
# already the return ratio, so a stable loop starts near 0 degrees). The phase column is written unwrapped,
# wrapped into (-180, 180] as a phase function would give it, or with 360 degrees added above a frequency.
proc loop_table {gain poles {phase_form unwrapped} {jump_above 0}} {
    set rows [list " frequency       tmag            tph"]
    for {set i 0} {$i <= 900} {incr i} {
        set f [expr {0.1 * pow(10, $i / 100.0)}]
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}]
        }
        if {$phase_form eq "wrapped" && $phase <= -180} {
            set phase [expr {$phase + 360}]
        } elseif {$phase_form eq "jump" && $f > $jump_above} {
            set phase [expr {$phase + 360}]
        }
        lappend rows [format " %.10e  %.10e %.10e" $f $magnitude $phase]
    }
    return "[join $rows \n]\n"
}

proc loop_case {name tables {count ""} {log_map {}}} {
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
    puts $handle [string map $log_map [join $lines \n]]
    close $handle
}

# worked in the test from the same formulas
set one_pole [loop_table 1000 {10 1e12}]
set two_pole [loop_table 1000 {10 1e4}]
loop_case pm_one_pole [list $one_pole]
loop_case pm_worst_last [list $one_pole $two_pole]
loop_case pm_worst_first [list $two_pole $one_pole]
loop_case pm_no_gain [list [loop_table 0.5 {10 1e4}]]
loop_case pm_count_short [list $one_pole] 2
loop_case pm_garbled [list [string map {e+00 eX00} $two_pole]]
loop_case pm_missing_file [list $one_pole]
file delete [file join $here pm_missing_file loop_0]

# gain 1000, poles at 10 Hz, 1 kHz and 3 kHz: the phase passes -180 deg before the crossing, so the loop is
# unstable and the margin is negative
loop_case pm_unstable [list [loop_table 1000 {10 1e3 3e3}]]
loop_case pm_unstable_wrapped [list [loop_table 1000 {10 1e3 3e3} wrapped]]
loop_case pm_jump [list [loop_table 1000 {10 1e4} jump 100]]
loop_case pm_unstable_with_stable [list $two_pole [loop_table 1000 {10 1e3 3e3} wrapped]]

# PEAKED LOOP AND NON-FINITE VALUES
# A / (1 + j f/p) / (1 - (f/f0)^2 + j f/(Q f0)) with A 1000, p 10 Hz, f0 40 kHz and Q 10: |T| falls through 1 near
# 11 kHz, rises above it again before f0 and falls through it a second time near 44 kHz, where the margin is
# negative. A nan row at the second crossing hides it, and the first crossing alone would read about 88 deg.
proc peaked_table {gain pole f0 q} {
    set rows [list " frequency       tmag            tph"]
    for {set i 0} {$i <= 900} {incr i} {
        set f [expr {0.1 * pow(10, $i / 100.0)}]
        set real [expr {1 - ($f / $f0) ** 2}]
        set imaginary [expr {$f / ($q * $f0)}]
        set magnitude [expr {$gain / hypot(1, $f / $pole) / hypot($real, $imaginary)}]
        set phase [expr {-(atan($f / $pole) + atan2($imaginary, $real)) * 180 / acos(-1)}]
        lappend rows [format " %.10e  %.10e %.10e" $f $magnitude $phase]
    }
    return "[join $rows \n]\n"
}

# column 0, 1 or 2 of the first row below unity after the last crossing
proc spoil_last_crossing {table column text} {
    set lines [split $table \n]
    set previous ""
    set target ""
    for {set index 1} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![llength $fields]} { continue }
        set magnitude [lindex $fields 1]
        if {$previous ne "" && $previous >= 1 && $magnitude < 1} { set target $index }
        set previous $magnitude
    }
    set fields [regexp -all -inline {\S+} [lindex $lines $target]]
    lset lines $target " [join [lreplace $fields $column $column $text] {  }]"
    return [join $lines \n]
}

set peaked [peaked_table 1000 10 4e4 10]
loop_case pm_peaked [list $peaked]
loop_case pm_nan_magnitude [list [spoil_last_crossing $peaked 1 nan]]
loop_case pm_minus_nan [list [spoil_last_crossing $peaked 1 -nan]]
loop_case pm_inf_phase [list [spoil_last_crossing $peaked 2 inf]]

# run logs with a nan capacitance, an inf storage level and no table
loop_case pm_log_nan [list $two_pole] "" {{0.0 2.75} {nan 2.75}}
loop_case pm_log_inf [list $two_pole] "" {{2.75 } {inf }}
loop_case pm_no_points {}

# SETTLED NODE VALUES FOR benches/include/preset.tcl
# The nodes of gen_rectifier.sp and gen_cbias.sp: d1 to d11, a gs ks gr kr of each stage, nbias and pbias.
# Each node's value is its index in that order over 1000, plus 0.1 at slow_cold and 0.2 at fast_hot.
proc settled_nodes {} {
    set names vstor
    for {set k 1} {$k <= 11} {incr k} { lappend names rect.d$k }
    for {set k 1} {$k <= 12} {incr k} {
        foreach node {a gs ks gr kr} { lappend names rect.x$k.$node }
    }
    lappend names bias.nbias bias.pbias
    return $names
}
proc settled_data {{spoil {}}} {
    set lines {}
    set index 0
    foreach name [settled_nodes] {
        foreach {corner offset} {typical 0 slow_cold 0.1 fast_hot 0.2} {
            set value [expr {$name eq "vstor" ? 2.0 + $offset : $index / 1000.0 + $offset}]
            lappend lines "$corner $name [format %.6g $value]"
        }
        incr index
    }
    switch -- $spoil {
        missing { set lines [lsearch -all -inline -not -glob $lines "fast_hot rect.x12.kr *"] }
        extra { lappend lines "typical rect.x13.a 0.5" }
        nan { set lines [lreplace $lines 10 10 "typical rect.d3 nan"] }
        corner { lappend lines "slow_hot rect.d1 0.1" }
        twice { lappend lines "typical rect.d1 0.1" }
    }
    return "# settled node values for the preset tests\n[join $lines \n]\n"
}
write gen_settled.dat [settled_data]
foreach spoil {missing extra nan corner twice} {
    write gen_settled_$spoil.dat [settled_data $spoil]
}
