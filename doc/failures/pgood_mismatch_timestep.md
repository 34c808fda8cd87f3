# Runs stopping at a PG edge with "trouble with node tm"

**What failed.** In the pgood bench, one to four of twenty mismatch samples per corner stopped with "Timestep too small" at a PG edge, reported at node tm. The 10 ms start-up ramp at typical, and later the quiescent and limiter_leak ramps, stopped the same way.

**Cause.** The failures follow the rhigh pull-down on TM, which the benches hold at exactly 0 V across it. With that resistor replaced by an ideal one in a copy of a failing run, the run completes, so the kit's rhigh model at zero bias is the likely trigger. Limiting the step to 0.5 us or adding rshunt did not remove every failure, and neither did a 0.5 pF pad on TM alone.

**Fix.** The benches put the TM pad's 0.5 pF on the pin and set chgtol=1e-16, which took the failing quiescent run and a failing pgood sample through to the end, but one pgood mismatch sample at fast_hot (sample 15) still stopped. The TM pull-down is now a long sg13_hv NMOS with its gate on storage instead of the rhigh resistor, and the PMU benches also set trtol=1 (benches/include/pmu_solver.inc). With both, all sixty pgood mismatch samples ran to the end at typical, slow_cold and fast_hot, at about the same CPU time per corner.

**Reproduction.** Run on the tree of b992a5c (rhigh pull-down, chgtol=1e-16 only), the pgood bench at fast_hot stops in sample 15 at 1.0496 ms with "trouble with node tm" and the other 19 samples finish. Storage is then at 1.715 V, just at that sample's rising threshold. The comparator's stage2 has been slewing down through the decision inverter's trip point for about 1 us, decision has reached only 24 mV, and PG, tap_pg and the hysteresis switch have not yet moved. TM sits at 18 nV, tmi at 53 nV and tmb at storage, all still.

**What the stop follows.** The same deck with nothing changed but the order of two instance lines in pmu (testmode placed last instead of first) runs to its end. So do the same deck with an ideal resistor on TM, with the NMOS pull-down alone, with trtol=1 alone, and with the 4 Iu comparator alone. tm is the first node of the netlist, and it stops being named once it is no longer first. The stop is therefore no fault at node tm or in the rhigh model. The solver entered the decision edge, where the long inverter, the NAND and the PG driver switch within nanoseconds after a microsecond of slow slewing, with a 0.36 us step, and it could not recover. No node was found that races and no device that leaves its region there.

**Present state.** On 426ad93 all twenty fast_hot samples also run to the end with pmu_solver.inc's options removed (ngspice's defaults), and samples 6 and 15 give the same rise, fall and hysteresis to 10 uV as with them. The options are tighter than the defaults (chgtol 1e-16 against 1e-14, trtol 1 against 7), so they ease nothing. With 41668fe every one of the sixty samples at typical, slow_cold and fast_hot runs to its end, and so do sixty samples at fast_hot alone on dab5b5b (`--samples 60`, rising threshold 1.681 to 1.786 V) (pgood bench, schematic). Note that adding devices to any block reorders the mismatch draws, so the sample ranges move between revisions while the nominal thresholds stay put.
