# Shunt left on after a fast storage edge

**What failed.** The first limiter_leak and quiescent benches ramped storage from 0 to 2.5 V in 10 us and then read the current. The limiter still drew 8 to 10 uA 600 us later, and about 0.5 mA after a 2 ms ramp at 70 C.

**Cause.** The 10 pF kick capacitor from storage to the shunt gate is the bias-free fast path. Once PG is high, the only pull-down of the gate is the amplifier, which sinks about one Iu (5 nA). Any storage rise faster than about 5 nA / 10 pF = 0.5 V/ms therefore lifts the gate, and the gate then takes about a millisecond to come back down.

**Fix.** No circuit fix yet. The quiescent and limiter_leak benches now ramp more slowly than the amplifier's slew above the PG threshold. The same mechanism is behind the open case of 0 dBm arriving with storage already charged. Both stay on the pending list until the fast path responds to the storage level.
