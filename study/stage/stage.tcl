#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build stage_study]
source [file join $root study vc kit.tcl]

# PER-STAGE CONDITIONS
# Storage over twelve stages and the RFIN amplitude. The -10 dBm row is an estimate for the auxiliary: storage
# held by the limiter near 2.75 V and the -14 dBm swing raised by 4 dB.
set powers {
    m14 {storage 2.2 rfin 0.38}
    m20 {storage 0.9 rfin 0.19}
    m10 {storage 2.75 rfin 0.60}
}
set best {typical 0.350 fast_hot 0.225 slow_cold 0.450}
set stages 12
set offset 0.05           ;# presets on either side of the best Vc
set length 2.5e-6
set window 0.05e-6        ;# 120 RF cycles, for the settling
set tail 0.25e-6          ;# 600 RF cycles, for everything else
set frequency 2.4e9

# NETLISTS
# Each variant is a base netlist with some device lines replaced, written into the run folder.
set bases [dict create \
    ideal [list [file join $here ideal_stage.sp] ideal_stage] \
    real  [list [file join $root spice rectifier.sp] rectifier_stage]]

# An edit pairs a device with the lines that replace it, none to remove it.
set double_replica {
    XRs {{XRs a gs ms dn sg13_lv_pmos w=0.15u l=0.13u} {XRs2 ms gs gs dn sg13_lv_pmos w=0.15u l=0.13u}}
    XRr {{XRr dn gr mr dn sg13_lv_pmos w=0.15u l=0.13u} {XRr2 mr gr gr dn sg13_lv_pmos w=0.15u l=0.13u}}
}
set open_replica {XRs {} XRr {}}
set long_aux {
    XDs {{XDs ys ys a dn sg13_hv_pmos w=0.3u l=1u}}
    XAs {{XAs gs dp ys dn sg13_hv_pmos w=0.3u l=1u}}
    XDr {{XDr yr yr dn dn sg13_hv_pmos w=0.3u l=1u}}
    XAr {{XAr gr a yr dn sg13_hv_pmos w=0.3u l=1u}}
}
set two_drop_aux {
    XDs {{XDs ws ws a dn sg13_hv_pmos w=0.3u l=0.45u} {XDs2 ys ys ws dn sg13_hv_pmos w=0.3u l=0.45u}}
    XDr {{XDr wr wr dn dn sg13_hv_pmos w=0.3u l=0.45u} {XDr2 yr yr wr dn sg13_hv_pmos w=0.3u l=0.45u}}
}
proc mains {width} {
    return [list XMs [list "XMs a gs dp dn sg13_lv_pmos w=$width l=0.13u ng=2"] \
        XMr [list "XMr dn gr a dn sg13_lv_pmos w=$width l=0.13u ng=2"]]
}

# CASES
# variant: base, edits, then per corner the stages, powers and sink currents
set variants [dict create \
    ideal [list ideal {} { \
        typical   {{1 6} {m14 m20} {7.5e-9 12e-9 19e-9 30e-9}} \
        slow_cold {{1 6} {m14 m20} {4e-9 7.5e-9 12e-9 19e-9}} \
        fast_hot  {{1 6} {m14 m20} {19e-9 30e-9 45e-9 70e-9}}}] \
    real [list real {} { \
        typical   {{1 6} {m14 m20} {12e-9 19e-9 30e-9}} \
        slow_cold {{1 6} {m14 m20} {7.5e-9 12e-9 19e-9}} \
        fast_hot  {{1 6} {m14 m20} {30e-9 45e-9 70e-9}}}] \
    double [list ideal $double_replica { \
        typical   {6 {m14 m20} {2e-9 5e-9 12e-9}} \
        slow_cold {6 {m14 m20} {1.2e-9 3e-9 7.5e-9}} \
        fast_hot  {6 {m14 m20} {7.5e-9 19e-9 45e-9}}}] \
    aux [list real {} {fast_hot {6 {m14 m10} 30e-9}}] \
    long_aux [list real $long_aux {fast_hot {6 {m14 m10} 30e-9}}] \
    two_drop_aux [list real $two_drop_aux {fast_hot {6 {m14 m10} 30e-9}}] \
    open [list real $open_replica {typical {6 m14 19e-9}}] \
    w4 [list ideal [mains 4u] {typical {6 {m14 m20} {7.5e-9 12e-9 19e-9}}}] \
    w8 [list ideal [mains 8u] {typical {6 {m14 m20} {12e-9 19e-9 30e-9}}}]]

