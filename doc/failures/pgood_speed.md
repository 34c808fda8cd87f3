# PG too slow for the harvest window

**What failed.** In the harvest bench at typical, storage charged from 1.77 V through the 1.80 V rising threshold to 1.834 V within the 5 us run, but PG was still low at the end. A PMU run with storage ramped from 1.77 to 1.834 V in 3 us set PG only at 10.1 us.

**Cause.** The comparator's input stage runs on a 2 Iu tail (10 nA). At a few mV of overdrive at tap_pg it steers about 1 nA into its output node, which then needs microseconds to swing.

**Attempt.** A 6 Iu tail set PG 1.8 us after the threshold in the same PMU run, and the quiescent current rose from 114 to 131 nA. But on the pgood bench's 1 ms ramps it then answered the small dip of tap_pg when the hysteresis segment switches in, and gave three edges on the rising ramp at typical and fast_hot. The edge count caught it, and the change was taken back. harvest_typical stays on the pending list.

**Later fix.** Two changes removed the causes of both results. The divider's taps now take a storage edge at once (doc/failures/divider_edge_droop.md), and an 18 fF capacitor from PG to tap_pg applies the hysteresis at the PG edge instead of after the string's 4 us time constant (doc/failures/pg_edge_storage_dip.md). The comparator now runs a 4 Iu tail and a 4 Iu second-stage load. A PMU run with storage ramped from 1.77 to 1.84 V in 3 us set PG at 3.5 us, and the pgood bench gives one edge each way on both ramps at typical, slow_cold and fast_hot.
