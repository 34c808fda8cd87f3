source [file join $root scripts lvstress.tcl]

expect_equal lv_worst_last {lvstress::measure [read_case lv_worst_last.log]} {0:c 1.2}
expect_equal lv_worst_first {lvstress::measure [read_case lv_worst_first.log]} {0:c 1.2}
expect_error lv_count_short {lvstress::measure [read_case lv_count_short.log]} {3 lvpair lines, 4 expected}
expect_error lv_no_count {lvstress::measure [read_case lv_no_count.log]} {no lvpair_count}
expect_error lv_garbled {lvstress::measure [read_case lv_garbled.log]} {not a voltage}
expect_error lv_negative {lvstress::measure [read_case lv_negative.log]} {not a voltage}
expect_error lv_nan {lvstress::measure [read_case lv_nan.log]} {not a voltage}
expect_error lv_inf {lvstress::measure [read_case lv_inf.log]} {not a voltage}
expect_error lv_count_long {lvstress::measure [read_case lv_count_long.log]} {3 lvpair lines, 2 expected}
expect_error lv_repeated {lvstress::measure [read_case lv_repeated.log]} {printed twice}
expect_error lv_two_counts {lvstress::measure [read_case lv_two_counts.log]} {second lvpair_count}
expect_equal lv_runs_worst_second {lvstress::measure [read_case lv_runs_worst_second.log]} {a:b 1.1}
expect_error lv_runs_short {lvstress::measure [read_case lv_runs_short.log]} {run empty: 1 lvpair lines, 2 expected}
expect_error lv_runs_uncounted {lvstress::measure [read_case lv_runs_uncounted.log]} {run charged: no lvpair_count}
expect_error lv_run_twice {lvstress::measure [read_case lv_run_twice.log]} {run charged printed twice}
