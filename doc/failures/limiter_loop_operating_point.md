# limiter_loop finds no operating point

**What failed.** With the class AB candidate limiter (study/limiter/limiter.sp in place of spice/limiter.sp), the limiter_loop bench stops at every point. The operating point fails through gmin and source stepping, and the transient operating point ends with storage at 0.56 V, so no loop gain is taken and limiter_pm has no figure.

**Cause.** Not found yet. Closed-loop transients of the same circuit regulate at 2.70 V with 1 uA of shunt current, so the bench's circuit does have a regulating state. Nodesets taken from that transient, more iterations and a larger gmin did not help, and forcing the arm logic to its armed state did not either, so the high DC gain of the new output stage is the first suspect. The transient operating point ramps the supply from zero, and in that start the kick holds storage near 0.5 V with the gate charged and no bias to pull it down.

**Fix.** None yet. The loop must be measured before the phase margin is claimed.
