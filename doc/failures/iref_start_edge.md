# iref's start node lifted by a fast storage edge

**What failed.** In the iref_edge bench (schematic, run on the circuit of 426ad93 at typical, fast_hot and slow_cold) (PMU, storage from an ideal source, ready and PG high) a 3 V/us rise of storage from 1.9 to 3.0 V lifted iref's start node to 0.95 V at typical, 0.91 V at fast_hot and 0.98 V at slow_cold, and pulled ready down to 0.90 to 0.92 of storage. The 10 ns step from 2.7 to 3.0 V lifted start to 0.27 to 0.28 V. These are the storage edges of 0 dBm arriving on charged storage, when the limiter must act.

**Cause.** start is coupled to storage by the 75 fF capacitor XCUP, which lifts it on the start-up ramps, and once the core runs it is held low only by XMNS, one unit current (5 nA). A 1.1 V edge at 3 V/us pushes about 80 fC onto a node of about 90 fF, far faster than 5 nA can remove it. With start near 1 V, XMNI injects into pbias, XMNR discharges the ready delay and the NOR that makes ready fights its pull-up. A slightly larger edge or a lower NMOS threshold drops ready, which resets pgood's release delay and takes PG low in the middle of an overvoltage event.

**Fix.** In dab5b5b an NMOS gated by ready switches a 0.6 pF capacitor onto start once ready is high. The 1.1 V edge then lifts start by 0.12 V at every corner and ready stays above 0.995 of storage (iref_edge, schematic, dab5b5b). While ready is low the capacitor is off, so the ramps and the test-mode release start the core as before. The quiescent current does not change (131.1 nA at typical before and after, quiescent bench), tm_leak reads 0.439 nA at fast_hot, and the core still starts at 1.07 to 1.17 V of storage on the 10 us ramp and 0.25 us after TM falls (startup and tm_release, schematic, dab5b5b, all three corners).

**Second fault.** While ready is low the capacitor's node floats. In a development run at fast_hot with TM held high for 5 ms and storage at 2.5 V, it leaked up to 0.65 V, and when ready rose after the release, charge sharing lifted start to 0.57 V. An NMOS gated by start now empties the capacitor whenever start is high (test mode and start-up), and the same run lifts start by 4 mV. That case is not a bench of the configuration.

Note that a core that stopped while ready is high would now restart through XMPL's leakage into 0.7 pF instead of 90 fF, about eight times slower. No such case is known.
