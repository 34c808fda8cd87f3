# A resistive load on PG turning the limiter's shunt on

**What failed.** The pg_load bench ramps storage slowly from 1.6 to 2.9 V with 10 kohm from PG to VSS and compares it with the same ramp and no load. The PG driver then sits 0.45 to 0.55 V below storage (1.43 V at 1.9 V of storage at typical). With the load, the limiter's shunt drew 35 uA at 2.2 V and 3.3 mA at 2.5 V of storage at typical, 1.4 mA already at 1.9 V at fast_hot, and 0.58 mA at 2.75 V at slow_cold. Without the load it draws 2 to 3 uA (the PMU's own current) up to 2.75 V at every corner. A real rectifier would therefore be clamped near 1.9 V at fast_hot and 2.3 V at typical, instead of 2.75 V.

| Corner | Storage | PG, 10 kohm | Shunt, open | Shunt, 10 kohm |
|---|---|---|---|---|
| typical | 2.2 V | 1.75 V | 2.3 uA | 35 uA |
| typical | 2.5 V | 2.06 V | 2.6 uA | 3.3 mA |
| fast_hot | 1.9 V | 1.46 V | 2.1 uA | 1.4 mA |
| slow_cold | 2.75 V | 2.24 V | 3.2 uA | 0.58 mA |

The shunt column is the storage current less the PG load, so it includes the PMU's own current (pg_load bench, schematic, circuit of dab5b5b).

**Cause.** The limiter's level clamp for the time before PG rises is enabled by a PMOS (XMZP) whose gate is the PG pad. With PG pulled 0.45 V or more below storage, that PMOS conducts and the four-diode stack lifts the shunt gate, while the PG-low pull-down (XMPD, gated by the limiter's own inverter on PG) is off. The limiter's inverter (limiter_pgb) and the divider's hysteresis switch still read PG as high at every corner with 10 kohm, because PG stays above three quarters of storage, so tap_pg and the thresholds do not move at this load. A heavier load, or a slower driver, would also flip those inverters.

**Fix.** Not made. Every reader of PG inside the chip should take a copy of PG that carries no pad load. pgood's pg_b, the NAND output that drives the PG pad driver, is exactly the inverse of PG before the pad. The divider's hysteresis switch wants that polarity directly (high while PG is low), so pg_b could drive XMh in place of the divider's own inverter, and an inverter on pg_b inside pgood gives a loadless PG for XCf, the limiter's inverter and XMZP. It takes one more port on pgood (and a new net in pmu that the divider's and limiter's pg ports take instead of the pad), which changes the fixed port lists and needs a design review. The limiter's side is left to the rework of its enable.
