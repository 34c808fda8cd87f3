# Level clamp above 3.0 V at the rectifier's full current

**What failed.** In the limiter long run (doc/limiter_long_run.md, typical, schematic, study/limlong/limlong.tcl
at commit 478c95c) storage reaches 3.369 V from empty storage at 0 dBm and stays there until PG rises at
363 us. The same run at slow_cold reaches 3.873 V. limiter_clamp needs at most 3.0 V through the whole start.

**Cause.** While PG is low the limiter's only level path is the four-step sg13_hv PMOS stack from storage onto
the shunt gate. The stack's level was set at small current. At 0 dBm the rectifier gives about 45 uA near
3 V, the shunt needs 0.51 V on its gate to carry it, and the stack adds about 0.71 V a step on top, so storage
settles at 0.51 + 4 x 0.71 V. The first 0.8 us on RF in the limiter bench never reach this state, because the
kick holds storage near 0.65 V for about 250 us first. The amplifier takes no part until PG is high, and PG
waits for ready and the release delay.

**Fix.** None yet. Three steps, or a loop enabled from ready as the architecture asks, are the candidates. A
smaller stack moves the clamp towards the 2.5 V leakage point at fast_hot, so limiter_leak must be run with it.
