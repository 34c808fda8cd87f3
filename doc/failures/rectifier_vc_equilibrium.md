# Gate compensation without a defined level

**What failed.** With the hv auxiliary device and no other return, Vc kept rising by a few tenths of a mV/us from every preset between 0.25 and 0.36 V in the single-stage bench, so its settled value was unknown.

**First fix.** Each main gate got a weak diode-connected sg13_lv PMOS clamp from n to g (w=0.15u l=10u). In the single stage it holds Vc near 0.30 V at -14 dBm.

**Still failing.** In the whole rectifier (pce_m14, typical) the two gate presets of 0.28 and 0.32 V stay 35 to 40 mV apart after 6 us, with every gate drifting less than 1 mV/us. Storage settles at 1.845 V and 1.963 V, and PCE at 8.6% and 9.7%, so the presets disagree by 1.1 points and the bench gives no PCE. The drift rule alone would have passed either run.

**Cause.** Near 0.30 V the pump's output current and the clamp's current are both a fraction of a nanoamp and change little with Vc, so the restoring conductance on a 198 fF hold capacitor gives a time constant far longer than the run.

**Attempts so far.** Stronger clamps (w=0.3u l=0.3u, w=0.15u l=0.6u) with pump diodes of w=8u define the level within 15 to 25 mV in 4 us, but at 0.22 to 0.26 V, where one stage delivers 0.5 to 0.9 uA instead of 2.8 uA (stage runs at Va = 0.28 V, typical). A pump with a higher ceiling (a second doubler, or a drive from a larger swing) is the next step.
