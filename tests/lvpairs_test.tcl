source [file join $root benches include lvpairs.tcl]

set case [file join $cases lv_devices.sp]
set map {x.top x.mid 0}

proc pair_counts {path subckt map} {
    set counts {}
    foreach {device list} [lvpairs::device_pairs $path $subckt x1 $map] {
        lappend counts $device [llength $list]
    }
    return $counts
}

expect_equal lvpairs_per_device {pair_counts $case lvcase $map} {XM1 6 XM2 3 XM3 1}
expect_equal lvpairs_device_nodes {dict get [lvpairs::device_pairs $case lvcase x1 $map] XM2} {{0 x.mid} {0 x1.gate2} {x.mid x1.gate2}}
# XM3 adds no pair that XM1 lacks, so 6 + 3 distinct pairs
expect_equal lvpairs_shared {llength [lvpairs::pairs $case lvcase x1 $map]} 9
expect_error lvpairs_hv_only {lvpairs::pairs $case hvonly x1 {a b}} {no sg13_lv device}
expect_error lvpairs_no_subckt {lvpairs::pairs $case missing x1 {a b}} {no sg13_lv device}
