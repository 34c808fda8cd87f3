#!/usr/bin/env tclsh
# usage: tclsh scripts/pce.tcl [RUNLOG]   (default $SIGNOFF_DIR/run.log)
# Reads the deck:, win:, gate:, rf:, sink: and port: lines that benches/include/windows.tcl makes the deck print, and
# prints, for the lowest-PCE gate preset, pce_pct, vstor_v, s11_db, the power reaching RFIN, the power lost in
# the network, the power the sinks take and the rectifier's own efficiency. Fails unless storage and every gate drift less than 1 mV/us
# over the last window of every preset, the windows hold whole cycles of the deck's frequency, the available
# and load powers agree with the deck's source and load, every preset ran, and the presets agree.

namespace eval pce {
    variable drift_limit 1e3        ;# V/s, 1 mV/us
    variable agreement_pct 0.5
    variable power_tolerance 0.01
}

proc pce::number {text what} {
    if {[catch {expr {double($text)}} value] || ![string is double -strict $text] || $value != $value
            || abs($value) > 1e300} {
        error "$what: '$text' is not a number"
    }
    return $value
}

proc pce::index {text} {
    if {![string is integer -strict $text] || $text < 0} {
        error "window index '$text' is not a whole number"
    }
    return [expr {int($text)}]
}

