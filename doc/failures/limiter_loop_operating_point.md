# limiter_loop finds no operating point

**What failed.** With the class AB candidate limiter (study/limiter/limiter.sp in place of spice/limiter.sp), the limiter_loop bench stops at every point. The operating point fails through gmin and source stepping, and the transient operating point ends with storage at 0.56 V, so no loop gain is taken and limiter_pm has no figure.

**Cause.** Not found yet. Closed-loop transients of the same circuit regulate at 2.70 V with 1 uA of shunt current, so the bench's circuit does have a regulating state. Nodesets taken from that transient, more iterations and a larger gmin did not help, and forcing the arm logic to its armed state did not either, so the high DC gain of the new output stage is the first suspect. The transient operating point ramps the supply from zero, and in that start the kick holds storage near 0.5 V with the gate charged and no bias to pull it down.

The operating point was studied further on study/limiter/limiter_cascode.sp in the limiter_loop circuit
(typical, development runs). The transient operating point still ends with storage at 0.545 V and the gate at
0.486 V, but that is no DC state: with storage forced at 0.55 V the gate sits at 0 V, and a 300 us transient
from the same state has storage still rising (0.96 V at 300 us, ready low). With storage held at 2.752 V through
1 kohm, dynamic gmin stepping converges at once, and nodesets on every node taken from that held point let the
closed loop converge directly. Nodesets on the iref's internal nodes, vref and the two taps alone converged on
an earlier variant and not on this one, and klu, a larger or smaller gmin, rshunt, more iterations or more gmin
and source steps did not help. The closed loop's operating point therefore exists but sits in a narrow Newton
basin. The first-cut limiter, whose loop gain is about 6, converges through source stepping in the same
circuit.

With every node preset that way, the loop gives these margins at typical:

| Shunt current | Outside | Storage | Gate | Crossing | Margin |
|---|---|---|---|---|---|
| 1 uA | none | 2.7520 V | 0.394 V | 265 Hz | 89.0 deg |
| 1 uA | 10 uF | 2.7520 V | 0.394 V | 7.8 Hz | 58.9 deg |
| 300 uA | none | 2.7625 V | 0.619 V | 279 Hz | 88.9 deg |
| 300 uA | 10 uF | 2.7625 V | 0.619 V | 134 Hz | 33.0 deg |

**Fix.** None yet. The loop must be measured before the phase margin is claimed.
