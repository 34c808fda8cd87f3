#!/usr/bin/env tclsh
# usage: tclsh study/limlong/limlong.tcl [-break swap|kick] [curve|pmu|table] [CORNER ...]
# The limiter's 0 dBm start from empty storage, split in two: the rectifier's mean current with storage
# forced at a few levels, then the whole PMU from empty storage fed by a source that follows that current.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study vc kit.tcl]
source [file join $root benches include lvpairs.tcl]
source [file join $root scripts lvstress.tcl]

set breakage none
if {[lindex $argv 0] eq "-break"} {
    set breakage [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {$breakage ni {swap kick}} { error "unknown break $breakage" }
}
set steps {curve pmu table}
if {[lindex $argv 0] in $steps} {
    set steps [list [lindex $argv 0]]
    set argv [lrange $argv 1 end]
}
lassign [command_line $argv] mode chosen

set levels {0 0.5 1.0 1.5 2.0 2.5 2.75 3.0}
set level_time 0.4e-6
set window 0.1e-6
set pmu_time 2500e-6
set work [file join $root build limlong]

proc level_name {corner level} {
    return ${corner}_curve_[string map {. p} $level]
}

proc pmu_name {corner} {
    global breakage
    return [expr {$breakage eq "none" ? "${corner}_pmu" : "${corner}_pmu_$breakage"}]
}

proc read_log {name} {
    global work
    set path [file join $work $name.log]
    if {![file exists $path]} { error "$name.log is missing, run the step first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CHARACTERISTIC DECKS
# One deck per level, each with the chain preset at that level, so that every level starts near its own state.
proc curve_deck {corner level} {
    global root level_time window
    set text [string map {method=trap method=gear} [header $corner "rectifier at 0 dBm, storage forced at $level V, $corner"]]
    append text [string map [list @ROOT@ $root @LEVEL@ $level @TIME@ $level_time] {
.include @ROOT@/spice/rectifier.sp
.include @ROOT@/benches/include/tnetwork.sp
.param vs_pk={sqrt(8*50*1e-3)}
.param vstor0=@LEVEL@ vc0=0.25 va0=0.45

* SOURCE, MATCH AND PADS
.include @ROOT@/study/vc/rf_source.sp

* FORCED STORAGE
Vforce vstor 0 @LEVEL@
.include @ROOT@/benches/include/rectifier_preset.inc

.tran 20p @TIME@ 0 20p
.save v(vstor) i(vforce)
}]
    append text ".control\nrun\nlet irect = i(vforce)\nset preset = $level\n"
    append text [window_lines irect $level_time $window]
    append text ".endc\n.end\n"
    return $text
}

# Mean current of each window of one level, from its log
proc level_windows {corner level} {
    global window
    set currents {}
    foreach line [split [read_log [level_name $corner $level]] \n] {
        if {[regexp {^win: (\S+) (\S+) (\S+)$} $line -> preset end charge]} {
            lappend currents [expr {[number $charge] / $window}]
        }
    }
    if {[llength $currents] < 2} {
        error "[level_name $corner $level].log has [llength $currents] windows"
    }
    return $currents
}

# The table is the last window of every level.
proc characteristic {corner} {
    global levels
    set table {}
    foreach level $levels {
        lappend table $level [lindex [level_windows $corner $level] end]
    }
    return $table
}

# PMU DECK
proc limiter_file {} {
    global root work breakage
    set original [file join $root spice limiter.sp]
    if {$breakage eq "none"} { return $original }
    set handle [open $original]
    set text [read $handle]
    close $handle
    switch $breakage {
        swap {
            set patched [string map {"XM1 mirror tap_lim tail" "XM1 mirror vref tail" "XM2 gate vref tail" "XM2 gate tap_lim tail"} $text]
            set label "limiter amplifier inputs swapped"
        }
        kick {
            set patched [string map {"XCC vstor gate cap_cmim" "XCC vstor vss cap_cmim"} $text]
            set label "kick capacitor's lower plate on vss instead of the shunt gate"
        }
    }
    if {$patched eq $text} { error "break $breakage did not apply to spice/limiter.sp" }
    set copy [file join $work limiter_$breakage.sp]
    set handle [open $copy w]
    puts $handle "* Deliberate break for the limiter long run, not a design: $label."
    puts -nonewline $handle $patched
    close $handle
    return $copy
}

proc pmu_deck {corner table} {
    global root pmu_time
    set text [string map {method=trap method=gear} [header $corner "PMU from empty storage fed by the rectifier's 0 dBm characteristic, $corner"]]
    foreach block {iref vref divider pgood testmode} {
        append text ".include $root/spice/$block.sp\n"
    }
    append text ".include [limiter_file]\n.include $root/spice/pmu.sp\n"
    set points {}
    foreach {level current} $table {
        lappend points [format %.4g $level] [format %.6g $current]
    }
    set lines [lvpairs::pairs $root/spice/vref.sp vref xdut.xvref {vstor xdut.pbias xdut.tmi xdut.vref 0}]
    set head [expr {$pmu_time - 40e-6}]
    set middle [expr {$pmu_time - 20e-6}]
    append text [string map [list @ROOT@ $root @POINTS@ [join $points ,] @TIME@ $pmu_time @HEAD@ $head @MIDDLE@ $middle] {
* CHIP WITHOUT ITS RECTIFIER, PADS AND LOADS
Xdut vstor vout pg tm 0 pmu
Xwst vstor 0 cparasitic c=30f
Xcs vstor 0 cap_cmim w=11.5u l=11.5u
Xwd vstor 0 cparasitic c=3f
Cstorpad vstor 0 0.5p
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* RECTIFIER STAND-IN
* Mean 0 dBm current against storage, from the forced-storage runs of the same corner. pwl holds the end values
* outside the table, which overstates the current above 3.0 V.
Brect 0 vstor I=pwl(v(vstor),@POINTS@)

* EMPTY STORAGE
.ic v(vstor)=0 v(pg)=0 v(vout)=0 v(xdut.ready)=0 v(xdut.tmi)=0 v(xdut.tmb)=0
.ic v(xdut.xiref.delay)=0 v(xdut.xiref.start)=0 v(xdut.xlim.gate)=0
.ic v(xdut.xpg.armed)=0 v(xdut.xpg.enable)=0 v(xdut.xpg.pg_b)=0
.include @ROOT@/benches/include/pmu_solver.inc

.tran 10n @TIME@ 0 20n
.save v(vstor) v(pg) v(xdut.ready) v(xdut.nbias) v(xdut.xlim.gate) v(xdut.tap_lim) v(xdut.vref)
.save @n.xdut.xlim.xms.nsg13_hv_nmos[ids]

.control
run
let tend = time[length(time)-1]
meas tran vstor_max max v(vstor)
meas tran vstor_max_t when v(vstor)=vecmax(v(vstor)) rise=1
meas tran storage_t when v(vstor)=0.5 rise=1
meas tran pg_t when v(pg)=1.0 rise=1
meas tran pg_vstor find v(vstor) at=pg_t
meas tran vstor_end avg v(vstor) from=@MIDDLE@ to=@TIME@
meas tran nbias_end avg v(xdut.nbias) from=@MIDDLE@ to=@TIME@
let nbias_on = 0.8*nbias_end
meas tran core_t when v(xdut.nbias)=$&nbias_on rise=1
meas tran core_vstor find v(vstor) at=core_t
meas tran ready_t when v(xdut.ready)=1.0 rise=1
meas tran shunt_early avg @n.xdut.xlim.xms.nsg13_hv_nmos[ids] from=@HEAD@ to=@MIDDLE@
meas tran shunt_late avg @n.xdut.xlim.xms.nsg13_hv_nmos[ids] from=@MIDDLE@ to=@TIME@
meas tran gate_end avg v(xdut.xlim.gate) from=@MIDDLE@ to=@TIME@
meas tran pg_end avg v(pg) from=@MIDDLE@ to=@TIME@
meas tran tap_lim_end avg v(xdut.tap_lim) from=@MIDDLE@ to=@TIME@
meas tran vref_end avg v(xdut.vref) from=@MIDDLE@ to=@TIME@
foreach at 5u 20u 100u 200u 250u 260u 270u 280u 300u 350u 400u 600u 1000u 1500u 2000u 2500u
  meas tran vstor_at find v(vstor) at=$at
  meas tran gate_at find v(xdut.xlim.gate) at=$at
  meas tran shunt_at find @n.xdut.xlim.xms.nsg13_hv_nmos[ids] at=$at
  meas tran pg_at find v(pg) at=$at
  echo "trace: $at $&vstor_at $&gate_at $&shunt_at $&pg_at"
end
echo "pmu: tend $&tend"
echo "pmu: vstor_max $&vstor_max"
echo "pmu: storage_t $&storage_t"
echo "pmu: core_t $&core_t"
echo "pmu: core_vstor $&core_vstor"
echo "pmu: ready_t $&ready_t"
echo "pmu: pg_t $&pg_t"
echo "pmu: pg_vstor $&pg_vstor"
echo "pmu: vstor_end $&vstor_end"
echo "pmu: pg_end $&pg_end"
echo "pmu: gate_end $&gate_end"
echo "pmu: shunt_early $&shunt_early"
echo "pmu: shunt_late $&shunt_late"
echo "pmu: tap_lim_end $&tap_lim_end"
echo "pmu: vref_end $&vref_end"
}]
    append text "echo \"lvpair_count: [llength $lines]\"\n"
    foreach pair $lines {
        append text [join [lvpairs::measure {*}$pair] \n]\n
    }
    set saved {}
    foreach pair $lines {
        foreach node $pair {
            if {$node ne "0"} { lappend saved "v($node)" }
        }
    }
    append text ".endc\n.save [join [lsort -unique $saved] { }]\n.end\n"
    return $text
}

proc write_deck {name text} {
    global work
    set handle [open [file join $work $name.sp] w]
    puts $handle $text
    close $handle
}

# RUNS
file mkdir $work
prepare $work
if {"curve" in $steps && $mode eq "run"} {
    set jobs {}
    foreach corner $chosen {
        foreach level $levels {
            set name [level_name $corner $level]
            write_deck $name [curve_deck $corner $level]
            lappend jobs $name
        }
    }
    run_all $work $jobs
}
if {"pmu" in $steps && $mode eq "run"} {
    set jobs {}
    foreach corner $chosen {
        set name [pmu_name $corner]
        write_deck $name [pmu_deck $corner [characteristic $corner]]
        lappend jobs $name
    }
    run_all $work $jobs
}

# TABLE
# Every window of every level, so that the settling can be read, then the PMU run's figures.
foreach corner $chosen {
    puts "characteristic, $corner, schematic (mean current into storage per [format %.2g [expr {$window * 1e6}]] us window, uA)"
    foreach level $levels {
        set currents [level_windows $corner $level]
        set shown {}
        foreach current $currents { lappend shown [format %8.2f [expr {$current * 1e6}]] }
        set last [lindex $currents end]
        set before [lindex $currents end-1]
        set change [expr {abs($last - $before) / max(abs($last), 1e-9) * 100}]
        puts [format "  %5.2f V  %s   last change %.1f%%" $level [join $shown " "] $change]
    }
    if {![file exists [file join $work [pmu_name $corner].log]]} {
        puts "PMU run [pmu_name $corner]: not run"
        continue
    }
    set text [read_log [pmu_name $corner]]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^pmu: (\S+) (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    puts "PMU run [pmu_name $corner], schematic"
    foreach key {tend vstor_max storage_t core_t core_vstor ready_t pg_t pg_vstor vstor_end pg_end gate_end tap_lim_end vref_end shunt_early shunt_late} {
        if {![dict exists $figures $key]} {
            puts "  $key: no figure"
            continue
        }
        if {[catch {number [dict get $figures $key]} value]} {
            puts "  $key: no figure ([dict get $figures $key])"
            continue
        }
        switch -glob $key {
            *_t - tend { puts [format "  %-12s %9.2f us" $key [expr {$value * 1e6}]] }
            shunt_* { puts [format "  %-12s %9.3f uA" $key [expr {$value * 1e6}]] }
            default { puts [format "  %-12s %9.4f V" $key $value] }
        }
    }
    puts "  time       storage     gate    shunt       PG"
    foreach line [split $text \n] {
        if {[regexp {^trace: (\S+)u (\S+) (\S+) (\S+) (\S+)$} $line -> at storage gate shunt pg]} {
            if {[catch {
                puts [format "  %6s us %8.4f V %6.3f V %7.2f uA %6.3f V" $at [number $storage] [number $gate] \
                    [expr {[number $shunt] * 1e6}] [number $pg]]
            }]} {
                puts "  $at us: no figure"
            }
        }
    }
    if {[catch {lvstress::measure $text} answer]} {
        puts "  lv_stress: no figure ($answer)"
    } else {
        puts [format "  lv_stress    %9.4f V (%s)" [lindex $answer 1] [lindex $answer 0]]
    }
}
