source [file join $root scripts pgthreshold.tcl]

# PG rises between 1.80 and 1.81 V and falls between 1.65 and 1.64 V; PG equals storage when high,
# so the half-storage crossing sits 0.9/1.805 and 0.825/1.645 of a step past the last row on each side.
set rise [expr {1.80 + 0.01 * 0.9 / 1.805}]
set fall [expr {1.65 - 0.01 * 0.825 / 1.645}]
expect_value pg_rise {dict get [pgthreshold::measure [read_case pg_clean.txt]] rise_v} $rise
expect_value pg_fall {dict get [pgthreshold::measure [read_case pg_clean.txt]] fall_v} $fall
expect_value pg_hyst {dict get [pgthreshold::measure [read_case pg_clean.txt]] hyst_v} [expr {$rise - $fall}]
expect_error pg_chatter {pgthreshold::measure [read_case pg_chatter.txt]} {3 PG edges before the peak}
expect_error pg_falls_first {pgthreshold::measure [read_case pg_falls_first.txt]} {edges before the peak}
expect_error pg_never {pgthreshold::measure [read_case pg_never.txt]} {0 PG edges before the peak}
expect_error pg_garbled {pgthreshold::measure [read_case pg_garbled.txt]} {not a number}
expect_error pg_short {pgthreshold::measure [read_case pg_short.txt]} {too few}

# PG high from row 31 to row 99: the falling edge lies between 1.71 and 1.70 V on the way down.
expect_value pg_late_fall {dict get [pgthreshold::measure [read_case pg_late_fall.txt]] fall_v} [expr {1.71 - 0.01 * 0.855 / 1.705}]
expect_value pg_late_fall_rise {dict get [pgthreshold::measure [read_case pg_late_fall.txt]] rise_v} $rise
expect_error pg_fall_chatter {pgthreshold::measure [read_case pg_fall_chatter.txt]} {3 PG edges after the peak}
expect_error pg_never_falls {pgthreshold::measure [read_case pg_never_falls.txt]} {0 PG edges after the peak}
expect_error pg_time_backwards {pgthreshold::measure [read_case pg_time_backwards.txt]} {time does not increase}
expect_error pg_time_repeated {pgthreshold::measure [read_case pg_time_repeated.txt]} {time does not increase}
expect_error pg_nan {pgthreshold::measure [read_case pg_nan.txt]} {not a number}
