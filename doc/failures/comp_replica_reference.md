# Replica level needs a pump current that no lv device sets

**What failed.** With an ideal source of 10 nA the replica puts Vc at 0.33 V at typical and 0.46 V at
slow_cold, following the threshold. With the same replica against an sg13_lv PMOS of the same size whose
gate is held 0.33 V below its source (study/comp/device_pump.sp), Vc settled at 0.290 to 0.297 V at
fast_hot, and at typical both presets closed in on about 0.30 V (0.281 to 0.302 V after 2 us). The level is
the same at both corners and both powers, and slow_cold did not move far enough in 2 us to show its level
(`make comp_study`, commit f3d2d21).

**Cause.** In weak inversion a transistor's current is I0 exp(Vsg/nUt), and I0 carries the corner. A pump
whose current is set by a transistor of the kit's lv type meets the replica's current with the same I0 on
both sides, so I0 cancels and Vc follows the drive voltage rather than the threshold. The replica's current
at the best Vc is 2.3 to 22 nA over the corners, while at one Vc it spans about four decades (0.032 nA at
slow_cold to 131 nA at fast_hot at 0.30 V, study/comp/replica_iv.tcl at commit f3d2d21). The pump current
must therefore move by about ten times while every lv transistor current moves by thousands.

A pump whose current is set by its capacitors does not scale with I0, but at 2.4 GHz one femtofarad moves
10 nA with only 4 mV across it. Such a pump holds its output within a few millivolts of its open voltage,
which follows the swing, so the replica would have to carry microamps (a return near the size of the main
device) before it moved the level.

**Fix.** Open. The level needs either a reference current that does not scale with the lv device's I0 or
a return that carries microamps without loading a(k). Neither fits inside one stage as drawn.
