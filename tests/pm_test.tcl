source [file join $root scripts pm.tcl]

# Phase margin of A / product of (1 + j f/p), by bisection on |T| = 1
proc exact_margin {gain poles} {
    set low 1e-3
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles { set magnitude [expr {$magnitude / hypot(1, $f / $pole)}] }
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set phase 0.0
    foreach pole $poles { set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}] }
    return [expr {180 + $phase}]
}

set cases_dir [file join $root tests cases]
proc margin_of {name {field 0}} {
    return [lindex [pm::measure [file join $::cases_dir $name]] $field]
}
set stable [exact_margin 1000 {10 1e4}]
set unstable [exact_margin 1000 {10 1e3 3e3}]

expect_value pm_one_pole {margin_of pm_one_pole} [exact_margin 1000 {10 1e12}] 1e-4
expect_value pm_worst_last {margin_of pm_worst_last} $stable 1e-4
expect_value pm_worst_first {margin_of pm_worst_first} $stable 1e-4
expect_value pm_worst_first_capacitance {margin_of pm_worst_first 1} 0
expect_value pm_worst_last_capacitance {margin_of pm_worst_last 1} 1e-9
expect_value pm_unstable {margin_of pm_unstable} $unstable 1e-4
expect_value pm_unstable_wrapped {margin_of pm_unstable_wrapped} $unstable 1e-4
expect_value pm_jump {margin_of pm_jump} $stable 1e-4
expect_value pm_unstable_with_stable {margin_of pm_unstable_with_stable} $unstable 1e-4
expect_error pm_no_gain {pm::measure [file join $cases_dir pm_no_gain]} {is not above 1}
expect_error pm_count_short {pm::measure [file join $cases_dir pm_count_short]} {1 loop tables, 2 expected}
expect_error pm_garbled {pm::measure [file join $cases_dir pm_garbled]} {not a number}
expect_error pm_missing_file {pm::measure [file join $cases_dir pm_missing_file]} {no such file}