proc pce::parse {text} {
    set deck {}
    set windows [dict create]
    set gates [dict create]
    set rf [dict create]
    set sinks [dict create]
    set ports [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^deck:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 4} { error "deck line has [llength $rest] fields: $line" }
            if {[llength $deck]} { error "second deck line: $line" }
            lassign $rest presets frequency vs_pk rload
            if {![string is integer -strict $presets] || $presets < 1} {
                error "deck preset count '$presets' is not a whole number"
            }
            set deck [list presets $presets]
            foreach name {frequency vs_pk rload} {
                set value [number [set $name] "deck $name"]
                if {$value <= 0} { error "deck $name $value is not positive" }
                lappend deck $name $value
            }
        } elseif {[regexp {^rf:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 3} { error "rf line has [llength $rest] fields: $line" }
            lassign $rest preset pnetwork prfin
            dict set rf $preset [list pnetwork [number $pnetwork "rf pnetwork"] prfin [number $prfin "rf prfin"]]
        } elseif {[regexp {^sink:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 2} { error "sink line has [llength $rest] fields: $line" }
            lassign $rest preset psink
            dict set sinks $preset [number $psink "sink power"]
        } elseif {[regexp {^win:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 7} { error "win line has [llength $rest] fields: $line" }
            lassign $rest preset index t0 t1 pload pav vstor
            set values {}
            foreach name {t0 t1 pload pav vstor} {
                lappend values $name [number [set $name] "win $name"]
            }
            dict set windows $preset [index $index] $values
        } elseif {[regexp {^gate:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 4} { error "gate line has [llength $rest] fields: $line" }
            lassign $rest preset index name vc
            dict set gates $preset [index $index] $name [number $vc "gate $name"]
        } elseif {[regexp {^port:\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 5} { error "port line has [llength $rest] fields: $line" }
            lassign $rest preset vcos vsin icos isin
            set values {}
            foreach name {vcos vsin icos isin} {
                lappend values $name [number [set $name] "port $name"]
            }
            dict set ports $preset $values
        }
    }
    if {![llength $deck]} {
        error "no deck: line"
    }
    if {[dict size $windows] == 0} {
        error "no win: lines"
    }
    return [list $deck $windows $gates $rf $ports $sinks]
}

# Drift in V/s between the last window (index 0) and the one before (index 1)
proc pce::drift {earlier later length} {
    return [expr {($later - $earlier) / $length}]
}

# Relative difference within the power tolerance, or both below a picowatt
proc pce::agrees {value reference} {
    variable power_tolerance
    return [expr {abs($value - $reference) <= max($power_tolerance * abs($reference), 1e-12)}]
}

proc pce::check_preset {preset deck windows gates} {
    variable drift_limit
    set frequency [dict get $deck frequency]
    foreach index {0 1} {
        if {![dict exists $windows $preset $index]} {
            error "preset $preset: window $index missing"
        }
    }
    set available [expr {[dict get $deck vs_pk] ** 2 / 400.0}]
    dict for {index window} [dict get $windows $preset] {
        if {![agrees [dict get $window pav] $available]} {
            error [format "preset %s: available power %.4g W in window %d, the source gives %.4g W" \
                $preset [dict get $window pav] $index $available]
        }
        set expected [expr {[dict get $window vstor] ** 2 / [dict get $deck rload]}]
        if {![agrees [dict get $window pload] $expected]} {
            error [format "preset %s: load power %.4g W in window %d, %.4g W expected from storage and load" \
                $preset [dict get $window pload] $index $expected]
        }
    }
    set last [dict get $windows $preset 0]
    set before [dict get $windows $preset 1]
    set length [expr {[dict get $last t1] - [dict get $last t0]}]
    set cycles [expr {$length * $frequency}]
    if {$length <= 0 || abs($cycles - round($cycles)) > 0.01} {
        error "preset $preset: window of $cycles RF cycles is not whole"
    }

    set worst [list vstor [drift [dict get $before vstor] [dict get $last vstor] $length]]
    if {![dict exists $gates $preset 0] || ![dict exists $gates $preset 1]} {
        error "preset $preset: gate lines missing"
    }
    set names [dict keys [dict get $gates $preset 0]]
    if {[llength $names] == 0 || [lsort $names] ne [lsort [dict keys [dict get $gates $preset 1]]]} {
        error "preset $preset: gate lines of the last two windows differ"
    }
    foreach name $names {
        set rate [drift [dict get $gates $preset 1 $name] [dict get $gates $preset 0 $name] $length]
        if {abs($rate) > abs([lindex $worst 1])} {
            set worst [list $name $rate]
        }
    }
    if {abs([lindex $worst 1]) > $drift_limit} {
        error [format "preset %s: %s drifts %.2f mV/us, more than 1 mV/us" $preset [lindex $worst 0] [expr {[lindex $worst 1] * 1e-3}]]
    }
    return [dict create pce [expr {100.0 * [dict get $last pload] / [dict get $last pav]}] \
        vstor [dict get $last vstor] drift $worst]
}

proc pce::s11_db {port} {
    dict with port {}
    # v(t) = a cos(wt) - b sin(wt) for the phasor a + jb
    set va [expr {2 * $vcos}]
    set vb [expr {-2 * $vsin}]
    set ia [expr {2 * $icos}]
    set ib [expr {-2 * $isin}]
    set denominator [expr {$ia * $ia + $ib * $ib}]
    if {$denominator == 0} {
        error "port current is zero"
    }
    set real [expr {($va * $ia + $vb * $ib) / $denominator}]
    set imaginary [expr {($vb * $ia - $va * $ib) / $denominator}]
    set top [expr {hypot($real - 50, $imaginary)}]
    set bottom [expr {hypot($real + 50, $imaginary)}]
    return [expr {20 * log10($top / $bottom)}]
}

proc pce::measure {text} {
    variable agreement_pct
    lassign [parse $text] deck windows gates rf ports sinks
    set count [dict size $windows]
    if {$count != [dict get $deck presets]} {
        error "$count presets ran, the deck has [dict get $deck presets]"
    }
    set results [dict create]
    foreach preset [dict keys $windows] {
        dict set results $preset [check_preset $preset $deck $windows $gates]
    }
    set lowest ""
    set highest ""
    dict for {preset result} $results {
        set value [dict get $result pce]
        if {$lowest eq "" || $value < [dict get $results $lowest pce]} { set lowest $preset }
        if {$highest eq "" || $value > [dict get $results $highest pce]} { set highest $preset }
    }
    set spread [expr {[dict get $results $highest pce] - [dict get $results $lowest pce]}]
    if {$spread > $agreement_pct} {
        error [format "gate presets disagree by %.2f points (%s against %s)" $spread $lowest $highest]
    }

    if {![dict exists $rf $lowest]} {
        error "preset $lowest: rf line missing"
    }
    if {![dict exists $ports $lowest]} {
        error "preset $lowest: port line missing"
    }
    if {![dict exists $sinks $lowest]} {
        error "preset $lowest: sink line missing"
    }
    # a passive network takes at most the available power and passes at most what it takes
    set last [dict get $windows $lowest 0]
    dict with rf $lowest {}
    if {$prfin <= 0 || $pnetwork <= 0 || $prfin > $pnetwork * 1.001
            || $pnetwork > [dict get $last pav] * 1.001} {
        error [format "preset %s: %.4g W into the network and %.4g W into RFIN of %.4g W available" \
            $lowest $pnetwork $prfin [dict get $last pav]]
    }
    # the sinks draw from the hold nodes, so their power is positive and part of what reaches RFIN
    set psink [dict get $sinks $lowest]
    if {$psink < 0 || $psink > $prfin} {
        error [format "preset %s: sinks take %.4g W of %.4g W at RFIN" $lowest $psink $prfin]
    }
    return [dict create pce_pct [dict get $results $lowest pce] vstor_v [dict get $results $lowest vstor] \
        preset $lowest s11_db [s11_db [dict get $ports $lowest]] \
        prfin_uw [expr {$prfin * 1e6}] network_loss_uw [expr {($pnetwork - $prfin) * 1e6}] \
        sink_uw [expr {$psink * 1e6}] \
        rectifier_pct [expr {100.0 * [dict get $last pload] / $prfin}]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 1} {
        puts stderr "usage: pce.tcl [RUNLOG]"
        exit 2
    }
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set answer [pce::measure $text]
    } message]} {
        puts stderr "pce.tcl: $message"
        exit 1
    }
    foreach name {pce_pct vstor_v s11_db prfin_uw network_loss_uw sink_uw rectifier_pct} {
        puts [format "%s = %.6g" $name [dict get $answer $name]]
    }
}
