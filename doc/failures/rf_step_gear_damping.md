# RF input power read high with gear at a 20 ps step

**What failed.** In the first Vc study runs (forced-Vc stage, 16 um, Vc 0.30 V, RFIN at 0.261 V, typical) the stage's RF input power came out at 1.422 uW with `method=gear` and a 20 ps step. The same point gave 1.320 uW at a 10 ps step and 1.307 uW at 5 ps, while the current into d(k) stayed at 2.294 to 2.296 uA in all three. The input capacitance moved by 3% (34.7 against 33.8 fF).

**Cause.** Second-order gear damps a capacitor's current at about 21 points per RF cycle, which shows up as a conductance in parallel with the RF node. The stage draws mostly reactive current (about 25 times its in-phase current), so a small phase error is a large share of the real power.

**Fix.** The Vc study integrates with `method=trap` at the same 20 ps step, which gave 1.305 uW and 34.0 fF, within 0.2% and 1% of the 5 ps gear run. The T network alone, loaded with 2.3 kohm in parallel with 0.64 pF at -14 dBm, passes 41.05% with gear at 20 ps, 42.41% with trap at 20 ps and 42.34% with gear at 2 ps.

**On the whole chain.** The efficiency benches keep gear, because its truncation-error control holds the step near 8 ps on the chain. On pce_m14 at typical they read 0.13 points below gear and trap at a fixed 5 ps, which agree within 0.016 points, while trap at 20 ps reads 0.18 to 0.20 points high and gear at a fixed 20 ps 2.0 points low (doc/step_check.md, `make step_check`).
