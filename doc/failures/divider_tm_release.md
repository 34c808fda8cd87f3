# PG set after test-mode release at fast_hot, second form

**What failed.** After the rising threshold was centred at 1.80 V, the pg_hold bench at fast_hot set PG high (1.72 V) after TM fell with storage held at 1.72 V, between the thresholds. The typical and slow_cold runs stayed low.

**Cause.** The divider was cut at its bottom in test mode, so the whole string and its edge-compensation capacitors floated up to the storage level. After TM fell, tap_pg had to discharge through tens of Mohm from above vref. The centred ratio left less overdrive, so the tap was still above vref when pgood's release delay ran out.

**Fix.** The string is now cut at its top by an sg13_hv PMOS driven from a local inverter on tmb. In test mode every tap rests at vss, and after release the compensated divider brings the taps up from below vref. pg_hold_tm now reads 1.4 uV at fast_hot.
