# Runs stopping at a PG edge with "trouble with node tm"

**What failed.** In the pgood bench, one to four of twenty mismatch samples per corner stopped with "Timestep too small" at a PG edge, reported at node tm. The 10 ms start-up ramp at typical, and later the quiescent and limiter_leak ramps, stopped the same way.

**Cause.** The failures follow the rhigh pull-down on TM, which the benches hold at exactly 0 V across it. With that resistor replaced by an ideal one in a copy of a failing run, the run completes, so the kit's rhigh model at zero bias is the likely trigger. Limiting the step to 0.5 us or adding rshunt did not remove every failure, and neither did a 0.5 pF pad on TM alone.

**Fix.** The benches put the TM pad's 0.5 pF on the pin and set chgtol=1e-16, which took the failing quiescent run and a failing pgood sample through to the end, but one pgood mismatch sample at fast_hot (sample 15) still stopped. The TM pull-down is now a long sg13_hv NMOS with its gate on storage instead of the rhigh resistor, and the PMU benches also set trtol=1 (benches/include/pmu_solver.inc). With both, all sixty pgood mismatch samples ran to the end at typical, slow_cold and fast_hot, at about the same CPU time per corner.
