# Runs stopping at a PG edge with "trouble with node tm"

**What failed.** In the pgood bench, one to four of twenty mismatch samples per corner stopped with "Timestep too small" at a PG edge, reported at node tm. The 10 ms start-up ramp at typical, and later the quiescent and limiter_leak ramps, stopped the same way.

**Cause.** The failures follow the rhigh pull-down on TM, which the benches hold at exactly 0 V across it. With that resistor replaced by an ideal one in a copy of a failing run, the run completes, so the kit's rhigh model at zero bias is the likely trigger. Limiting the step to 0.5 us or adding rshunt did not remove every failure, and neither did a 0.5 pF pad on TM alone.

**Fix.** The benches put the TM pad's 0.5 pF on the pin and set chgtol=1e-16, which took the failing quiescent run and a failing pgood sample through to the end. One pgood mismatch sample at fast_hot (sample 15) still stops, and pg_rise_mc and pg_hyst_mc stay on the pending list for it.
