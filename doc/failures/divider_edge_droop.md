# Divider taps sagging after a storage step

**What failed.** A PMU run that held storage and stepped it by 0.15 V (benches/divider_step.sp) showed tap_pg and tap_lim taking only about 18% of the step at once and reaching their resistive ratio only after tens of microseconds. The comparators therefore saw storage late, which slowed PG in the harvest bench and left the limiter blind to fast storage edges.

**Cause.** The rhigh string carries about 1.1 pF of body capacitance along its 35 Mohm upper leg. The edge capacitors sat only at the taps and were sized without that body or the taps' own gate and plate loads, so the upper leg's joints charged through megohms and pulled the taps back down after every edge.

**Fix.** Every tap and joint now has a capacitor from the top and one to vss whose ratio matches its resistive ratio with the body counted in, and each joint of the upper leg is graded by r/(1-r) times its body capacitance from the top. The step now reaches 0.81 to 0.83 of its resistive ratio at once and at most 0.995 at typical, slow_cold and fast_hot (rows divider_edge_min and divider_edge_max). The cost is about 5 pF of compensation on the switched top of the string.
