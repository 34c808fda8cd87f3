# CORNERS
set corners {
    typical   {mos mos_tt res res_typ cap cap_typ temp 27}
    fast_hot  {mos mos_ff res res_bcs cap cap_bcs temp 70}
    slow_cold {mos mos_ss res res_wcs cap cap_wcs temp 0}
}
set parallel 2

# the kit's corner libraries, as signoff loads them for the same corner
proc header {corner title} {
    global corners
    set c [dict get $corners $corner]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set text "* $title\n"
    foreach {lib section} [list cornerMOSlv.lib [dict get $c mos] cornerMOShv.lib [dict get $c mos] \
            cornerRES.lib [dict get $c res] cornerCAP.lib [dict get $c cap]] {
        append text ".lib $models/$lib $section\n"
    }
    # Gear at a 20 ps step damps the RF capacitances and reads 9% more stage input power than a 5 ps step;
    # trapezoidal integration at 20 ps agrees with the 5 ps run.
    append text ".option seed=1 reltol=1e-4 method=trap\n"
    append text ".temp [dict get $c temp]\n"
    return $text
}

# ngspice reads .spiceinit from the folder it starts in
proc prepare {work} {
    file mkdir $work
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $handle
}

# COMMAND LINE
# [run|table] [CORNER ...]: the mode, run by default, and the corners, every corner by default
proc command_line {arguments} {
    global corners
    set mode run
    if {[lindex $arguments 0] in {run table}} {
        set mode [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    set chosen [expr {[llength $arguments] > 0 ? $arguments : [dict keys $corners]}]
    foreach corner $chosen {
        if {![dict exists $corners $corner]} { error "unknown corner $corner" }
    }
    return [list $mode $chosen]
}

# WINDOWS
# Control lines that integrate each vector over consecutive windows of a run and echo one win: line per window
proc window_lines {names length window} {
    set text ""
    set count [expr {round($length / $window)}]
    for {set k 0} {$k < $count} {incr k} {
        set t0 [format %.6g [expr {$k * $window}]]
        set t1 [format %.6g [expr {($k + 1) * $window}]]
        set echoed {}
        foreach name $names {
            append text "  let m_$name = 1e40\n"
            append text "  meas tran m_$name integ $name from=$t0 to=$t1\n"
            lappend echoed "\$&m_$name"
        }
        append text "  echo \"win: \$preset $t1 [join $echoed { }]\"\n"
    }
    return $text
}

# RUNS
# at most $parallel ngspice processes, each deck's output in NAME.log beside it
proc run_all {work jobs} {
    global parallel
    set here [pwd]
    cd $work
    set ::running 0
    set queue $jobs
    set ::failures {}
    while {[llength $queue] > 0 || $::running > 0} {
        while {$::running < $parallel && [llength $queue] > 0} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [open [file join $work $name.log] w]
            set pipe [open [list | nice -n 5 ngspice -b [file join $work $name.sp] 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list drain $pipe $log $name]
            incr ::running
            puts stderr "started $name"
        }
        vwait ::running
    }
    cd $here
    if {[llength $::failures] > 0} {
        error "ngspice failed: $::failures"
    }
}

proc drain {pipe log name} {
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend ::failures $name
            puts stderr "$name: $message"
        }
        close $log
        puts stderr "finished $name"
        incr ::running -1
    }
}

proc number {text} {
    if {[catch {expr {double($text)}} value] || $value != $value || abs($value) > 1e30} {
        error "'$text' is not a finite number"
    }
    return $value
}
