source [file join $root scripts pm.tcl]

# Phase margin of A / ((1 + j f/p1)(1 + j f/p2)), by bisection on |T| = 1
proc exact_margin {gain p1 p2} {
    set low 1e-3
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$gain / (hypot(1, $f / $p1) * hypot(1, $f / $p2)) > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
}

set cases_dir [file join $root tests cases]
expect_value pm_one_pole {lindex [pm::measure [file join $cases_dir pm_one_pole]] 0} [exact_margin 1000 10 1e12] 5e-3
expect_value pm_worst_last {lindex [pm::measure [file join $cases_dir pm_worst_last]] 0} [exact_margin 1000 10 1e4] 1e-2
expect_value pm_worst_first {lindex [pm::measure [file join $cases_dir pm_worst_first]] 0} [exact_margin 1000 10 1e4] 1e-2
expect_value pm_worst_first_capacitance {lindex [pm::measure [file join $cases_dir pm_worst_first]] 1} 0
expect_value pm_worst_last_capacitance {lindex [pm::measure [file join $cases_dir pm_worst_last]] 1} 1e-9
expect_error pm_no_gain {pm::measure [file join $cases_dir pm_no_gain]} {is not above 1}
expect_error pm_count_short {pm::measure [file join $cases_dir pm_count_short]} {1 loop tables, 2 expected}
expect_error pm_garbled {pm::measure [file join $cases_dir pm_garbled]} {not a number}
expect_error pm_missing_file {pm::measure [file join $cases_dir pm_missing_file]} {no such file}
