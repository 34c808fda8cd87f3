source [file join $root scripts pce.tcl]

proc pce_figure {case name} {
    return [dict get [pce::measure [read_case $case]] $name]
}
proc s11_of {z_real z_imaginary} {
    return [expr {20 * log10(hypot($z_real - 50, $z_imaginary) / hypot($z_real + 50, $z_imaginary))}]
}
set single [expr {100 * 4.78e-6 / 3.98107e-5}]

# KNOWN ANSWERS
expect_value pce_single {pce_figure pce_single.log pce_pct} $single
expect_value pce_vstor {pce_figure pce_single.log vstor_v} [expr {sqrt(4.78)}]
expect_value pce_prfin {pce_figure pce_single.log prfin_uw} 16.6
expect_value pce_network_loss {pce_figure pce_single.log network_loss_uw} 22.6
expect_value pce_sink {pce_figure pce_single.log sink_uw} 0.18
expect_value pce_rectifier {pce_figure pce_single.log rectifier_pct} [expr {100 * 4.78 / 16.6}]

# S11 IN COSINE AND SINE PHASE
expect_value pce_s11_real {pce_figure pce_single.log s11_db} [expr {20 * log10(1.0 / 3)}]
expect_value pce_s11_complex {pce_figure pce_port_complex.log s11_db} [s11_of 50 50]
expect_value pce_s11_sign {pce_figure pce_port_negative.log s11_db} [expr {20 * log10(3.0)}]
expect_value pce_s11_sine {pce_figure pce_port_sine.log s11_db} -6.9897 1e-4
expect_value pce_s11_sine_real {pce_figure pce_port_sine_real.log s11_db} [s11_of 100 0]
expect_value pce_s11_sine_capacitive {pce_figure pce_port_sine_capacitive.log s11_db} [s11_of 20 -30]
expect_error pce_no_port {pce::measure [read_case pce_no_port.log]} {port line missing}

# LOWER PRESET IN BOTH ORDERS, AGREEMENT OF PRESETS
expect_value pce_low_first {pce_figure pce_low_first.log pce_pct} [expr {100 * 4.70e-6 / 3.98107e-5}]
expect_value pce_low_second {pce_figure pce_low_second.log pce_pct} [expr {100 * 4.70e-6 / 3.98107e-5}]
expect_equal pce_low_first_preset {pce_figure pce_low_first.log preset} 0.28
expect_equal pce_low_second_preset {pce_figure pce_low_second.log preset} 0.32
expect_error pce_disagree {pce::measure [read_case pce_disagree.log]} {disagree by 1\.0}
expect_value pce_agree_04 {pce_figure pce_agree_04.log pce_pct} [expr {100 * 4.6208e-6 / 3.98107e-5}]
expect_error pce_agree_06 {pce::measure [read_case pce_agree_06.log]} {disagree by 0\.60}

# DRIFT RULE
expect_error pce_gate_drift_up {pce::measure [read_case pce_gate_drift_up.log]} {r7 drifts 1\.50 mV/us}
expect_error pce_gate_drift_down {pce::measure [read_case pce_gate_drift_down.log]} {r7 drifts -1\.50 mV/us}
expect_value pce_gate_drift_small {pce_figure pce_gate_drift_small.log pce_pct} $single
expect_value pce_gate_drift_09 {pce_figure pce_gate_drift_09.log pce_pct} $single
expect_error pce_gate_drift_11 {pce::measure [read_case pce_gate_drift_11.log]} {r7 drifts -1\.10 mV/us}
expect_error pce_vstor_drift {pce::measure [read_case pce_vstor_drift.log]} {vstor drifts -2\.00 mV/us}
expect_value pce_vstor_drift_09 {pce_figure pce_vstor_drift_09.log pce_pct} $single
expect_error pce_vstor_drift_11 {pce::measure [read_case pce_vstor_drift_11.log]} {vstor drifts 1\.10 mV/us}
expect_error pce_not_whole {pce::measure [read_case pce_not_whole.log]} {not whole}

# THE DECK'S OWN FIGURES
expect_error pce_no_deck {pce::measure [read_case pce_no_deck.log]} {no deck: line}
expect_error pce_preset_missing {pce::measure [read_case pce_preset_missing.log]} {2 presets ran, the deck has 3}
expect_error pce_frequency {pce::measure [read_case pce_frequency.log]} {not whole}
expect_error pce_source_double {pce::measure [read_case pce_source_double.log]} {available power}
expect_error pce_load_double {pce::measure [read_case pce_load_double.log]} {load power}
expect_error pce_deck_nan {pce::measure [read_case pce_deck_nan.log]} {not a number}

# NETWORK AND RFIN POWERS
expect_error pce_no_rf {pce::measure [read_case pce_no_rf.log]} {rf line missing}
expect_error pce_rf_negative {pce::measure [read_case pce_rf_negative.log]} {into RFIN}
expect_error pce_rf_gain {pce::measure [read_case pce_rf_gain.log]} {into RFIN}

# SINK POWER
expect_error pce_no_sink {pce::measure [read_case pce_no_sink.log]} {sink line missing}
expect_error pce_sink_negative {pce::measure [read_case pce_sink_negative.log]} {sinks take}
expect_error pce_sink_excess {pce::measure [read_case pce_sink_excess.log]} {sinks take}

# MISSING OR GARBLED INPUT
expect_error pce_missing_window {pce::measure [read_case pce_missing_window.log]} {window 1 missing}
expect_error pce_garbled {pce::measure [read_case pce_garbled.log]} {not a number}
expect_error pce_no_gates {pce::measure [read_case pce_no_gates.log]} {gate lines missing}
expect_error pce_empty {pce::measure [read_case pce_empty.log]} {no deck: line}
