# Shunt left on after a fast storage edge

**What failed.** The first limiter_leak and quiescent benches ramped storage from 0 to 2.5 V in 10 us and then read the current. The limiter still drew 8 to 10 uA 600 us later, and about 0.5 mA after a 2 ms ramp at 70 C.

**Cause.** The 10 pF kick capacitor from storage to the shunt gate is the bias-free fast path. Once PG is high, the only pull-down of the gate is the amplifier, which sinks about one Iu (5 nA). Any storage rise faster than about 5 nA / 10 pF = 0.5 V/ms therefore lifts the gate, and the gate then takes about a millisecond to come back down.

**Fix.** The kick now serves only the first edge from empty storage. An arm node, charged by one Iu from pbias, disconnects the kick's lower plate from the gate and grounds it about 20 us after the reference starts, and the 3 pF Miller capacitor that stays lifts the gate far less. The class AB output stage also pulls the gate down with the whole tail current, and a storage edge boosts that tail. A PMU development run at 70 C, typical, with storage ramped from 0 to 2.5 V in 2 ms (the case above) now reads 36 nA of limiter current at the end of the ramp and 14 nA 0.6 ms later, against 64 uA and 4.1 uA with the previous limiter (schematic, commit e25eb56).