proc write_variant {name} {
    global variants bases work
    lassign [dict get $variants $name] base edits
    lassign [dict get $bases $base] path subckt
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set edited {}
    set used {}
    foreach line $lines {
        set device [lindex [split [string trim $line]] 0]
        if {$device ne "" && [dict exists $edits $device]} {
            lappend used $device
            lappend edited {*}[dict get $edits $device]
        } else {
            lappend edited $line
        }
    }
    foreach device [dict keys $edits] {
        if {$device ni $used} { error "variant $name: no device $device in $path" }
    }

    set target [file join $work variant_$name.sp]
    set handle [open $target w]
    puts $handle [join $edited \n]
    close $handle
    return [list $target $subckt $base]
}

# DECK
# The signoff configuration integrates with gear, and so do these decks. The diode corner carries the Schottky.
proc study_header {corner title} {
    set text [string map {method=trap method=gear} [header $corner $title]]
    set process [dict get {typical tt slow_cold ss fast_hot ff} $corner]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    return "$text.lib $models/cornerDIO.lib dio_$process\n"
}

proc guarded {name kind vector from to} {
    return "    let m_$name = 1e40\n    meas tran m_$name $kind $vector from=$from to=$to\n"
}

proc deck_text {variant netlist subckt base corner stage power currents} {
    global powers best stages offset length window tail frequency
    set step [expr {[dict get $powers $power storage] / double($stages)}]
    set dp [expr {($stage - 1) * $step}]
    set dn [expr {$stage * $step}]
    set middle [expr {($dp + $dn) / 2.0}]
    set level [dict get $best $corner]
    set presets [list [format %.3f [expr {$level + $offset}]] [format %.3f [expr {$level - $offset}]]]
    set from [format %.6g [expr {$length - $tail}]]
    set to [format %.6g $length]

    set text [study_header $corner "stage study: $variant, $corner, stage $stage, $power"]
    append text ".include $netlist\n"
    append text ".param isink=[lindex $currents 0] vc0=[lindex $presets 0]\n\n"
    append text "Vdp dp 0 $dp\n"
    append text "Vdn dn 0 $dn\n"
    append text "Vrf rfin 0 sin(0 [dict get $powers $power rfin] $frequency)\n"
    append text "Iref 0 nsink dc {isink}\n"
    append text "XNm nsink nsink 0 0 sg13_hv_nmos w=1u l=2u\n"
    if {$base eq "ideal"} {
        append text "Xdut dp dn rfin nsink 0 $subckt sink={isink}\n"
    } else {
        append text "Xdut dp dn rfin nsink 0 $subckt\n"
    }
    append text ".ic v(xdut.gs)={$middle-vc0} v(xdut.gr)={$dn-vc0} v(xdut.a)=$middle\n"
    append text ".tran 20p [format %.6g $length] 0 20p\n"
    append text ".save v(rfin) v(dp) v(dn) v(xdut.a) v(xdut.gs) v(xdut.gr) i(vdn) i(vrf)\n"
    append text ".save @n.xdut.xms.nsg13_lv_pmos\[ids\] @n.xdut.xmr.nsg13_lv_pmos\[ids\]\n"
    append text ".save @n.xdut.xas.nsg13_hv_pmos\[ids\] @n.xdut.xar.nsg13_hv_pmos\[ids\]\n"
    if {$base eq "real"} {
        append text ".save @n.xdut.xns.nsg13_hv_nmos\[ids\] @n.xdut.xnr.nsg13_hv_nmos\[ids\]\n"
    }

    append text "\n.control\n"
    append text "foreach current $currents\n"
    append text "  foreach preset $presets\n"
    append text "    alterparam isink=\$current\n"
    append text "    alterparam vc0=\$preset\n"
    append text "    reset\n"
    append text "    run\n"
    append text "    let vcs = v(xdut.a)-v(xdut.gs)\n"
    append text "    let vcr = v(dn)-v(xdut.gr)\n"

    # settling windows
    set count [expr {round($length / $window)}]
    for {set k 0} {$k < $count} {incr k} {
        set t0 [format %.6g [expr {$k * $window}]]
        set t1 [format %.6g [expr {($k + 1) * $window}]]
        append text [guarded s avg vcs $t0 $t1]
        append text [guarded r avg vcr $t0 $t1]
        append text "    echo \"win: \$current \$preset $t1 \$&m_s \$&m_r\"\n"
    }

    # the last 600 cycles
    append text "    let iout = i(vdn)\n"
    append text "    let pin = -v(rfin)*i(vrf)\n"
    append text "    let icos = -i(vrf)*cos(2*pi*$frequency*time)\n"
    append text "    let asin = v(xdut.a)*sin(2*pi*$frequency*time)\n"
    append text "    let gs = v(xdut.gs)\n"
    append text "    let gr = v(xdut.gr)\n"

    # PSP gives ids without its direction, which follows the terminal voltages: forward is p above n
    append text "    let ishunt = abs(@n.xdut.xms.nsg13_lv_pmos\[ids\])\n"
    append text "    let iseries = abs(@n.xdut.xmr.nsg13_lv_pmos\[ids\])\n"
    append text "    let shunt_on = v(dp) gt v(xdut.a)\n"
    append text "    let series_on = v(xdut.a) gt v(dn)\n"
    append text "    let qfs = ishunt*shunt_on\n"
    append text "    let qrs = ishunt*(1-shunt_on)\n"
    append text "    let qfr = iseries*series_on\n"
    append text "    let qrr = iseries*(1-series_on)\n"
    append text "    let auxs = abs(@n.xdut.xas.nsg13_hv_pmos\[ids\])\n"
    append text "    let auxr = abs(@n.xdut.xar.nsg13_hv_pmos\[ids\])\n"
    if {$base eq "real"} {
        append text "    let sinks = abs(@n.xdut.xns.nsg13_hv_nmos\[ids\])\n"
        append text "    let sinkr = abs(@n.xdut.xnr.nsg13_hv_nmos\[ids\])\n"
    } else {
        append text "    let sinks = 0*time+\$current\n"
        append text "    let sinkr = 0*time+\$current\n"
    }
    append text "    let psink = sinks*gs+sinkr*gr\n"
    set names {}
    foreach {name kind vector} {
        iout avg iout  pin avg pin  icos avg icos  asin avg asin  gs avg gs  gr avg gr
        qfs integ qfs  qrs integ qrs  qfr integ qfr  qrr integ qrr
        auxsmax max auxs  auxrmax max auxr  auxs avg auxs  auxr avg auxr
        sinks avg sinks  sinkr avg sinkr  psink avg psink
    } {
        append text [guarded $name $kind $vector $from $to]
        lappend names "\$&m_$name"
    }
    append text "    echo \"end: \$current \$preset [join $names { }]\"\n"
    append text "    destroy all\n"
    append text "  end\n"
    append text "end\n"
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# READING
proc jobs_of {variant_list corner_list} {
    global variants
    set jobs {}
    foreach variant $variant_list {
        dict for {corner case} [lindex [dict get $variants $variant] 2] {
            if {$corner ni $corner_list} { continue }
            lassign $case stage_list power_list currents
            foreach stage $stage_list {
                foreach power $power_list {
                    lappend jobs [list ${variant}_${corner}_s${stage}_$power $variant $corner $stage $power $currents]
                }
            }
        }
    }
    return $jobs
}

# Every current and preset must give its full set of windows and one end line.
proc read_job {name currents} {
    global work length window offset
    set handle [open [file join $work $name.log]]
    set text [read $handle]
    close $handle

    # ngspice's notes on stderr land in the middle of buffered stdout lines, so they are cut out first
    regsub -all {(Note|Warning): [^\n]*\n} $text {} text
    set lines [split $text \n]
    set windows [dict create]
    set ends [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^win:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 5} { error "$name: short line: $line" }
            lassign $rest current preset t1 shunt series
            dict lappend windows [list [number $current] $preset] [list [number $t1] [number $shunt] [number $series]]
        } elseif {[regexp {^end:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 19} { error "$name: short line: $line" }
            set current [number [lindex $rest 0]]
            dict set ends [list $current [lindex $rest 1]] [lmap field [lrange $rest 2 end] {number $field}]
        }
    }
    set count [expr {round($length / $window)}]
    set results {}
    foreach current $currents {
        set current [number $current]
        set keys {}
        foreach key [dict keys $windows] {
            if {[lindex $key 0] == $current} { lappend keys [lindex $key 1] }
        }
        set keys [lsort -real -decreasing $keys]
        if {[llength $keys] != 2} { error "$name: [llength $keys] presets for $current" }
        foreach preset $keys {
            if {[llength [dict get $windows [list $current $preset]]] != $count} { error "$name: missing windows" }
            if {![dict exists $ends [list $current $preset]]} { error "$name: no end line for $current $preset" }
        }
        lappend results [list $current [dict get $windows [list $current [lindex $keys 0]]] \
            [dict get $windows [list $current [lindex $keys 1]]] [dict get $ends [list $current [lindex $keys 0]]] \
            [dict get $ends [list $current [lindex $keys 1]]]]
    }
    return $results
}

