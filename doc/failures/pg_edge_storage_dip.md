# PG's own edge pulling storage below the falling threshold

**What failed.** With the divider's edge compensation and the 4 Iu comparator in place, the harvest bench at typical ended with storage at 1.667 V, PG low and 6.96% PCE, worse than the 1.841 V of the run before, in which PG had never risen. The same chip with only the divider changed ended at 1.502 V.

**Cause.** Storage on a bare pad is about 5 pF: the 0.5 pF pad, the last stage capacitor and the PMU. In a 5 us whole-chip development run at typical, PG rose at 2.0 us with storage at 1.818 V; the output stage charged the 5 pF on PG (9 pC) from that node, storage fell to 1.08 V, far below the 1.61 V falling threshold, and PG fell again 0.5 us later. The rectifier's spare current of about 0.2 uA then recharged storage only to 1.668 V by the end. The spare current and the 3 to 5 pF of the node come from the slopes of two 1 us whole-chip runs with 0 and 10 pF added to storage. A PMU run with a 2.386 V, 286 kohm stand-in for the rectifier gave the same 1.666 V end. A second fault showed once storage had a reservoir: the hysteresis switch changes tap_pg only through the string's resistance, about 4 us with the edge compensation, so the dip that PG's edge causes reached the comparator first and PG fell back after 0.3 us.

**Fix.** A 50 pF cap_cmim reservoir on storage in the pgood block keeps the dip near 0.14 V, and an 18 fF capacitor from PG to tap_pg carries the PG edge onto the tap at once, about 80 mV against a 40 mV resistive step. In the stand-in run PG then rose at 6.1 us and stayed high, with storage at least 1.646 V. The reservoir slows the approach to the threshold, so the harvest run now lasts 8 us.
