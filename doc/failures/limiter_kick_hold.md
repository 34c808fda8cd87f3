# Kick holding storage near 0.65 V after the first edge

**What failed.** In the limiter long run (doc/limiter_long_run.md, typical, schematic, commit 478c95c) the first
0 dBm edge lifts the shunt gate to 0.62 V through the 10 pF kick, and the shunt then sinks the rectifier's
whole 53 uA with storage at 0.65 V for about 250 us. Ready rises only at 261 us and PG at 363 us. With the kick
capacitor's lower plate on VSS instead, ready rises at 82 us and PG at 197 us.

**Cause.** While PG is low the gate is drained only through XMPD and XMPS, and XMPS has storage on its gate,
so at 0.65 V it barely conducts. The kick charge is the only thing that holds the gate, and it leaks away over
hundreds of microseconds. Once PG is high the same capacitor loads the few-nA amplifier, and storage falls
towards the level at only 0.12 to 0.34 V/ms.

**Fix.** None yet. A gate pull-down that does not depend on storage being high would end the hold, and the
kick grounded once armed (study/limiter/, limiter_kick_slew in signoff/pending) would remove the slow loop.
At slow_cold the hold sits at 0.73 V and ends at about the same time as at typical (ready at 281 us). At
fast_hot there is no hold, and ready rises at 29 us.
