# Bootstrapped compensation pump no stronger than the first cut

**What failed.** The two-stage pump of study/comp/boot_stage.sp, with the last transfer device of each gate
driven from a bootstrap node one swing below its pump node and every pump device widened from 0.15 to 1 um,
left Vc 50 to 200 mV below the best value at every corner and power, as the first cut did. From 0.25 V the
gates fell at typical and fast_hot and did not move at slow_cold, and from 0.50 V they decayed at 17 to 23
mV/us (`make comp_study`, commit f3d2d21, doc/comp_study.md). With both replicas removed the 0.50 V preset
still fell to 0.47 to 0.48 V at slow_cold and the series gate to 0.288 V at typical, so the pump returns
charge to the hold node instead of taking it away. Cin rose from 21.0 to 23.3 fF per stage (typical).

**Cause.** Three effects add up:
- A pump device only has the gate drive that the pump has already built. Before the ladder has pumped,
  x2 sits only a little below x1 and the bootstrap node about one swing below x2, so the inner devices
  work in deep weak inversion at typical and far deeper at slow_cold. Their currents cannot move the
  few femtofarads of each pump node within a microsecond, and the ladder never leaves its start.
- Every pump well sits on d(k), which is still in the shunt pump's frame and swings with the full a(k)
  amplitude against the pump's RF terminals. The body then cancels part of the swing each device
  rectifies, so a pump stage gains well under the 2 Va of an ideal doubler.
- A gate tied one swing below its pump node is also one swing below it in the device's reverse half, so
  the bootstrapped transfer device leaks back more than the diode it replaced. With the bootstrap removed
  (the last transfer device diode-connected again) Vc rose by up to 32 mV and matched the first cut's
  table within 1 mV.

**Fix.** Open. A ladder whose devices take their drive from the hold nodes starts only once Vc is already
near its final value, and wells on a(k) would put RF on a well. The larger question is whether any pump
built from sg13_lv devices can let the replica set the level at all (doc/failures/comp_replica_reference.md).
