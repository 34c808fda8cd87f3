# PG latched high after test-mode release at fast_hot

**What failed.** In the pgood development bench at fast_hot, with storage held at 1.72 V and TM falling, PG went high at 128 us and stayed high, although storage never reached the rising threshold.

**Cause.** The divider string is open in test mode, so tap_pg starts at storage level when TM falls. It takes about 44 us to fall below vref, but ready rose 27 us after the release. The comparator then set PG, and the hysteresis segment held it.

**Fix.** pgood has its own release delay: a 0.44 pF node charged by one Iu and reset while ready is low, which holds PG low for another 35 to 125 us. The pg_hold bench keeps both this case and a fast ramp that stops at 1.72 V as rows of the project configuration.
