# Storage passing 3.0 V on a 300 uA step

**What failed.** With the candidate limiter of study/limiter/, in the limiter_step bench (PMU alone, storage released at 2.7 V with PG high into a 0 to 300 uA step in 10 ns) storage peaks at 3.066 V at typical (schematic, commit 2734ac8). With the tail reference at a quarter of Iu it peaked at 3.028 V (commit e25eb56).

**Cause.** About 60 pF of storage rises 4.3 V/us, so storage passes 3.0 V in 70 ns. The Miller capacitor lifts the shunt gate by about 0.93 of the storage rise, and the edge-boosted tail reaches microamps only once storage has risen about 0.2 V, so the amplifier adds little in the first 70 ns. A larger resting tail is faster but costs quiescent current, and at a quarter of Iu limiter_leak read 23.0 nA at fast_hot against 20 nA.

**Fix.** None yet. The tail reference stays at an eighth of Iu (16.1 nA at fast_hot), and 0 dBm on the chip (limiter_charged) stays below 3.0 V because the rectifier's current at 2.7 to 2.9 V is far below 300 uA. A faster boost path that costs nothing at rest is still needed for the step.
