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

# PEAKED LOOP
# Second crossing of A / (1 + j f/p) / (1 - (f/f0)^2 + j f/(Q f0)), by bisection above the peak
proc peaked_margin {gain pole f0 q} {
    set low $f0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set real [expr {1 - ($f / $f0) ** 2}]
        set imaginary [expr {$f / ($q * $f0)}]
        set magnitude [expr {$gain / hypot(1, $f / $pole) / hypot($real, $imaginary)}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / $pole) + atan2($imaginary, $real)) * 180 / acos(-1)}]
}
# The table's 100 points a decade read about 0.1 deg high across the resonance, hence 5e-3.
expect_value pm_peaked {margin_of pm_peaked} [peaked_margin 1000 10 4e4 10] 5e-3

# NON-FINITE VALUES
expect_error pm_nan_magnitude {pm::measure [file join $cases_dir pm_nan_magnitude]} {magnitude: 'nan' is not a number}
expect_error pm_minus_nan {pm::measure [file join $cases_dir pm_minus_nan]} {magnitude: '-nan' is not a number}
expect_error pm_inf_phase {pm::measure [file join $cases_dir pm_inf_phase]} {phase: 'inf' is not a number}
expect_error pm_log_nan {pm::measure [file join $cases_dir pm_log_nan]} {capacitance: 'nan' is not a number}
expect_error pm_log_inf {pm::measure [file join $cases_dir pm_log_inf]} {storage: 'inf' is not a number}
expect_error pm_no_points {pm::measure [file join $cases_dir pm_no_points]} {bad point count '0'}