# the end of the last window where the two runs differ by 5 mV or more, or "no" with the final gap
proc settling {high low column} {
    set last 0.0
    set gap 0.0
    foreach a $high b $low {
        set gap [expr {abs([lindex $a $column] - [lindex $b $column])}]
        if {$gap >= 0.005} { set last [lindex $a 0] }
    }
    if {$gap >= 0.005} { return [format "no (%.0f mV)" [expr {$gap * 1e3}]] }
    return [format %.2f [expr {$last * 1e6}]]
}

# TABLES
proc tables {variant_list corner_list} {
    global powers stages frequency tail best
    set rows {}
    foreach job [jobs_of $variant_list $corner_list] {
        lassign $job name variant corner stage power currents
        set step [expr {[dict get $powers $power storage] / double($stages)}]
        set va [dict get $powers $power rfin]
        foreach result [read_job $name $currents] {
            lassign $result current high low end lowend
            lassign $end iout pin icos asin gs gr qfs qrs qfr qrr auxsmax auxrmax auxs auxr sinks sinkr psink
            set cycles [expr {$tail * $frequency}]
            lappend rows [dict create variant $variant corner $corner stage $stage power $power current $current \
                shunt [list [lindex $high end 1] [lindex $low end 1]] series [list [lindex $high end 2] [lindex $low end 2]] \
                settle_shunt [settling $high $low 1] settle_series [settling $high $low 2] \
                iout $iout efficiency [expr {100 * $iout * $step / $pin}] cin [expr {2 * $icos / (2 * 3.14159265 * $frequency * $va)}] \
                amplitude [expr {2 * $asin}] gs $gs gr $gr \
                charge [lmap q [list $qfs $qrs $qfr $qrr] {expr {$q / $cycles * 1e15}}] \
                aux [list $auxsmax $auxrmax] sink [expr {($sinks + $sinkr) / 2}] psink $psink]
        }
    }

    puts "| Variant | Corner | Stage | Power | Ic nA | Vc shunt V | Vc series V | settled shunt / series us | Iout nA | stage % | a(k) V |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict with row {
            puts [format "| %s | %s | %d | %s | %.1f | %.3f / %.3f | %.3f / %.3f | %s / %s | %.0f | %.1f | %.3f |" \
                $variant $corner $stage $power [expr {$current * 1e9}] {*}$shunt {*}$series $settle_shunt $settle_series \
                [expr {$iout * 1e9}] $efficiency $amplitude]
        }
    }
    puts ""
    puts "| Variant | Corner | Stage | Power | Ic nA | shunt fwd / rev fC | series fwd / rev fC | aux peak shunt / series nA | Cin fF | hold mean shunt / series V | sink nA | sink power nW |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict with row {
            puts [format "| %s | %s | %d | %s | %.1f | %.2f / %.3f | %.2f / %.3f | %.2f / %.2f | %.1f | %.3f / %.3f | %.1f | %.1f |" \
                $variant $corner $stage $power [expr {$current * 1e9}] {*}$charge \
                [expr {[lindex $aux 0] * 1e9}] [expr {[lindex $aux 1] * 1e9}] [expr {$cin * 1e15}] $gs $gr \
                [expr {$sink * 1e9}] [expr {$psink * 1e9}]]
        }
    }

    # the sink current that puts each gate at its corner's best Vc, interpolated in ln(Ic)
    puts ""
    puts "| Variant | Corner | Stage | Power | best Vc V | Ic for best Vc, shunt / series nA |"
    puts "|---|---|---|---|---|---|"
    set groups [dict create]
    foreach row $rows {
        dict with row {
            dict lappend groups [list $variant $corner $stage $power] $row
        }
    }
    dict for {key group} $groups {
        lassign $key variant corner stage power
        set level [dict get $best $corner]
        set found {}
        foreach gate {shunt series} {
            set points [lsort -real -index 0 [lmap row $group {
                list [dict get $row current] [expr {([lindex [dict get $row $gate] 0] + [lindex [dict get $row $gate] 1]) / 2}]
            }]]
            set answer "outside [format %.0f [expr {[lindex $points 0 0] * 1e9}]] to [format %.0f [expr {[lindex $points end 0] * 1e9}]]"
            if {[llength $points] == 1} { set answer "one current" }
            for {set k 0} {$k < [llength $points] - 1} {incr k} {
                lassign [lindex $points $k] i0 v0
                lassign [lindex $points [expr {$k + 1}]] i1 v1
                if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
                    set fraction [expr {($level - $v0) / ($v1 - $v0)}]
                    set answer [format %.1f [expr {exp(log($i0) + $fraction * (log($i1) - log($i0))) * 1e9}]]
                    break
                }
            }
            lappend found $answer
        }
        puts [format "| %s | %s | %d | %s | %.3f | %s / %s |" $variant $corner $stage $power $level {*}$found]
    }
}

# MAIN
# tclsh study/stage/stage.tcl [run|table] [-variants LIST] [CORNER ...]
set chosen_variants [dict keys $variants]
set arguments $argv
set index [lsearch -exact $arguments -variants]
if {$index >= 0} {
    set chosen_variants [lindex $arguments [expr {$index + 1}]]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
}
lassign [command_line $arguments] mode chosen

if {$mode eq "run"} {
    prepare $work
    set names {}
    foreach job [jobs_of $chosen_variants $chosen] {
        lassign $job name variant corner stage power currents
        lassign [write_variant $variant] netlist subckt base
        set handle [open [file join $work $name.sp] w]
        puts -nonewline $handle [deck_text $variant $netlist $subckt $base $corner $stage $power $currents]
        close $handle
        lappend names $name
    }
    run_all $work $names
}
tables $chosen_variants $chosen
