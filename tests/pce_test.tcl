source [file join $root scripts pce.tcl]

# KNOWN ANSWERS
expect_value pce_single {dict get [pce::measure [read_case pce_single.log]] pce_pct} [expr {100 * 4.78e-6 / 3.98107e-5}]
expect_value pce_vstor {dict get [pce::measure [read_case pce_single.log]] vstor_v} 2.19
expect_value pce_s11_real {dict get [pce::measure [read_case pce_single.log]] s11_db} [expr {20 * log10(1.0 / 3)}]
expect_value pce_s11_complex {dict get [pce::measure [read_case pce_port_complex.log]] s11_db} [expr {20 * log10(50 / hypot(100, 50))}]
expect_value pce_s11_sign {dict get [pce::measure [read_case pce_port_negative.log]] s11_db} [expr {20 * log10(3.0)}]

# LOWER PRESET IN BOTH ORDERS
expect_value pce_low_first {dict get [pce::measure [read_case pce_low_first.log]] pce_pct} [expr {100 * 4.70e-6 / 3.98107e-5}]
expect_value pce_low_second {dict get [pce::measure [read_case pce_low_second.log]] pce_pct} [expr {100 * 4.70e-6 / 3.98107e-5}]
expect_equal pce_low_first_preset {dict get [pce::measure [read_case pce_low_first.log]] preset} 0.28
expect_equal pce_low_second_preset {dict get [pce::measure [read_case pce_low_second.log]] preset} 0.32
expect_error pce_disagree {pce::measure [read_case pce_disagree.log]} {disagree by 1\.0}

# DRIFT RULE
expect_error pce_gate_drift_up {pce::measure [read_case pce_gate_drift_up.log]} {r7 drifts 1\.50 mV/us}
expect_error pce_gate_drift_down {pce::measure [read_case pce_gate_drift_down.log]} {r7 drifts -1\.50 mV/us}
expect_value pce_gate_drift_small {dict get [pce::measure [read_case pce_gate_drift_small.log]] pce_pct} [expr {100 * 4.78e-6 / 3.98107e-5}]
expect_error pce_vstor_drift {pce::measure [read_case pce_vstor_drift.log]} {vstor drifts -2\.00 mV/us}
expect_error pce_not_whole {pce::measure [read_case pce_not_whole.log]} {not whole}

# MISSING OR GARBLED INPUT
expect_error pce_missing_window {pce::measure [read_case pce_missing_window.log]} {window 1 missing}
expect_error pce_garbled {pce::measure [read_case pce_garbled.log]} {not a number}
expect_error pce_no_gates {pce::measure [read_case pce_no_gates.log]} {gate lines missing}
expect_error pce_empty {pce::measure [read_case pce_empty.log]} {no win: lines}
