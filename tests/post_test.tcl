set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] maple_wick_post_[pid]]
file delete -force $scratch
file mkdir $scratch

# A folder under scratch holding each named file, copied from tests/cases, or empty for ""
proc post_folder {name files} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {target source} $files {
        if {$source eq ""} {
            close [open [file join $folder $target] w]
        } else {
            file copy [file join $::cases $source] [file join $folder $target]
        }
    }
    return $folder
}

# Copies every file of one loop case folder
proc post_loop_folder {name case} {
    set files {}
    foreach path [glob -directory [file join $::cases $case] *] {
        lappend files [file tail $path] [file join $case [file tail $path]]
    }
    return [post_folder $name $files]
}

# Runs one command line as the sign-off does, from the project root with no argument and SIGNOFF_DIR set.
# Returns the exit status, stdout and stderr.
proc post_run {command folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set out [file join $folder post.stdout]
    set err [file join $folder post.stderr]
    set start [pwd]
    cd $::root
    set failed [catch {exec {*}$command >$out 2>$err} message options]
    cd $start
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved

    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$command did not run: $message"
        }
        set status [lindex $code 2]
    }
    set answer [list $status]
    foreach path [list $out $err] {
        set handle [open $path]
        lappend answer [read $handle]
        close $handle
    }
    return $answer
}

# A failure must exit non-zero with one line on stderr from the script itself and no figure on stdout.
# A Tcl error trace also exits 1, but it is a crash, not a message.
proc expect_post_failure {name command folder script pattern} {
    if {[catch {post_run $command $folder} result]} {
        report $name 0 $result
        return
    }
    lassign $result status out err
    if {$status == 0} {
        report $name 0 "exit status 0, stdout '[string trim $out]'"
    } elseif {![regexp "^$script: \[^\\n\]*$pattern\[^\\n\]*\\n?\$" $err]} {
        report $name 0 "stderr '[string trim $err]' is not one line from $script matching '$pattern'"
    } else {
        report $name [expr {![string match "* = *" $out]}] "a figure on stdout after a failure: '[string trim $out]'"
    }
}

# The run must exit 0 with nothing on stderr and print exactly the expected lines, each given as
# {line TEXT}, {figure NAME VALUE} for "NAME = VALUE", or {match REGEXP VALUE}, where the number that REGEXP
# captures must lie within tolerance (relative) of VALUE
proc expect_post_figures {name command folder expected {tolerance 1e-5}} {
    if {[catch {post_run $command $folder} result]} {
        report $name 0 $result
        return
    }
    lassign $result status out err
    if {$status != 0 || $err ne ""} {
        report $name 0 "exit status $status, stderr '[string trim $err]'"
        return
    }
    set lines [split [string trimright $out \n] \n]
    if {[llength $lines] != [llength $expected]} {
        report $name 0 "[llength $lines] lines on stdout, [llength $expected] expected: '$out'"
        return
    }
    foreach line $lines want $expected {
        lassign $want kind text value
        switch $kind {
            line { set ok [expr {$line eq $text}] }
            figure { set ok [regexp "^$text = (\\S+)\$" $line -> found] }
            match { set ok [regexp $text $line -> found] }
        }
        if {$ok && $kind ne "line"} {
            set ok [expr {[string is double -strict $found] && $found == $found
                && abs($found - $value) <= $tolerance * max(abs($value), 1e-12)}]
        }
        if {!$ok} {
            report $name 0 "line '$line', expected $want"
            return
        }
    }
    report $name 1 ""
}

# PCE
set command {tclsh scripts/pce.tcl}
expect_post_failure pce_post_empty $command [post_folder pce_empty {run.log ""}] pce.tcl {no deck: line}
expect_post_failure pce_post_garbled $command [post_folder pce_garbled {run.log pce_garbled.log}] pce.tcl {not a number}
expect_post_failure pce_post_missing $command [post_folder pce_missing {}] pce.tcl {couldn't open}
expect_post_figures pce_post_single $command [post_folder pce_single {run.log pce_single.log}] [list \
    [list figure pce_pct [expr {100 * 4.78e-6 / 3.98107e-5}]] \
    [list figure vstor_v [expr {sqrt(4.78)}]] \
    [list figure s11_db [expr {20 * log10(1.0 / 3)}]] \
    {figure prfin_uw 16.6} \
    {figure network_loss_uw 22.6} \
    {figure sink_uw 0.18} \
    [list figure rectifier_pct [expr {100 * 4.78 / 16.6}]]]

# LV STRESS
set command {tclsh scripts/lvstress.tcl}
expect_post_failure lv_post_empty $command [post_folder lv_empty {run.log ""}] lvstress.tcl {no lvpair_count: line}
expect_post_failure lv_post_garbled $command [post_folder lv_garbled {run.log lv_garbled.log}] lvstress.tcl {not a voltage}
expect_post_failure lv_post_missing $command [post_folder lv_missing {}] lvstress.tcl {couldn't open}
expect_post_figures lv_post_worst_second $command [post_folder lv_worst_second {run.log lv_runs_worst_second.log}] \
    {{line {worst lv pair: a:b}} {figure lv_stress_v 1.1}}

# PG THRESHOLDS
# The sweep is read from pgood_wave.txt, not from run.log.
set command {tclsh scripts/pgthreshold.tcl}
expect_post_failure pg_post_empty $command [post_folder pg_empty {pgood_wave.txt ""}] pgthreshold.tcl {0 rows}
expect_post_failure pg_post_garbled $command [post_folder pg_garbled {pgood_wave.txt pg_garbled.txt}] pgthreshold.tcl {not a number}
expect_post_failure pg_post_missing $command [post_folder pg_missing {run.log pg_clean.txt}] pgthreshold.tcl {couldn't open}
set rise [expr {1.80 + 0.01 * 0.9 / 1.805}]
set fall [expr {1.65 - 0.01 * 0.825 / 1.645}]
expect_post_figures pg_post_clean $command [post_folder pg_clean {pgood_wave.txt pg_clean.txt}] \
    [list [list figure rise_v $rise] [list figure fall_v $fall] [list figure hyst_v [expr {$rise - $fall}]]]

# PHASE MARGIN
# Two poles at 10 Hz and 10 kHz under a gain of 1000 cross unity where (1 + x/1e2)(1 + x/1e8) = 1e6, x = f^2.
set command {tclsh scripts/pm.tcl}
expect_post_failure pm_post_empty $command [post_folder pm_empty {run.log ""}] pm.tcl {no loop_points: line}
expect_post_failure pm_post_garbled $command [post_loop_folder pm_garbled pm_garbled] pm.tcl {not a number}
expect_post_failure pm_post_missing $command [post_folder pm_missing {}] pm.tcl {couldn't open}
expect_post_failure pm_post_nan $command [post_loop_folder pm_nan pm_nan_magnitude] pm.tcl {'nan' is not a number}
set a 1e-10
set b [expr {1e-2 + 1e-8}]
set crossing [expr {sqrt((-$b + sqrt($b * $b + 4 * $a * (1e6 - 1))) / (2 * $a))}]
set margin [expr {180 - (atan($crossing / 10) + atan($crossing / 1e4)) * 180 / acos(-1)}]
expect_post_figures pm_post_worst_last $command [post_loop_folder pm_worst_last pm_worst_last] \
    [list [list match {^worst crossing: 1e-09 F outside, (\S+) Hz$} $crossing] [list figure pm_deg $margin]] 1e-4

file delete -force $scratch
